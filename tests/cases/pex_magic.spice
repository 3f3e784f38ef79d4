* pair, extracted by Magic
.subckt pair inp inn outp outn en vbn vdd vss
X0 s vbn vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1 vss vbn s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 s vbn vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 outp inp s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4 s inp outp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X5 outn inn s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X6 outn inn s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=523.65p ps=4050u w=4u l=0.5u pre_layout=0
X8 outp en outn vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 outn en outp vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X10 outp enb outn vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X11 enb en vss vss sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X12 enb en vdd vdd sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X13 vdd vss vdd vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
X14 net_1 outn vss rhigh l=10u w=0.5u
X15 outp net_1 vss rhigh l=10u w=0.5u
Cw0 outp outn 1.5e-16
Cw1 s vss 2.2e-15
Cw2 net_2 vss 3e-17
Rfloat0 net_2 0 1e15
.ends pair
