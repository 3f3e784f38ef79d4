* ash_clkgen: phase edge, CMFB clocks (R4)
* kit cells, output first
* gaps at ff_cold, make at ss_hot
.subckt ash_clkgen clk trk stb mena menb men cksw ck1 ck2 vdd vss
* CLK buffer, the taps' reference
xbin c0 clk vdd vss sg13g2_buf_2
* tap a: 0.35 ns gap
xda da c0 vdd vss sg13g2_dlygate4sd2_1
xdab ta da vdd vss sg13g2_buf_1
* tap b: 0.33 ns gap
xd2 d2 ta vdd vss sg13g2_dlygate4sd3_1
xdb tb d2 vdd vss sg13g2_dlygate4sd1_1
* tap c: 0.35 ns gap
xd3 d3 tb vdd vss sg13g2_dlygate4sd3_1
xd3b d3b d3 vdd vss sg13g2_buf_1
xdc tc d3b vdd vss sg13g2_dlygate4sd3_1
* tap d: tracks the controller's flops
xd4 d4 tc vdd vss sg13g2_dlygate4sd3_1
xd4b d4b d4 vdd vss sg13g2_buf_1
xdd tdb d4b vdd vss sg13g2_inv_1
* tap routes, 30 um each
xw_ta ta vss cparasitic c=5f
xw_tb tb vss cparasitic c=5f
xw_tc tc vss cparasitic c=5f
xw_tdb tdb vss cparasitic c=5f
* break and make NANDs
* MEN from CLK: first edge
xnmen menx clk tdb vdd vss sg13g2_nand2_2
xnmena menax ta tdb vdd vss sg13g2_nand2_2
xnmenb menbx tb tdb vdd vss sg13g2_nand2_2
* output buffers, 0.12 pF loads
xbmen men menx vdd vss sg13g2_buf_4
xbmena mena menax vdd vss sg13g2_buf_8
xbmenb menb menbx vdd vss sg13g2_buf_8
* NAND outputs, route
xw_menx menx vss cparasitic c=3f
xw_menax menax vss cparasitic c=3f
xw_menbx menbx vss cparasitic c=3f
* controller clock, buf_2
xbck cksw tc vdd vss sg13g2_buf_2
* STBEN: trk sampled on CLK falling
xckn cn c0 vdd vss sg13g2_inv_1
xhi rsb vdd vss sg13g2_tiehi
xff stben cn trk rsb vdd vss sg13g2_dfrbpq_1
* STB straight from CLK
xstb stbx clk stben vdd vss sg13g2_nand2_2
* latch clock and route
xbstb stb stbx vdd vss sg13g2_inv_4
* CMFB clocks, non-overlapping
xck2 ck2x c0 tb vdd vss sg13g2_and2_1
xck1 ck1x c0 tb vdd vss sg13g2_nor2_1
xbck2 ck2 ck2x vdd vss sg13g2_buf_4
xbck1 ck1 ck1x vdd vss sg13g2_buf_4
.ends ash_clkgen
