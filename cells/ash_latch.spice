* ash_latch: StrongARM latch with SR hold
* sizes: sizing/size_comp.py
.subckt ash_latch inp inn stb q qb valid vdd vss
* strobe buffer
xbck ck stb vdd vss sg13g2_buf_2
* tail switch, short: fast edge
XM0 tl ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input pair, 12/0.5 um: offset
XM1 xa inp tl vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XM2 xb inn tl vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
* cross-coupled NMOS, not minimum: offset
XM3 a b xa vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 b a xb vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cross-coupled PMOS
XM5 a b vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6 b a vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* precharge: reset within 1 ns
XM7 a ck vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM8 b ck vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM9 xa ck vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM10 xb ck vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* integration capacitors, 135 fF: noise
xci1 xa vss cap_cmim w=9.49u l=9.49u
xci2 xb vss cap_cmim w=9.49u l=9.49u
* output inverters: da = 1 when inp > inn
xia da a vdd vss sg13g2_inv_1
xib db b vdd vss sg13g2_inv_1
* NOR SR latch
xnq q db qb vdd vss sg13g2_nor2_1
xnqb qb da q vdd vss sg13g2_nor2_1
* valid: stb low, or decided
xand nd da q db qb vdd vss sg13g2_a22oi_1
xnv valid stb nd vdd vss sg13g2_nand2_1
.ends ash_latch
