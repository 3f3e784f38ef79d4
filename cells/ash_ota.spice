* ash_ota: two-stage Miller op-amp
* sizes: sizing/size_ota.py
* CMFB outside: ota_loop breaks both loops
.subckt ash_ota inp inn outp outn vctrl vcmref vbn vbp vdd vss
* first stage
* tail, 920 uA: lowest Vdsat
XM0 s vbn vss vss sg13_lv_nmos w=736u l=0.5u ng=184 ad=139.8p as=141p pd=805.9u ps=814.5u
* input pair, gm/ID 20: noise
XM1A d1a inp s vss sg13_lv_nmos w=360u l=0.5u ng=36 ad=68.4p as=71.4p pd=373.7u ps=394.3u
XM1B d1b inn s vss sg13_lv_nmos w=360u l=0.5u ng=36 ad=68.4p as=71.4p pd=373.7u ps=394.3u
* NMOS cascodes, gm/ID 22: headroom
XM2A o1a vcasn d1a vss sg13_lv_nmos w=337.5u l=0.25u ng=45 ad=65.25p as=65.25p pd=362.4u ps=362.4u
XM2B o1b vcasn d1b vss sg13_lv_nmos w=337.5u l=0.25u ng=45 ad=65.25p as=65.25p pd=362.4u ps=362.4u
* keep-alive, 20 uA: start-up (R7)
XMKA d1a vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMKB d1b vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* PMOS loads, L as M5 (N6)
XM3A o1a cm1 vdd vdd sg13_lv_pmos w=591.5u l=0.35u ng=91 ad=113.4p as=113.4p pd=632.9u ps=632.9u
XM3B o1b cm1 vdd vdd sg13_lv_pmos w=591.5u l=0.35u ng=91 ad=113.4p as=113.4p pd=632.9u ps=632.9u
* R1, 300 kOhm: CM sense
XR1A o1a cm1 vss rhigh w=0.5u l=101.5u
XR1B o1b cm1 vss rhigh w=0.5u l=101.5u
* C_CM, 640 fF: CM margin (N4)
XCMA cm1 o1a cap_cmim w=20.66u l=20.66u
XCMB cm1 o1b cap_cmim w=20.66u l=20.66u
* cascode gate
* vcasn source, 10 uA
XMR vcasn vbp vdd vdd sg13_lv_pmos w=13u l=0.35u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u
* diode at M2's L: tracks Vdsat (N5)
XMC vcasn vcasn s vss sg13_lv_nmos w=0.45u l=0.25u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
* second stage
* PMOS drivers, 460 uA: mirror (N6)
XM5A outp o1a vdd vdd sg13_lv_pmos w=598u l=0.35u ng=92 ad=113.6p as=115.6p pd=633u ps=646.6u
XM5B outn o1b vdd vdd sg13_lv_pmos w=598u l=0.35u ng=92 ad=113.6p as=115.6p pd=633u ps=646.6u
* NMOS loads, L 1 um: gain
XM6A outp vctrl vss vss sg13_lv_nmos w=82.8u l=1u ng=92 ad=15.73p as=16p pd=117.8u ps=120.2u
XM6B outn vctrl vss vss sg13_lv_nmos w=82.8u l=1u ng=92 ad=15.73p as=16p pd=117.8u ps=120.2u
* CMFB reference
* one M5 finger on cm1
XM5R vcmref cm1 vdd vdd sg13_lv_pmos w=6.5u l=0.35u ng=1 ad=2.21p as=2.21p pd=13.68u ps=13.68u
* one M6 finger, diode
XM6R vcmref vcmref vss vss sg13_lv_nmos w=0.9u l=1u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* compensation
* CC, 8.4 pF: ft 170 MHz
XCCA za outp cap_cmim w=74.83u l=74.83u
XCCB zb outn cap_cmim w=74.83u l=74.83u
* RZ, 0.33 kOhm: nulling zero
XRZA o1a za vss rppd w=4u l=5u
XRZB o1b zb vss rppd w=4u l=5u
.ends ash_ota
