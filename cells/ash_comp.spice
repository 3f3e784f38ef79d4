* ash_comp: Ashledger's comparator: preamplifier, output offset storage, latch (architecture.md, R5).
* Ports: inp inn  from the op-amp (inp <- op-amp outn, inn <- op-amp outp); q = 1 when inp > inn
*        az  autozero (active high, full swing, from ash_swdrv); trk  track the op-amp (convert phase)
*        stb  latch strobe; q qb valid  the held decision and its valid flag (see ash_latch)
*        vcm  analog ground (VDD/2); vb  preamp tail bias from ash_bias; vdd vss
* Convert phase (trk high): the preamp's gates g1/g2 follow the op-amp through TGs; the latch-side plates
* l1/l2 of Coos float, so they carry A (vin - 0) on top of what the autozero left. At CLK rising trk
* opens (the gates hold on Ch and the gate capacitance) and stb fires the latch.
* Autozero phase (az high): the gates go to vcm and l1/l2 are clamped to vcm, so Coos charges to the
* preamp's output offset, A Vos; the latch keeps its decision meanwhile (stb high for half the phase).
* The clamps open on az itself, the gates' vcm switches a buffer delay later, so the preamp output is
* frozen onto Coos before their charge injection reaches the gates.
* Sizes and reasons from sizing/size_comp.py. TG widths are NMOS widths (PMOS twice as wide), ash_tg;
* Ron*Wn is about 20 kOhm um at VCM at ss_cold (design review), 3 kOhm um at tt.
.subckt ash_comp inp inn az trk stb q qb valid vcm vb vdd vss
* complements for the TGs, kit inverters; az2 is az a buffer later (its switches open after the clamps)
xiaz azb az vdd vss sg13g2_inv_1
xbaz az2 az vdd vss sg13g2_buf_1
xiaz2 az2b az2 vdd vss sg13g2_inv_1
xitk trkb trk vdd vss sg13g2_inv_1
* track switches, op-amp output to the preamp gates: their Ron sits in series with the input, so its
* noise 4kT Ron adds to the pair's 4kT gamma/gm (gm = 0.45 mS): 16 um, 1.3 kOhm at ss_cold
xtt1 inp g1 trk trkb vdd vss ash_tg wn=16u wp=32u nf=2
xtt2 inn g2 trk trkb vdd vss ash_tg wn=16u wp=32u nf=2
* autozero switches, gates to vcm: in series with the input during the autozero, whose noise Coos
* stores: 8 um, 2.5 kOhm at ss_cold
xta1 g1 vcm az2 az2b vdd vss ash_tg wn=8u wp=16u nf=1
xta2 g2 vcm az2 az2b vdd vss ash_tg wn=8u wp=16u nf=1
* hold capacitors: 0.1 pF on each gate (with the pair's 0.15 pF of gate) so the kT/C frozen when trk
* opens (130 uV a side) is small when it reaches the latch (the preamp's few-ns pole passes a tenth
* of a step within the latch's first few hundred ps), and the track switches' charge is diluted
xch1 g1 vss cap_cmim w=8.16u l=8.16u
xch2 g2 vss cap_cmim w=8.16u l=8.16u
xpre g1 g2 p1 p2 vb vdd vss ash_preamp
* preamp output loads, 60 fF each: slow the preamp in the convert phase (its pole, 3 ns, sets the
* noise bandwidth at the strobe) within the autozero tau
xcl1 p1 vss cap_cmim w=6.32u l=6.32u
xcl2 p2 vss cap_cmim w=6.32u l=6.32u
* offset-storage capacitors Coos, 0.1 pF: bottom plate (MINUS) on the low-impedance preamp output,
* top plate (PLUS) on the latch side; against the latch's input (25 fF in reset, about 40 fF deciding)
* the divider passes 0.7 to 0.8 (11.3 from the comparator's input to the latch's at tt, comp_noise).
* Autozero tau = (R_out 32 kOhm + clamp) x (Coos + 60 fF + 65 fF of drains, resistors and plates)
* = 7.3 ns at tt, 9.1 ns at ss_cold (bench), <= 10 ns (R5)
xco1 l1 p1 cap_cmim w=8.16u l=8.16u
xco2 l2 p2 cap_cmim w=8.16u l=8.16u
* clamp switches, latch-side plates to vcm in autozero: 4 um, 5 kOhm at ss_cold adds 0.5 ns to tau
xtc1 l1 vcm az azb vdd vss ash_tg wn=4u wp=8u nf=1
xtc2 l2 vcm az azb vdd vss ash_tg wn=4u wp=8u nf=1
* estimated wire and plate loads: the bottom plates' substrate capacitance and wiring at the preamp
* outputs (8 fF), the latch-side wiring (2 fF), the gate wiring (3 fF)
xpp1 p1 vss cparasitic c=8f
xpp2 p2 vss cparasitic c=8f
xpl1 l1 vss cparasitic c=2f
xpl2 l2 vss cparasitic c=2f
xpg1 g1 vss cparasitic c=3f
xpg2 g2 vss cparasitic c=3f
xlat l1 l2 stb q qb valid vdd vss ash_latch
.ends ash_comp
