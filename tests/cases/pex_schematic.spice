* made up: a pair on a tail, a switch of two levels and a stage of a kit-like cell
.subckt sw a b en enb vdd vss wn=1u wp=2u nf=1
.param wfn={wn/nf} odd={nf-2*floor(nf/2)}
XMN a en b vss sg13_lv_nmos w={wn} l=0.13u ng={nf} as={odd>0.5 ? wfn*0.34 : wfn*0.68}
XMP a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng={nf}
.ends sw
.subckt inv1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt pair inp inn outp outn en vbn vdd vss
XM0 s vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=3
XM1A outp inp s vss sg13_lv_nmos w=8u l=0.5u ng=2
XM1B outn inn s vss sg13_lv_nmos w=8u l=0.5u ng=2
XR1 outp outn vss rhigh w=0.5u l=20u
XS1 outp outn en enb vdd vss sw wn=2u wp={2*2u} nf=2
XI1 enb en vdd vss inv1
.ends pair
