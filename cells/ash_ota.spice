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
* through R1 (bypassed by C_CM): the stage's CM is defined, its DM load is the loads' ro. The cascode
* gate vcasn comes from a one-finger replica of the cascode (XMC) sitting I_R * RX above the tail
* node, so the pair's Vds holds at about 0.2 V over input CM and corner.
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
* vcasn low enough for XMR at ss_hot; 45 fingers, XMC is one of them
XM2A o1a vcasn d1a vss sg13_lv_nmos w=337.5u l=0.25u ng=45 ad=65.25p as=65.25p pd=362.4u ps=362.4u
XM2B o1b vcasn d1b vss sg13_lv_nmos w=337.5u l=0.25u ng=45 ad=65.25p as=65.25p pd=362.4u ps=362.4u
* keep-alive: four tail fingers (20 uA) from each cascode's source, so the cascodes, the loads and
* the second stage keep conducting when the pair is cut off (reset at power-up, the input CM
* following the output CM to ground), and the output stage pulls the CM back up (R7)
XMKA d1a vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMKB d1b vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* PMOS loads at gm/ID 14 (Vsg 0.47 V, gm/gds 80): first stage's output CM at vdd - Vsg, the
* cascode's margin at ss_hot; 91 fingers of XM3R (ash_bias); L 0.35, as M5, which mirrors them (N6)
XM3A o1a cm1 vdd vdd sg13_lv_pmos w=295.8u l=0.35u ng=91 ad=56.68p as=56.68p pd=333.9u ps=333.9u
XM3B o1b cm1 vdd vdd sg13_lv_pmos w=295.8u l=0.35u ng=91 ad=56.68p as=56.68p pd=333.9u ps=333.9u
* R1, 600 kOhm rhigh each: averages the first stage's outputs onto the loads' gates: CM gain low,
* DM load well above ro
XR1A o1a cm1 vss rhigh w=0.5u l=203u
XR1B o1b cm1 vss rhigh w=0.5u l=203u
* C_CM, 320 fF each: bypass R1, first-stage CM defined above R1's pole; sized at ff 105 C with bcs
* passives (N4)
XCMA cm1 o1a cap_cmim w=14.61u l=14.61u
XCMB cm1 o1b cap_cmim w=14.61u l=14.61u
* ---- cascode gate: vcasn = tail node + I_R * RX + Vgs(M2)
* cascode-gate generator, 10 uA: two fingers of M3 on vbp
XMR vcasn vbp vdd vdd sg13_lv_pmos w=6.5u l=0.35u ng=2 ad=1.235p as=2.21p pd=7.26u ps=14.36u
* cascode-gate generator diode: one finger of M2 at M2's current per finger, so its source (node
* x) sits where M2's does: vcasn - Vgs(M2) = tail node + I_R * RX
XMC vcasn vcasn x vss sg13_lv_nmos w=7.5u l=0.25u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u
* RX, 20 kOhm rppd: I_R * RX = 0.2 V: the input pair's Vds, tracking the tail node (rppd: small
* TC)
XRX x s vss rppd w=0.5u l=39u
* ---- second stage
* second stage, 460 uA: 92 fingers of M3's finger at M3's Vsg, a mirror of the loads over the
* corners (N6); gm/ID 14, gm5 6.4 mS against 0.7 pF of comparator and the core
XM5A outp o1a vdd vdd sg13_lv_pmos w=299u l=0.35u ng=92 ad=56.81p as=57.79p pd=334u ps=341.1u
XM5B outn o1b vdd vdd sg13_lv_pmos w=299u l=0.35u ng=92 ad=56.81p as=57.79p pd=334u ps=341.1u
* second-stage loads on vctrl at gm/ID 10 (gm/gds 33, long for gain): 92 fingers of XM6R, so
* vctrl = vcmref balances the branch
XM6A outp vctrl vss vss sg13_lv_nmos w=82.8u l=1u ng=92 ad=15.73p as=16p pd=117.8u ps=120.2u
XM6B outn vctrl vss vss sg13_lv_nmos w=82.8u l=1u ng=92 ad=15.73p as=16p pd=117.8u ps=120.2u
* ---- CMFB reference: a one-finger replica of the output branch on the first stage's CM
* one finger of M5 on the first stage's CM node (cm1): the output branch's current per finger
XM5R vcmref cm1 vdd vdd sg13_lv_pmos w=3.25u l=0.35u ng=1 ad=1.105p as=1.105p pd=7.18u ps=7.18u
* one finger of M6, diode: vcmref = the vctrl that balances the output branch (CMFB reference)
XM6R vcmref vcmref vss vss sg13_lv_nmos w=0.9u l=1u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
* ---- compensation
* CC, 7.2 pF each: ft = gm1 / (2 pi Cc), 200 MHz at tt; gm1 and Cc 4.5 times the first cut's
* for kT/(beta Cc); bottom plate on the output
XCCA za outp cap_cmim w=69.28u l=69.28u
XCCB zb outn cap_cmim w=69.28u l=69.28u
* RZ, about 0.4 kOhm rppd each: (1 + C_L / Cc) / gm5, its zero near the output pole
XRZA o1a za vss rppd w=4u l=6u
XRZB o1b zb vss rppd w=4u l=6u
.ends ash_ota
