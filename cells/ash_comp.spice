* ash_comp: Ashledger's comparator: preamplifier, output offset storage, latch (architecture.md, R5).
* Ports: inp inn  from the op-amp (inp <- op-amp outn, inn <- op-amp outp); q = 1 when inp > inn
*        az  autozero (active high, full swing, from ash_swdrv); trk  track the op-amp (convert phase)
*        stb  latch strobe; q qb valid  the held decision and its valid flag (see ash_latch)
*        vcm  analog ground (VDD/2); vb  preamp tail bias from ash_bias; vdd vss
* Convert phase (trk high): the preamp's gates g1/g2 follow the op-amp through TGs; the latch-side plates
* l1/l2 of Coos float, so they carry A (vin - 0) on top of what the autozero left. At CLK rising trk
* opens (the gates hold on their own and the neutralised Miller capacitance) and stb fires the latch.
* Autozero phase (az high): the gates go to vcm and l1/l2 are clamped to vcm, so Coos charges to the
* preamp's output offset, A Vos; the latch keeps its decision meanwhile (stb high for half the phase).
* The clamps open on az itself, the gates' vcm switches a buffer delay later, so the preamp output is
* frozen onto Coos before their charge injection reaches the gates.
* Sizes and reasons from sizing/size_comp.py; noise from benches/comp_noise.sp (R1/N1). TG widths
* are NMOS widths (PMOS twice as wide), ash_tg; Ron*Wn is about 20 kOhm um at VCM at ss_cold (design review), 3 kOhm um at tt.
.subckt ash_comp inp inn az trk stb q qb valid vcm vb vdd vss
* complements for the TGs, kit inverters; az2 is az a buffer later (its switches open after the clamps)
xiaz azb az vdd vss sg13g2_inv_1
xbaz az2 az vdd vss sg13g2_buf_1
xiaz2 az2b az2 vdd vss sg13g2_inv_1
xitk trkb trk vdd vss sg13g2_inv_1
* track switches, op-amp output to the preamp gates: their Ron sits in series with the input, so its
* noise 4kT Ron adds to the pair's 4kT gamma/gm (gamma/gm = 0.35 kOhm): 32 um, 0.63 kOhm at ss_cold
* (16 um read 5 uV more at ss_hot, comp_noise)
xtt1 inp g1 trk trkb vdd vss ash_tg wn=32u wp=64u nf=4
xtt2 inn g2 trk trkb vdd vss ash_tg wn=32u wp=64u nf=4
* autozero switches, gates to vcm: in series with the input during the autozero, whose noise Coos
* stores: 32 um as the track switches (8 um read 7 uV more of autozero noise at ss_hot)
xta1 g1 vcm az2 az2b vdd vss ash_tg wn=32u wp=64u nf=4
xta2 g2 vcm az2 az2b vdd vss ash_tg wn=32u wp=64u nf=4
* neutralising capacitors, 68 fF, each gate to the output in phase with it: they cancel most of the
* pair's Cgd (about 90 fF, times A + 1 = 16 on the op-amp's output); fully cancelled, the gates would
* hold only 0.13 pF when trk opens and freeze 250 uV of kT/C. With 68 fF the op-amp sees 0.50 pF a
* side at tt (comp_noise, c_in_pf), the gates hold 0.42 pF
xcn1 g1 p1 cap_cmim w=6.73u l=6.73u
xcn2 g2 p2 cap_cmim w=6.73u l=6.73u
xpre g1 g2 p1 p2 vb vdd vss ash_preamp
* preamp output loads, 460 fF each: with Coos and the drains they set tau_az = R_out x C = 7.5 ns at
* tt, 9.0 ns at ss_cold (comp, <= 10 ns, R5), and the noise bandwidth in the convert phase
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
xlat l1 l2 stb q qb valid vdd vss ash_latch
.ends ash_comp
