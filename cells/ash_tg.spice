* ash_tg: CMOS transmission gate of Ashledger's capacitor core and comparator.
* Ports: a b  the switched nodes; en enb  gate drive (en high = closed); vdd vss.
* Parameters: wn, wp  total width of each device; nf  fingers of each; l  channel length.
* Junction areas and perimeters are written out from the drawn geometry of the kit's finger rule
* (outer diffusion strips 0.34 um long, shared inner strips 0.38 um; drains on the inner strips).
* Minimum length: the switch passes mid-rail at ss_cold, where on-resistance rather than leakage
* limits. sizing/tables/tg_ss_cold.csv (equal widths): Ron*W = 38 kOhm*um at 0.57 V, 1.2 kOhm*um at
* 0.17 V; with the PMOS twice as wide, as used here, the peak is 18.5 kOhm*um of NMOS width at 0.585 V
* (sizing/size_switches.py).
.subckt ash_tg a b en enb vdd vss wn=1u wp=2u nf=1 l=0.13u
.param z1=0.34u z2=0.38u odd={nf-2*floor(nf/2)}
.param wfn={wn/nf} wfp={wp/nf}
* NMOS passes the lower half of the range
XMN a en b vss sg13_lv_nmos w={wn} l={l} ng={nf}
+ as={odd>0.5 ? wfn*(z1+(nf-1)/2*z2) : wfn*(2*z1+max(0,(nf-2)/2)*z2)}
+ ad={odd>0.5 ? wfn*(z1+(nf-1)/2*z2) : wfn*z2/2*nf}
+ ps={odd>0.5 ? 2*(wfn*((nf-1)/2+1)+z1+(nf-1)/2*z2) : 2*(wfn*(2+max(nf-2,0)/2)+2*z1+max(nf-2,0)/2*z2)}
+ pd={odd>0.5 ? 2*(wfn*((nf-1)/2+1)+z1+(nf-1)/2*z2) : (wfn+z2)*nf}
* PMOS passes the upper half; about twice the NMOS width balances Ron around mid-rail
XMP a enb b vdd sg13_lv_pmos w={wp} l={l} ng={nf}
+ as={odd>0.5 ? wfp*(z1+(nf-1)/2*z2) : wfp*(2*z1+max(0,(nf-2)/2)*z2)}
+ ad={odd>0.5 ? wfp*(z1+(nf-1)/2*z2) : wfp*z2/2*nf}
+ ps={odd>0.5 ? 2*(wfp*((nf-1)/2+1)+z1+(nf-1)/2*z2) : 2*(wfp*(2+max(nf-2,0)/2)+2*z1+max(nf-2,0)/2*z2)}
+ pd={odd>0.5 ? 2*(wfp*((nf-1)/2+1)+z1+(nf-1)/2*z2) : (wfp+z2)*nf}
.ends ash_tg
