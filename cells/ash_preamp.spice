* ash_preamp: the comparator's preamplifier (Ashledger, architecture.md; design review R5).
* Ports: inp inn  inputs (held gate nodes, common mode at VCM = VDD/2)
*        outp outn  outputs into the offset-storage capacitors Coos; outp - outn = +A (inp - inn)
*        vb  tail bias from ash_bias (gate of a diode NMOS, L = 1 um, 1 uA per um of width)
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
* tail: 40 uA, the preamp's whole budget, since gm sets both the autozero tau and the noise; the bias
* rule (1 uA per um at L = 1 um, as ash_bias's diode) gives W = 40 um, four 10 um fingers
XMT tail vb vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* input pair: 20 uA each at 0.5 uA/um, weak inversion: gm/ID = 21.8 at tt (0.45 mS), Vgs = 0.24 V
* (0.30 V at ss_cold) so the tail keeps 0.25 V; L = 1 um for gm/gds of about 25, ro_n = 55 kOhm
XM1 outn inp tail vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XM2 outp inn tail vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* PMOS pair: 20 uA per side at 1 uA/um, |Vgs| = 0.50 V at tt (0.55 V at ss_cold): the outputs sit
* at 0.70 V (0.59 V at ss_cold), leaving the input pair 0.35 V of Vds; L = 1 um: ro_p = 0.5 MOhm, and
* gm_p/ID = 11 keeps its noise near the pair's (a longer PMOS would cost the pair its Vds at ss_cold)
XM3 outn cmfb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XM4 outp cmfb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* load resistors: 95 kOhm each (366 squares of rppd at 260 Ohm/sq; +170 ppm/K and +-10 % corners,
* steadier than rhigh's -2300 ppm/K); A = gm (R || ro_n || ro_p) = 14.6 at tt, 12.2 at ss_hot,
* 15.5 at ss_cold
XR1 outn cmfb vss rppd w=0.5u l=183u
XR2 outp cmfb vss rppd w=0.5u l=183u
.ends ash_preamp
