* ash_tg: CMOS transmission gate
.subckt ash_tg a b en enb vdd vss wn=1u wp=2u nf=1 l=0.13u
* z1, z2: outer, inner strips (kit finger rule)
.param z1=0.34u z2=0.38u odd={nf-2*floor(nf/2)}
* wfn, wfp: finger widths
.param wfn={wn/nf} wfp={wp/nf}
* NMOS, minimum L for Ron
XMN a en b vss sg13_lv_nmos w={wn} l={l} ng={nf}
+ as={odd>0.5 ? wfn*(z1+(nf-1)/2*z2) : wfn*(2*z1+max(0,(nf-2)/2)*z2)}
+ ad={odd>0.5 ? wfn*(z1+(nf-1)/2*z2) : wfn*z2/2*nf}
+ ps={odd>0.5 ? 2*(wfn*((nf-1)/2+1)+z1+(nf-1)/2*z2) : 2*(wfn*(2+max(nf-2,0)/2)+2*z1+max(nf-2,0)/2*z2)}
+ pd={odd>0.5 ? 2*(wfn*((nf-1)/2+1)+z1+(nf-1)/2*z2) : (wfn+z2)*nf}
* PMOS twice as wide: Ron balanced
XMP a enb b vdd sg13_lv_pmos w={wp} l={l} ng={nf}
+ as={odd>0.5 ? wfp*(z1+(nf-1)/2*z2) : wfp*(2*z1+max(0,(nf-2)/2)*z2)}
+ ad={odd>0.5 ? wfp*(z1+(nf-1)/2*z2) : wfp*z2/2*nf}
+ ps={odd>0.5 ? 2*(wfp*((nf-1)/2+1)+z1+(nf-1)/2*z2) : 2*(wfp*(2+max(nf-2,0)/2)+2*z1+max(nf-2,0)/2*z2)}
+ pd={odd>0.5 ? 2*(wfp*((nf-1)/2+1)+z1+(nf-1)/2*z2) : (wfp+z2)*nf}
.ends ash_tg
