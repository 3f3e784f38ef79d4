* ash_bias: bias of Ashledger's op-amp and comparator, from the bench's 10 uA (IBIAS).
*
* Ports: ibias   the bench current flows in here, through RB to the reference diode XMB1
*        vbn     gate of XMB1 (2 fingers): the op-amp's tail is 184 of the same fingers
*        vbp     gate of XM3R, a one-finger replica of the op-amp's PMOS loads (XM3A/B), fed by a
*                cascoded sink of one tail finger: the op-amp's first-stage output CM
*        vbc     comparator preamp tail reference: gate of a diode-connected NMOS, L = 1 um, at
*                2 uA per um of width (one 5 um finger; the preamp mirrors it with L = 1 um and
*                W = I_tail / (2 uA/um), in fingers of the same 5 um)
*        vdd vss
* A cascode mirror: the sinks' cascode gate is the ibias node, IBIAS * RB above vbn, so the sink's
* lower device sits near the reference diode's Vds. The op-amp's tail is a simple one (R2): at a Vds
* of 0.2 to 0.3 V against the diode's 0.3 to 0.37 V it carries 4% (tt) to 18% (ss_cold) less than
* 92 x the reference (NMOS drain-induced barrier lowering).
* Current: 10 uA (bench) + 5 uA (vbp) + 10 uA (vbc) = 25 uA (budget 40 uA).
.subckt ash_bias ibias vbn vbp vbc vdd vss
* RB, 35 kOhm rppd: IBIAS * RB = 0.35 V lifts the sinks' cascode gate so that their lower device
* sits near the reference diode's Vds
XRB ibias vbn vss rppd w=0.5u l=68u
* reference diode: the bench's 10 uA in 2 tail fingers
XMB1 vbn vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* cascoded sink, one tail finger (5 uA) for XM3R; cascode gate = the ibias node
XMS1 ns1 vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* the sink's cascode
XMS2 vbp ibias ns1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* one finger of M3 at M3's current per finger: vbp = the first stage's output CM
XM3R vbp vbp vdd vdd sg13_lv_pmos w=6.5u l=0.35u ng=1 ad=2.21p as=2.21p pd=13.68u ps=13.68u
* two fingers of M3 on vbp: 10 uA for the comparator's reference
XMPV vbc vbp vdd vdd sg13_lv_pmos w=13u l=0.35u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u
* vbc diode, one 5 um finger at 2 uA/um, L = 1 um: Vgs - Vdsat 26 mV above 1 uA/um's (table, tt);
* 79 mV at ff 105 C 1.14 V bcs, where 1 uA/um left 48 (R2)
XMNV vbc vbc vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends ash_bias
