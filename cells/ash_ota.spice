* ash_ota: Ashledger's op-amp, a two-stage class-A fully differential Miller amplifier.
*
* Ports: inp inn     inputs (the core's sn2, sn1)
*        outp outn   outputs (the core's out1, out2); outp follows inp
*        vctrl       common-mode control from ash_cmfb (gates of the second stage's NMOS loads)
*        vcmref      the vctrl that balances the output branch: ash_cmfb's reference in ck1
*        vbn vbp     bias from ash_bias (tail mirror gate; gate of the first-stage load replica)
*        vdd vss
* The architecture's port list folds ash_cmfb inside ash_ota (ports vcm, ck1, ck2). Here the CMFB is
* its own cell and vctrl a port, so that the loop bench can break every loop, differential and
* common mode, at the op-amp's output pins; ash_adc instantiates ash_ota and ash_cmfb side by side.
*
* First stage: NMOS pair (R2: the input CM is vcm = vdd/2, 0.57 V at ss_cold, where a PMOS pair does
* not fit) on a simple tail, with NMOS cascodes and PMOS loads whose gates take the stage's output CM
* through R1 (bypassed by C_CM): the stage's CM is defined, its DM load is the loads' ro. The
* cascode gate vcasn is the tail node plus the Vgs of a narrow diode (XMC) at M2's length in strong
* inversion: the pair's Vds is XMC's Vgs less M2's, where the thresholds cancel and what is left
* rises with temperature as the pair's Vdsat does (N5).
* Second stage: PMOS common source on the first-stage outputs, NMOS loads on vctrl. Miller capacitor
* with a nulling resistor (RZ) from each first-stage output to its output.
* Sizes and reasons: sizing/size_ota.py (gm/ID tables in sizing/tables/). Junction areas from the
* kit's finger rule (outer strips 0.34 um, inner 0.38 um), as cells/ash_tg.spice.
.subckt ash_ota inp inn outp outn vctrl vcmref vbn vbp vdd vss
* ---- first stage
* tail, 920 uA: 184 fingers of the reference diode's (10 uA in 2); gm/ID about 20 for the lowest
* vdsat (0.125 V)
XM0 s vbn vss vss sg13_lv_nmos w=736u l=0.5u ng=184 ad=139.8p as=141p pd=805.9u ps=814.5u
* input pair, 455 uA at gm/ID 20 (1.28 uA/um, Vgs 0.285 V at tt): gm1 9 mS for the noise; L 0.5
* keeps its gate load on the summing node light; weak inversion leaves the tail its headroom (R2)
XM1A d1a inp s vss sg13_lv_nmos w=360u l=0.5u ng=36 ad=68.4p as=71.4p pd=373.7u ps=394.3u
XM1B d1b inn s vss sg13_lv_nmos w=360u l=0.5u ng=36 ad=68.4p as=71.4p pd=373.7u ps=394.3u
* NMOS cascodes at gm/ID 22 (vdsat 0.123 V): multiply the pair's poor ro; weak inversion keeps
* vcasn low enough for XMR at ss_hot; 45 fingers of 7.5 um
XM2A o1a vcasn d1a vss sg13_lv_nmos w=337.5u l=0.25u ng=45 ad=65.25p as=65.25p pd=362.4u ps=362.4u
XM2B o1b vcasn d1b vss sg13_lv_nmos w=337.5u l=0.25u ng=45 ad=65.25p as=65.25p pd=362.4u ps=362.4u
* keep-alive: four tail fingers (20 uA) from each cascode's source, so the cascodes, the loads and
* the second stage keep conducting when the pair is cut off (reset at power-up, the input CM
* following the output CM to ground), and the output stage pulls the CM back up (R7)
XMKA d1a vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMKB d1b vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* PMOS loads at gm/ID 17.5 (Vsg 0.43 V): output CM at vdd - Vsg, headroom for pair and cascode
* at 105 C (N5); 91 fingers of XM3R (ash_bias); L 0.35, as M5, which mirrors them (N6)
XM3A o1a cm1 vdd vdd sg13_lv_pmos w=591.5u l=0.35u ng=91 ad=113.4p as=113.4p pd=632.9u ps=632.9u
XM3B o1b cm1 vdd vdd sg13_lv_pmos w=591.5u l=0.35u ng=91 ad=113.4p as=113.4p pd=632.9u ps=632.9u
* R1, 300 kOhm rhigh each: averages the first stage's outputs onto the loads' gates: CM gain low,
* DM load well above ro; half the first cut's, as the loads' gates are twice as wide (start-up, R7)
XR1A o1a cm1 vss rhigh w=0.5u l=101.5u
XR1B o1b cm1 vss rhigh w=0.5u l=101.5u
* C_CM, 640 fF each: bypass R1, first-stage CM defined above R1's pole; sized at ff 105 C with bcs
* passives (N4), doubled with the loads' gates so that the divider onto cm1 stands
XCMA cm1 o1a cap_cmim w=20.66u l=20.66u
XCMB cm1 o1b cap_cmim w=20.66u l=20.66u
* ---- cascode gate: vcasn = tail node + Vgs(MC)
* cascode-gate generator, 10 uA: two fingers of M3 on vbp
XMR vcasn vbp vdd vdd sg13_lv_pmos w=13u l=0.35u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u
* cascode-gate diode on the tail node, M2's length, 22 uA/um: Vgs(MC) - Vgs(M2) = the pair's Vds,
* 0.19 to 0.23 V, Vdsat + 68 to 90 mV at every corner and crossing (N5)
XMC vcasn vcasn s vss sg13_lv_nmos w=0.45u l=0.25u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
* ---- second stage
* second stage, 460 uA: 92 fingers of M3's finger at M3's Vsg, a mirror of the loads over the
* corners (N6); gm/ID 17.5, gm5 8 mS against 0.7 pF of comparator and the core
XM5A outp o1a vdd vdd sg13_lv_pmos w=598u l=0.35u ng=92 ad=113.6p as=115.6p pd=633u ps=646.6u
XM5B outn o1b vdd vdd sg13_lv_pmos w=598u l=0.35u ng=92 ad=113.6p as=115.6p pd=633u ps=646.6u
* second-stage loads on vctrl at gm/ID 10 (gm/gds 33, long for gain): 92 fingers of XM6R, so
* vctrl = vcmref balances the branch
XM6A outp vctrl vss vss sg13_lv_nmos w=82.8u l=1u ng=92 ad=15.73p as=16p pd=117.8u ps=120.2u
XM6B outn vctrl vss vss sg13_lv_nmos w=82.8u l=1u ng=92 ad=15.73p as=16p pd=117.8u ps=120.2u
* ---- CMFB reference: a one-finger replica of the output branch on the first stage's CM
* one finger of M5 on the first stage's CM node (cm1): the output branch's current per finger
XM5R vcmref cm1 vdd vdd sg13_lv_pmos w=6.5u l=0.35u ng=1 ad=2.21p as=2.21p pd=13.68u ps=13.68u
* one finger of M6, diode: vcmref = the vctrl that balances the output branch (CMFB reference)
XM6R vcmref vcmref vss vss sg13_lv_nmos w=0.9u l=1u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* ---- compensation
* CC, 8.4 pF each, the kit's largest MIM: ft = gm1 / (2 pi Cc), 170 MHz at tt; 60 deg in reset
* at ff_cold with M5's doubled gates (N5); bottom plate on the output
XCCA za outp cap_cmim w=74.83u l=74.83u
XCCB zb outn cap_cmim w=74.83u l=74.83u
* RZ, about 0.33 kOhm rppd each: its zero near the output pole; swept with CC in reset at ff_cold
XRZA o1a za vss rppd w=4u l=5u
XRZB o1b zb vss rppd w=4u l=5u
.ends ash_ota
