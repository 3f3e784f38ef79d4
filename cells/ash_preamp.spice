* ash_preamp: the comparator's preamplifier (Ashledger, architecture.md; design review R5, R1/N1).
* Ports: inp inn  inputs (held gate nodes, common mode at VCM = VDD/2)
*        outp outn  outputs into the offset-storage capacitors Coos; outp - outn = +A (inp - inn)
*        vb  tail bias from ash_bias's vbc (gate of a diode NMOS, L = 1 um, 2 uA per um of width)
*        vdd vss
* NMOS pair with a differential load of kit rppd poly resistors. The resistors' midpoint drives the
* gates of a PMOS pair that carries the DC current, so the resistors carry none and set the gain
* without costing headroom. (A plain resistor load to VDD gives only about 8 at 1.2 V: the pair's
* headroom at VCM leaves about 0.6 V across it, and ro_n takes a third of the load.) The differential
* load is R || ro_n || ro_p; the common mode sits one PMOS |Vgs| under VDD.
* Sizes and reasons from sizing/size_comp.py (gm/ID tables sizing/tables/mos_*.csv). Junction areas
* follow the kit's finger geometry (outer strips 0.34 um, shared inner strips 0.38 um, drains inside),
* as ash_tg. Fingers are at most 10 um wide: the tables are swept at 10 um, and a single 36 um PMOS
* finger read 0.14 V more |Vgs| than the table at the same current density.
.subckt ash_preamp inp inn outp outn vb vdd vss
* tail: 150 uA. The noise frozen at each decision goes as kT / (gm tau_az) and R5 caps tau_az at
* 10 ns, so gm alone is left: 40 uA gave 121 uV at tt. Mirror of ash_bias's vbc diode (one 5 um
* finger, L = 1 um, 2 uA/um, for the diode's Vds margin): 15 of the same fingers; Vds 0.36 V at tt,
* 0.26 V at ss_cold against the diode's 0.32 and 0.37 V (copy +2 %, -7 %, table)
XMT tail vb vss vss sg13_lv_nmos w=75u l=1u ng=15 ad=15p as=15p pd=86u ps=86u
* input pair: 75 uA each at 0.5 uA/um, weak inversion: gm/ID = 24.6 at tt (1.85 mS), Vgs = 0.24 V
* (0.31 V at ss_cold) so the tail keeps 0.26 V; L = 0.5 um: gm/gds 21, ro_n = 11 kOhm. Cgd about
* 90 fF, neutralised in ash_comp
XM1 outn inp tail vss sg13_lv_nmos w=150u l=0.5u ng=16 ad=28.5p as=31.31p pd=156.1u ps=175.4u
XM2 outp inn tail vss sg13_lv_nmos w=150u l=0.5u ng=16 ad=28.5p as=31.31p pd=156.1u ps=175.4u
* PMOS pair: 75 uA per side at 1 uA/um, |Vgs| = 0.50 V at tt (0.55 V at ss_cold): the outputs sit
* at 0.70 V (0.59 V at ss_cold), leaving the input pair 0.33 V of Vds; L = 1 um: gm_p/ID = 11, its
* noise 0.46 of the pair's (L = 2 um read no better: the pair loses Vds and gain)
XM3 outn cmfb vdd vdd sg13_lv_pmos w=75u l=1u ng=8 ad=14.25p as=17.06p pd=78.04u ps=97.39u
XM4 outp cmfb vdd vdd sg13_lv_pmos w=75u l=1u ng=8 ad=14.25p as=17.06p pd=78.04u ps=97.39u
* load resistors: 40 kOhm each (154 squares of rppd at 260 Ohm/sq; +170 ppm/K and +-10 % corners,
* steadier than rhigh's -2300 ppm/K); A = gm (R || ro_n || ro_p) = 15.5 at tt (table), 12.8 at
* ss_hot, 16.9 at ss_cold (comp_noise's gain over the Coos divider)
XR1 outn cmfb vss rppd w=0.5u l=77u
XR2 outp cmfb vss rppd w=0.5u l=77u
.ends ash_preamp
