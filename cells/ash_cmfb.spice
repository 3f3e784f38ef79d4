* ash_cmfb: switched-capacitor CMFB
.subckt ash_cmfb outp outn vcm vctrl vcmref ck1 ck2 vdd vss
* CS, 200 fF: CM sense
XCSP vctrl outp cap_cmim w=11.55u l=11.55u
XCSN vctrl outn cap_cmim w=11.55u l=11.55u
* CR, 300 fF: settles in reset (R7)
XCRP bp ap cap_cmim w=14.14u l=14.14u
XCRN bn an cap_cmim w=14.14u l=14.14u
* ck1: CR to vcm, vcmref
XS1P ap vcm ck1 ck1b vdd vss ash_tg wn=2u wp=4u nf=1
XS2P bp vcmref ck1 ck1b vdd vss ash_tg wn=2u wp=4u nf=1
XS1N an vcm ck1 ck1b vdd vss ash_tg wn=2u wp=4u nf=1
XS2N bn vcmref ck1 ck1b vdd vss ash_tg wn=2u wp=4u nf=1
* ck2: CR across CS
XS3P ap outp ck2 ck2b vdd vss ash_tg wn=2u wp=4u nf=1
XS4P bp vctrl ck2 ck2b vdd vss ash_tg wn=2u wp=4u nf=1
XS3N an outn ck2 ck2b vdd vss ash_tg wn=2u wp=4u nf=1
XS4N bn vctrl ck2 ck2b vdd vss ash_tg wn=2u wp=4u nf=1
* clock complements
XI1 ck1b ck1 vdd vss sg13g2_inv_1
XI2 ck2b ck2 vdd vss sg13g2_inv_1
.ends ash_cmfb
