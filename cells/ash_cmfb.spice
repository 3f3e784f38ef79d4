* ash_cmfb: switched-capacitor common-mode feedback of ash_ota.
*
* Ports: outp outn   the op-amp's outputs
*        vcm         analog ground: the output CM to hold
*        vctrl       to ash_ota's second-stage NMOS loads (higher vctrl pulls the output CM down)
*        vcmref      from ash_ota: the vctrl that balances its output branch
*        ck1 ck2     non-overlapping clocks from ash_clkgen: ck2 in the first half of each phase
*                    (while the op-amp settles anyway), ck1 in the second; complements made here
*        vdd vss
* CS from each output to vctrl senses the output CM. Each CR holds vcm - vcmref (charged in ck1)
* and joins CS in ck2; in the steady state CS holds the same, so vctrl - vcmref = CM(out) - vcm: the
* loop holds the output CM at vcm to within the replica's error (vctrl needed - vcmref).
* Switches: ash_tg, wn=2u wp=4u; CMFB switches: Ron * C_R well under 1 ns at ss_cold.
.subckt ash_cmfb outp outn vcm vctrl vcmref ck1 ck2 vdd vss
* CS, 200 fF: CM sense from each output to vctrl; bottom plate on the output
XCSP vctrl outp cap_cmim w=11.55u l=11.55u
XCSN vctrl outn cap_cmim w=11.55u l=11.55u
* CR, 300 fF: refresh: vcm - vcmref in ck1, in parallel with the sense capacitors in ck2; against
* the 92 gate fingers of M6 on vctrl, so the CM converges within reset at ss, 0 C, bcs (R7)
XCRP bp ap cap_cmim w=14.14u l=14.14u
XCRN bn an cap_cmim w=14.14u l=14.14u
* ck1: CR across vcm (bottom-plate side) and vcmref
XS1P ap vcm ck1 ck1b vdd vss ash_tg wn=2u wp=4u nf=1
XS2P bp vcmref ck1 ck1b vdd vss ash_tg wn=2u wp=4u nf=1
XS1N an vcm ck1 ck1b vdd vss ash_tg wn=2u wp=4u nf=1
XS2N bn vcmref ck1 ck1b vdd vss ash_tg wn=2u wp=4u nf=1
* ck2: CR in parallel with CS
XS3P ap outp ck2 ck2b vdd vss ash_tg wn=2u wp=4u nf=1
XS4P bp vctrl ck2 ck2b vdd vss ash_tg wn=2u wp=4u nf=1
XS3N an outn ck2 ck2b vdd vss ash_tg wn=2u wp=4u nf=1
XS4N bn vctrl ck2 ck2b vdd vss ash_tg wn=2u wp=4u nf=1
* complements of the clocks
XI1 ck1b ck1 vdd vss sg13g2_inv_1
XI2 ck2b ck2 vdd vss sg13g2_inv_1
.ends ash_cmfb
