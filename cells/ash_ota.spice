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
* tail, 230 uA: 46 fingers of the reference diode's (10 uA in 2); gm/ID about 20 for the lowest
* vdsat (0.125 V)
XM0 s vbn vss vss sg13_lv_nmos w=184u l=0.5u ng=46 ad=34.96p as=36.16p pd=201.5u ps=210.1u
* input pair, 110 uA at gm/ID 17.5 (table: 1.46 uA/um, Vgs 0.291 V at tt): the low Vgs of a long,
* weakly inverted pair leaves the simple tail its headroom at ss_cold (R2)
XM1A d1a inp s vss sg13_lv_nmos w=74.4u l=0.75u ng=12 ad=14.14p as=16p pd=78.96u ps=91.96u
XM1B d1b inn s vss sg13_lv_nmos w=74.4u l=0.75u ng=12 ad=14.14p as=16p pd=78.96u ps=91.96u
* NMOS cascodes at gm/ID 20 (vdsat 0.127 V, Vgs 0.336 V): multiply the pair's poor ro (NMOS gm/gds
* 16); weak inversion keeps vcasn low enough for XMR at ss_hot; 11 fingers so that XMC is one of
* them
XM2A o1a vcasn d1a vss sg13_lv_nmos w=55u l=0.25u ng=11 ad=11.2p as=11.2p pd=64.48u ps=64.48u
XM2B o1b vcasn d1b vss sg13_lv_nmos w=55u l=0.25u ng=11 ad=11.2p as=11.2p pd=64.48u ps=64.48u
* keep-alive: one tail finger (5 uA) from each cascode's source, so the cascodes, the loads and
* the second stage keep conducting when the pair is cut off (reset at power-up, the input CM
* following the output CM to ground), and the output stage pulls the CM back up (R7)
XMKA d1a vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMKB d1b vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* PMOS loads at gm/ID 12 (Vsg 0.493 V, gm/gds 96): set the first stage's output CM at vdd - Vsg;
* 22 fingers so that XM3R in ash_bias is one of them (L 0.5: a longer load's gate loads the CM
* node and the CM loop loses its margin)
XM3A o1a cm1 vdd vdd sg13_lv_pmos w=66u l=0.5u ng=22 ad=12.54p as=13.44p pd=74.36u ps=80.96u
XM3B o1b cm1 vdd vdd sg13_lv_pmos w=66u l=0.5u ng=22 ad=12.54p as=13.44p pd=74.36u ps=80.96u
* R1, 600 kOhm rhigh each: averages the first stage's outputs onto the loads' gates: CM gain low,
* DM load well above ro
XR1A o1a cm1 vss rhigh w=0.5u l=203u
XR1B o1b cm1 vss rhigh w=0.5u l=203u
* C_CM, 80 fF each: bypass R1 so that the first stage's CM stays defined above R1's pole (else the
* tail's output conductance closes a positive CM loop through the inputs in reset)
XCMA cm1 o1a cap_cmim w=7.30u l=7.30u
XCMB cm1 o1b cap_cmim w=7.30u l=7.30u
* ---- cascode gate: vcasn = tail node + I_R * RX + Vgs(M2)
* cascode-gate generator, 10 uA: two fingers of M3 on vbp
XMR vcasn vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* cascode-gate generator diode: one finger of M2 at M2's current per finger, so its source (node
* x) sits where M2's does: vcasn - Vgs(M2) = tail node + I_R * RX
XMC vcasn vcasn x vss sg13_lv_nmos w=5u l=0.25u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* RX, 20 kOhm rppd: I_R * RX = 0.2 V: the input pair's Vds, tracking the tail node (rppd: small
* TC)
XRX x s vss rppd w=0.5u l=39u
* ---- second stage
* second stage, 360 uA at the loads' Vsg (2.95 uA/um, gm/ID 13.6, fT 8.6 GHz): L 0.18 keeps the
* first-stage node light, whose pole (with RZ) limits the margin at the largest beta
XM5A outp o1a vdd vdd sg13_lv_pmos w=122.4u l=0.18u ng=36 ad=23.26p as=24.28p pd=136.1u ps=143.5u
XM5B outn o1b vdd vdd sg13_lv_pmos w=122.4u l=0.18u ng=36 ad=23.26p as=24.28p pd=136.1u ps=143.5u
* second-stage loads on vctrl at gm/ID 10 (gm/gds 33, long for gain): 36 fingers of XM6R, so vctrl
* = vcmref balances the branch
XM6A outp vctrl vss vss sg13_lv_nmos w=64.8u l=1u ng=36 ad=12.31p as=12.85p pd=78.48u ps=82.68u
XM6B outn vctrl vss vss sg13_lv_nmos w=64.8u l=1u ng=36 ad=12.31p as=12.85p pd=78.48u ps=82.68u
* ---- CMFB reference: a one-finger replica of the output branch on the first stage's CM
* one finger of M5 on the first stage's CM node (cm1): the output branch's current per finger
XM5R vcmref cm1 vdd vdd sg13_lv_pmos w=3.4u l=0.18u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
* one finger of M6, diode: vcmref = the vctrl that balances the output branch (CMFB reference)
XM6R vcmref vcmref vss vss sg13_lv_nmos w=1.8u l=1u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
* ---- compensation
* CC, 1.6 pF each: Miller capacitor: ft = gm1 / (2 pi Cc); bottom plate (MINUS) on the output, the
* low-impedance side
XCCA za outp cap_cmim w=32.66u l=32.66u
XCCB zb outn cap_cmim w=32.66u l=32.66u
* RZ, about 1170 Ohm rppd each: nulling resistor: its zero sits near the output pole with the
* reset load (4 pF of C_e)
XRZA o1a za vss rppd w=2u l=9u
XRZB o1b zb vss rppd w=2u l=9u
.ends ash_ota
