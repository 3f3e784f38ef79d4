* ash_clkgen: Ashledger's ordered phase edge (design review R4) and the CMFB's two-phase clock,
* from the 14 MHz bench clock CLK (a phase is one CLK period, 71.4 ns, and starts at CLK rising).
*
*   MEN   low from CLK rising to tap d: opens the comparator's track and autozero in ash_swdrv
*         (trke = trk & men, aze = az & men) at the edge
*   MENA  low from tap a to tap d: group A (summing nodes, bottom plates at analog ground) opens
*   MENB  low from tap b to tap d: group B (signal side) opens
*   CKSW  rises at tap c: clocks ash_ctrl, whose SW then changes while every switch is open;
*         CLK delayed, so its falling edge is 34 ns from any rising edge
*   MEN, MENA, MENB rise together at tap d (one tap, three equal NANDs): the new groups make
*   STB   = CLK & STBEN, STBEN = trk sampled on CLK falling: high in the first half of the phase
*         that follows a convert phase (trk high); trk moves after CKSW, while CLK is high, and
*         STBEN moves while CLK is low, so STB cannot glitch
*   CK2   = CLK & tap b: high from tap b to CLK falling
*   CK1   = not (CLK | tap b): high from CLK falling + tap b to the next CLK rising; it falls one
*         NOR delay after CLK rises, before CK2 rises (the CMFB clocks never overlap)
*
* Delays: kit delay cells (into one gate, tt / ss_cold / ff_cold: dlygate4sd3_1 0.36 / 0.44 / 0.28 ns,
* sd2 0.19 / 0.24 / 0.14, sd1 0.13 / 0.18 / 0.10, buf_1 0.06 / 0.09 / 0.05; sizing/size_drivers.py
* prints them). Every tap tracks the corner, 1.8 times slower at ss_hot than at ff_cold, as does
* the controller's clock-to-output that the window (tap c to tap d) must cover; so the gaps are set
* at ff_cold (about 0.32 to 0.35 ns at the switch gates) and the make at ss_hot. MEN and STB come
* straight from the CLK pin (one NAND and a buffer), every other output from a tap through the same
* NAND and buffer, so the taps set the gaps. At the switch gates, after ash_swdrv (benches/edge.sp
* with ash_ctrl through d_cosim, schematic), ss_hot / ff_cold: TRKE/AZE 0.33 / 0.17 ns, group A
* 0.95..1.15 / 0.50..0.61, group B 1.74..1.91 / 0.93..1.02, CKSW 2.47 / 1.34, MEN 3.26 / 1.76,
* make 3.57..3.75 / 1.94..2.04. The window, CKSW to MEN, is 0.79 / 0.42 ns; the bench's controller
* (its clock buffer and dfrbpq_1's Liberty clock-to-output) moves SW 0.59 / 0.33 ns after CKSW.
* Smallest gap, window, latest make: ss_hot 0.56 / 0.79 / 3.75 ns, ss_cold 0.41 / 0.71 / 3.50,
* tt 0.39 / 0.56 / 2.67, ff_cold 0.32 / 0.42 / 2.04.
* Kit standard cells only; their ports are output first (sg13g2_inv_1 Y A VDD VSS).
.subckt ash_clkgen clk trk stb mena menb men cksw ck1 ck2 vdd vss
* -- input: CLK buffered once, the reference of every tap
xbin c0 clk vdd vss sg13g2_buf_2
* -- delay chain and its taps (tt delays at the outputs, after a NAND and a buffer)
* tap a, MENA falls 0.35 ns after the comparator's controls at ff_cold (a short delay cell and a
* buffer: a long cell here left 0.39 ns at ff_cold, 0.70 at ss_hot)
xda da c0 vdd vss sg13g2_dlygate4sd2_1
xdab ta da vdd vss sg13g2_buf_1
* tap b, MENB falls about 0.33 ns after the last A gate at ff_cold; CK2 rises, CK1 is held off
* until CLK falling + tap b
xd2 d2 ta vdd vss sg13g2_dlygate4sd3_1
xdb tb d2 vdd vss sg13g2_dlygate4sd1_1
* tap c, CKSW rises 0.35 ns after the last B gate at ff_cold (CKSW's buf_2 is faster than a NAND,
* a buffer and ash_swdrv's NAND and inverter)
xd3 d3 tb vdd vss sg13g2_dlygate4sd3_1
xd3b d3b d3 vdd vss sg13g2_buf_1
xdc tc d3b vdd vss sg13g2_dlygate4sd3_1
* tap d, MEN rises one delay cell and an inverter after tap c: the controller's window (CKSW to
* MEN) about 0.68 ns at ss_hot, 0.36 at ff_cold, above dfrbpq_1's clock-to-output in the kit's
* Liberty (0.39 ns slow 1.08 V 125 C, 0.18 fast 1.32 V -40 C, 0.1 ns edge into 23 fF) with room for
* the controller's clock buffer and its output cells; a delay cell tracks the corner as that flop does
xd4 d4 tc vdd vss sg13g2_dlygate4sd3_1
xd4b d4b d4 vdd vss sg13g2_buf_1
xdd tdb d4b vdd vss sg13g2_inv_1
* estimated route of the taps across the block (about 30 um each at 0.15 fF/um)
xw_ta ta vss cparasitic c=5f
xw_tb tb vss cparasitic c=5f
xw_tc tc vss cparasitic c=5f
xw_tdb tdb vss cparasitic c=5f
* -- break and make: each output low from its tap to tap d (NAND of the tap and not tap d)
* MEN straight from the CLK pin: the first edge, the reference of the others
xnmen menx clk tdb vdd vss sg13g2_nand2_2
xnmena menax ta tdb vdd vss sg13g2_nand2_2
xnmenb menbx tb tdb vdd vss sg13g2_nand2_2
* output buffers: MENA and MENB each gate 17 or 18 groups in ash_swdrv (about 0.12 pF with route),
* MEN the comparator's two and the decided groups' hold (about 0.05 pF)
xbmen men menx vdd vss sg13g2_buf_4
xbmena mena menax vdd vss sg13g2_buf_8
xbmenb menb menbx vdd vss sg13g2_buf_8
* the NANDs to their buffers (estimated route)
xw_menx menx vss cparasitic c=3f
xw_menax menax vss cparasitic c=3f
xw_menbx menbx vss cparasitic c=3f
* -- controller clock: tap c buffered (the controller's clock pin and route); buf_2, slower than a
* NAND and a buffer by enough to keep 0.35 ns from the last B break at ff_cold
xbck cksw tc vdd vss sg13g2_buf_2
* -- strobe: STBEN samples trk on CLK falling, so it moves only while CLK is low
xckn cn c0 vdd vss sg13g2_inv_1
xhi rsb vdd vss sg13g2_tiehi
xff stben cn trk rsb vdd vss sg13g2_dfrbpq_1
* STB straight from the CLK pin too (NAND and inverter: about 0.1 ns)
xstb stbx clk stben vdd vss sg13g2_nand2_2
* the latch's clock input and its route (about 30 fF)
xbstb stb stbx vdd vss sg13g2_inv_4
* -- CMFB clocks, non-overlapping by about 0.9 ns at tt
xck2 ck2x c0 tb vdd vss sg13g2_and2_1
xck1 ck1x c0 tb vdd vss sg13g2_nor2_1
xbck2 ck2 ck2x vdd vss sg13g2_buf_4
xbck1 ck1 ck1x vdd vss sg13g2_buf_4
.ends ash_clkgen
