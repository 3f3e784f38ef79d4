* ash_preamp: comparator preamplifier
* sizes: sizing/size_comp.py
* fingers at most 10 um, as the tables
.subckt ash_preamp inp inn outp outn vb vdd vss
* tail, 150 uA: gm for noise (R5)
XMT tail vb vss vss sg13_lv_nmos w=75u l=1u ng=15 ad=15p as=15p pd=86u ps=86u
* input pair, weak inversion: tail headroom
XM1 outn inp tail vss sg13_lv_nmos w=150u l=0.5u ng=16 ad=28.5p as=31.31p pd=156.1u ps=175.4u
XM2 outp inn tail vss sg13_lv_nmos w=150u l=0.5u ng=16 ad=28.5p as=31.31p pd=156.1u ps=175.4u
* PMOS pair: carries the DC
XM3 outn cmfb vdd vdd sg13_lv_pmos w=75u l=1u ng=8 ad=14.25p as=17.06p pd=78.04u ps=97.39u
XM4 outp cmfb vdd vdd sg13_lv_pmos w=75u l=1u ng=8 ad=14.25p as=17.06p pd=78.04u ps=97.39u
* load resistors, 40 kOhm: A 15.5
XR1 outn cmfb vss rppd w=0.5u l=77u
XR2 outp cmfb vss rppd w=0.5u l=77u
.ends ash_preamp
