* ash_comp: comparator, output offset storage
* sizes: sizing/size_comp.py
.subckt ash_comp inp inn az trk stb q qb valid vcm vb vdd vss
* az2, a buffer later: clamps first
xiaz azb az vdd vss sg13g2_inv_1
xbaz az2 az vdd vss sg13g2_buf_1
xiaz2 az2b az2 vdd vss sg13g2_inv_1
xitk trkb trk vdd vss sg13g2_inv_1
* track switches, 32 um: Ron noise
xtt1 inp g1 trk trkb vdd vss ash_tg wn=32u wp=64u nf=4
xtt2 inn g2 trk trkb vdd vss ash_tg wn=32u wp=64u nf=4
* autozero switches, 32 um: stored noise
xta1 g1 vcm az2 az2b vdd vss ash_tg wn=32u wp=64u nf=4
xta2 g2 vcm az2 az2b vdd vss ash_tg wn=32u wp=64u nf=4
* neutralising caps, 68 fF: gate kT/C
xcn1 g1 p1 cap_cmim w=6.73u l=6.73u
xcn2 g2 p2 cap_cmim w=6.73u l=6.73u
* preamplifier
xpre g1 g2 p1 p2 vb vdd vss ash_preamp
* preamp loads, 460 fF: tau_az (R5)
xcl1 p1 vss cap_cmim w=17.51u l=17.51u
xcl2 p2 vss cap_cmim w=17.51u l=17.51u
* offset-storage capacitors Coos, 250 fF (R5 allows 0.3 pF): bottom plate (MINUS) on the
* low-impedance preamp output, top plate (PLUS) on the latch side; against the latch's input (about
* 40 fF deciding) the divider passes 0.87 (13.5 from the comparator's input to the latch's at tt)
xco1 l1 p1 cap_cmim w=12.91u l=12.91u
xco2 l2 p2 cap_cmim w=12.91u l=12.91u
* clamp switches, latch-side plates to vcm in autozero: 4 um, 5 kOhm at ss_cold adds 1.2 ns to tau;
* wider clamps read more stored noise (8 um: +2 uV at ss_hot)
xtc1 l1 vcm az azb vdd vss ash_tg wn=4u wp=8u nf=1
xtc2 l2 vcm az azb vdd vss ash_tg wn=4u wp=8u nf=1
* estimated wire and plate loads: the bottom plates' substrate capacitance and wiring at the preamp
* outputs (15 fF), the latch-side wiring (2 fF), the gate wiring (5 fF)
xpp1 p1 vss cparasitic c=15f
xpp2 p2 vss cparasitic c=15f
xpl1 l1 vss cparasitic c=2f
xpl2 l2 vss cparasitic c=2f
xpg1 g1 vss cparasitic c=5f
xpg2 g2 vss cparasitic c=5f
* latch
xlat l1 l2 stb q qb valid vdd vss ash_latch
.ends ash_comp
