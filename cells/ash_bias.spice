* ash_bias: op-amp and comparator bias
.subckt ash_bias ibias vbn vbp vbc vdd vss
* RB, 35 kOhm: cascode gate +0.35 V
XRB ibias vbn vss rppd w=0.5u l=68u
* reference diode, 2 tail fingers
XMB1 vbn vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* cascoded sink, one tail finger
XMS1 ns1 vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* sink cascode
XMS2 vbp ibias ns1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* M3 replica: first-stage output CM
XM3R vbp vbp vdd vdd sg13_lv_pmos w=6.5u l=0.35u ng=1 ad=2.21p as=2.21p pd=13.68u ps=13.68u
* two M3 fingers, 10 uA
XMPV vbc vbp vdd vdd sg13_lv_pmos w=13u l=0.35u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u
* vbc diode, 2 uA/um: Vds margin (R2)
XMNV vbc vbc vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends ash_bias
