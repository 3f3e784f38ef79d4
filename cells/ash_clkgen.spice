* ash_clkgen: Ashledger's ordered phase edge (design review R4) and the CMFB's two-phase clock,
* from the 14 MHz bench clock CLK (a phase is one CLK period, 71.4 ns, and starts at CLK rising).
*
*   MEN   low from CLK rising (about 0.1 ns) to 2.75 ns: opens the comparator's track and autozero
*         in ash_swdrv (trke = trk & men, aze = az & men) at the edge
*   MENA  low from 0.6 ns to 2.75 ns: group A (summing nodes, bottom plates at analog ground) opens
*   MENB  low from 1.15 ns to 2.75 ns: group B (signal side) opens
*   CKSW  rises at 1.8 ns: clocks ash_ctrl, whose SW then changes while every switch is open;
*         CLK delayed, so its falling edge (CLK falling + 1.8 ns) is 34 ns from any rising edge
*   MEN, MENA, MENB rise together at 2.75 ns (one tap, three equal NANDs): the new groups make at
*         about 3 ns at the switch gates (the plan's 0.5 / 1.0 / 1.5 / 3 ns, moved to where the gates
*         see 0.5 ns gaps: ash_swdrv adds about 0.15 ns to each break)
*   STB   = CLK & STBEN, STBEN = trk sampled on CLK falling: high in the first half of the phase
*         that follows a convert phase (trk high); trk moves about 1.6 ns after CLK rises, while
*         CLK is high, and STBEN moves while CLK is low, so STB cannot glitch
*   CK2   = CLK & tap b: high from about 1.15 ns to CLK falling
*   CK1   = not (CLK | tap b): high from CLK falling + 1.15 ns to the next CLK rising; it falls one
*         NOR delay after CLK rises, about 1 ns before CK2 rises (the CMFB clocks never overlap)
*
* Delays: a chain of sg13g2_dlygate4sd3_1 (0.36 ns at tt, 0.44 ns at ss_cold, 0.28 ns at ff_cold into
* one gate: 1.21x and 0.78x of tt, less spread than a chain of buffers, 1.40x and 0.72x), trimmed by
* sg13g2_dlygate4sd2_1 (0.19 ns); sizing/size_drivers.py prints these delays at each corner. MEN and STB
* come straight from the CLK pin (one NAND and a buffer), every other output from a tap through the
* same NAND and buffer, so the taps set the gaps. At the switch gates, after ash_swdrv (benches/edge.sp,
* tt): STB 0.10 ns, TRKE/AZE 0.25, group A 0.74..0.79, group B 1.25..1.35, CKSW 1.82, MEN 2.74, make
* 2.9..3.0 ns. The smallest gap is 0.42 ns at tt, 0.32 ns at ff_cold; the make comes by 3.75 ns at
* ss_cold. CKSW rises 0.92 ns (tt; 0.72 ff_cold, 1.13 ss_cold) before MEN: the time ash_ctrl has to
* move SW and DSEL after its clock.
* Kit standard cells only; their ports are output first (sg13g2_inv_1 Y A VDD VSS).
.subckt ash_clkgen clk trk stb mena menb men cksw ck1 ck2 vdd vss
* -- input: CLK buffered once, the reference of every tap
xbin c0 clk vdd vss sg13g2_buf_2
* -- delay chain and its taps (tt delays at the outputs, after a NAND and a buffer)
* tap a, MENA falls at about 0.6 ns, 0.45 ns after MEN (about 0.35 ns at ff_cold)
xda ta c0 vdd vss sg13g2_dlygate4sd3_1
* tap b, MENB falls at about 1.15 ns; CK2 rises, CK1 is held off until CLK falling + 1.15 ns
xd2 d2 ta vdd vss sg13g2_dlygate4sd3_1
xdb tb d2 vdd vss sg13g2_dlygate4sd2_1
* tap c, CKSW rises at about 1.8 ns: ash_swdrv adds about 0.15 ns to the B breaks at the switch
* gates, and CKSW's buffer is faster than a NAND and a buffer, so 0.72 ns after tap b leaves about
* 0.45 ns between the last B gate and CKSW at tt
xd3 d3 tb vdd vss sg13g2_dlygate4sd3_1
xdc tc d3 vdd vss sg13g2_dlygate4sd3_1
* tap d, MEN rises at about 2.75 ns (the make at the switch gates about 2.95 ns at tt), so that the
* new groups make before 4 ns at ss_cold
xd4 d4 tc vdd vss sg13g2_dlygate4sd3_1
xd5 d5 d4 vdd vss sg13g2_dlygate4sd3_1
xd6 d6 d5 vdd vss sg13g2_dlygate4sd2_1
xdd tdb d6 vdd vss sg13g2_inv_2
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
* -- controller clock: tap c buffered (the controller's clock pin and route)
xbck cksw tc vdd vss sg13g2_buf_4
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
