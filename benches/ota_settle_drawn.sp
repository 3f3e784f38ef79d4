* ota_settle: the op-amp in closed loop with the capacitor core, a 0.4 V differential step
* written by benches/gen_ota_settle_drawn.py from benches/ota_settle.sp: edit that
* fixture on its schematic: the core (its TG as fixture_tg) and the bias
.include $ROOT/cells/ash_bias.spice
* fixture_tg: CMOS transmission gate of Ashledger's capacitor core and comparator.
* Ports: a b  the switched nodes; en enb  gate drive (en high = closed); vdd vss.
* Parameters: wn, wp  total width of each device; nf  fingers of each; l  channel length.
* Junction areas and perimeters are written out from the drawn geometry of the kit's finger rule
* (outer diffusion strips 0.34 um long, shared inner strips 0.38 um; drains on the inner strips).
* Minimum length: the switch passes mid-rail at ss_cold, where on-resistance rather than leakage
* limits. sizing/tables/tg_ss_cold.csv (equal widths): Ron*W = 38 kOhm*um at 0.57 V, 1.2 kOhm*um at
* 0.17 V; with the PMOS twice as wide, as used here, the peak is 18.5 kOhm*um of NMOS width at 0.585 V
* (sizing/size_switches.py).
.subckt fixture_tg a b en enb vdd vss wn=1u wp=2u nf=1 l=0.13u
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
.ends fixture_tg
* ash_core: Ashledger's fully differential capacitor core (thesis *Error Canceling Low Voltage
* SAR-ADC*, section 2.3, the capacitors of Fig. 2.2 without the comparator's error capacitors).
*
* Per side j (1 = op-amp inverting input, 2 = non-inverting) and per set (p = predict, c = convert):
*   C_r  reference capacitor   top rt, bottom rb      k = 8 units of 1 pF cap_cmim in parallel
*   C_s  signal capacitor      top st, bottom sb      (PLUS pin = top plate, MINUS = bottom)
*   C_i  integrating capacitor top it (summing side), bottom ib (output side)
*   C_e  op-amp error (CDS) capacitor: top on the op-amp input sn<j>, bottom on the c node c<j>
* That is 14 capacitors of 8 pF, 112 unit instances, one instance a unit (each draws its own mismatch).
* k = 8 from the noise sum (model/noise.py, bench noise): about 21 switch kT/C events a conversion,
* 36 uV differential each at 105 C and 8 pF, 164 uV of the 208 uV that switches and op-amp share.
*
* Nodes: sn<j> is the op-amp input (the predict-phase summing node); c<j> is the convert-phase summing
* node, joined to sn<j> through C_e (predictive CDS: c<j> sits at analog ground in predict phases, so
* C_e stores the op-amp's input error, and is in series in convert phases). out1 = op-amp outp,
* out2 = op-amp outn; vcm is analog ground.
*
* Switches: one fixture_tg per branch, driven by ash_swdrv as s_<group>/s_<group>b; both sides share a
* group. 'sp_bd'/'sc_bd' join a C_s bottom to its own side's summing node, 'sp_bx'/'sc_bx' to the
* other side's (the crossed coupling that turns ADD into SUB). Which groups close in each of the
* fourteen settings is held once, in rtl/ash_ctrl.sv. Break order (R3, R4): group A (summing nodes
* and bottom plates at analog ground) opens 0.5 ns after CLK rises, group B (input, reference,
* joined tops, op-amp output, top plates to ground) at 1.0 ns; all make again at 3 ns.
*
* Dummies and twins on the convert set's top plates: half-width dummies of c_join and rc_ref take back
* the channel charge those switches leave on a held reference when they open; twins (MOS held off)
* give C_rc's and C_sc's tops the same switch load, so a share halves (design notes, 'The whole converter').
*
* Widths: w_<group> is the NMOS width of the group's TG (PMOS twice as wide, L = 0.13 um), from
* sizing/size_switches.py at ss_cold (f_u = 35 MHz): outside the loop Ron*C <= 3 ns a switch (two in
* series, tau <= 6 ns): 26 to 28 um at mid-rail, 6 um for the reference switches (vcm +- 0.2 V). In the
* loop the rule (pole >= 6 f_u) asks 41 to 117 um at mid-rail (18.5 kOhm*um); past 48 um each um adds
* 2.0 fF to both nodes (lowering the feedback factor) and 0.4 fC of feedthrough at ff_cold, so those
* groups stop at 48 um and reach 2.5 (rst, cn_v in reset) to 4.8 x f_u a switch, 4.5 to 7.5 for whole
* conversion loops (unmet, listed). Fingers about 6 um (NMOS) for gate resistance and layout.
.subckt ash_core vinp vinn refp refn vcm sn1 sn2 out1 out2
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb
+ s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb
+ s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb
+ s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb
+ s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb
+ s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ vdd vss
+ w_rp_ref=149u w_rp_tv=48u w_p_join=48u w_rp_tn=32u w_rp_bo=48u w_rp_bv=48u
+ w_sp_vin=149u w_sp_tv=48u w_sp_tn=32u w_sp_bv=48u w_sp_bd=32u w_sp_bx=32u
+ w_ip_tn=32u w_ip_bo=48u w_ip_tv=48u w_ip_bv=48u w_rc_ref=11.5u w_rc_tv=96u
+ w_c_join=48u w_rc_tc=32u w_rc_bv=48u w_rc_bo=48u w_sc_vin=160u w_sc_tv=96u
+ w_sc_tc=32u w_sc_bv=160u w_sc_bd=32u w_sc_bx=32u w_sc_bo=48u w_ic_tc=32u
+ w_ic_bo=48u w_ic_tv=48u w_ic_bv=48u w_cn_v=32u w_rst=48u

* ======== side 1: refp, vinp, sn1 = op-amp inn, out1 = op-amp outp
* -- capacitors: 8 units of 1 pF each (25.8 um square cap_cmim, 1.5 fF/um2)
* C_rp1
xcrp1_0 rtp1 rbp1 cap_cmim w=25.8u l=25.8u
xcrp1_1 rtp1 rbp1 cap_cmim w=25.8u l=25.8u
xcrp1_2 rtp1 rbp1 cap_cmim w=25.8u l=25.8u
xcrp1_3 rtp1 rbp1 cap_cmim w=25.8u l=25.8u
xcrp1_4 rtp1 rbp1 cap_cmim w=25.8u l=25.8u
xcrp1_5 rtp1 rbp1 cap_cmim w=25.8u l=25.8u
xcrp1_6 rtp1 rbp1 cap_cmim w=25.8u l=25.8u
xcrp1_7 rtp1 rbp1 cap_cmim w=25.8u l=25.8u
* C_sp1
xcsp1_0 stp1 sbp1 cap_cmim w=25.8u l=25.8u
xcsp1_1 stp1 sbp1 cap_cmim w=25.8u l=25.8u
xcsp1_2 stp1 sbp1 cap_cmim w=25.8u l=25.8u
xcsp1_3 stp1 sbp1 cap_cmim w=25.8u l=25.8u
xcsp1_4 stp1 sbp1 cap_cmim w=25.8u l=25.8u
xcsp1_5 stp1 sbp1 cap_cmim w=25.8u l=25.8u
xcsp1_6 stp1 sbp1 cap_cmim w=25.8u l=25.8u
xcsp1_7 stp1 sbp1 cap_cmim w=25.8u l=25.8u
* C_ip1
xcip1_0 itp1 ibp1 cap_cmim w=25.8u l=25.8u
xcip1_1 itp1 ibp1 cap_cmim w=25.8u l=25.8u
xcip1_2 itp1 ibp1 cap_cmim w=25.8u l=25.8u
xcip1_3 itp1 ibp1 cap_cmim w=25.8u l=25.8u
xcip1_4 itp1 ibp1 cap_cmim w=25.8u l=25.8u
xcip1_5 itp1 ibp1 cap_cmim w=25.8u l=25.8u
xcip1_6 itp1 ibp1 cap_cmim w=25.8u l=25.8u
xcip1_7 itp1 ibp1 cap_cmim w=25.8u l=25.8u
* C_rc1
xcrc1_0 rtc1 rbc1 cap_cmim w=25.8u l=25.8u
xcrc1_1 rtc1 rbc1 cap_cmim w=25.8u l=25.8u
xcrc1_2 rtc1 rbc1 cap_cmim w=25.8u l=25.8u
xcrc1_3 rtc1 rbc1 cap_cmim w=25.8u l=25.8u
xcrc1_4 rtc1 rbc1 cap_cmim w=25.8u l=25.8u
xcrc1_5 rtc1 rbc1 cap_cmim w=25.8u l=25.8u
xcrc1_6 rtc1 rbc1 cap_cmim w=25.8u l=25.8u
xcrc1_7 rtc1 rbc1 cap_cmim w=25.8u l=25.8u
* C_sc1
xcsc1_0 stc1 sbc1 cap_cmim w=25.8u l=25.8u
xcsc1_1 stc1 sbc1 cap_cmim w=25.8u l=25.8u
xcsc1_2 stc1 sbc1 cap_cmim w=25.8u l=25.8u
xcsc1_3 stc1 sbc1 cap_cmim w=25.8u l=25.8u
xcsc1_4 stc1 sbc1 cap_cmim w=25.8u l=25.8u
xcsc1_5 stc1 sbc1 cap_cmim w=25.8u l=25.8u
xcsc1_6 stc1 sbc1 cap_cmim w=25.8u l=25.8u
xcsc1_7 stc1 sbc1 cap_cmim w=25.8u l=25.8u
* C_ic1
xcic1_0 itc1 ibc1 cap_cmim w=25.8u l=25.8u
xcic1_1 itc1 ibc1 cap_cmim w=25.8u l=25.8u
xcic1_2 itc1 ibc1 cap_cmim w=25.8u l=25.8u
xcic1_3 itc1 ibc1 cap_cmim w=25.8u l=25.8u
xcic1_4 itc1 ibc1 cap_cmim w=25.8u l=25.8u
xcic1_5 itc1 ibc1 cap_cmim w=25.8u l=25.8u
xcic1_6 itc1 ibc1 cap_cmim w=25.8u l=25.8u
xcic1_7 itc1 ibc1 cap_cmim w=25.8u l=25.8u
* C_e1
xce1_0 sn1 c1 cap_cmim w=25.8u l=25.8u
xce1_1 sn1 c1 cap_cmim w=25.8u l=25.8u
xce1_2 sn1 c1 cap_cmim w=25.8u l=25.8u
xce1_3 sn1 c1 cap_cmim w=25.8u l=25.8u
xce1_4 sn1 c1 cap_cmim w=25.8u l=25.8u
xce1_5 sn1 c1 cap_cmim w=25.8u l=25.8u
xce1_6 sn1 c1 cap_cmim w=25.8u l=25.8u
xce1_7 sn1 c1 cap_cmim w=25.8u l=25.8u
* -- switches (A: opens first, at a summing node or analog ground; B: signal side)
* B: C_rp top to the reference: charged in setting 2
xrp_ref1 rtp1 refp s_rp_ref s_rp_refb vdd vss fixture_tg wn={w_rp_ref} wp={2*w_rp_ref} nf=26
* B: C_rp top to analog ground: clear
xrp_tv1 rtp1 vcm s_rp_tv s_rp_tvb vdd vss fixture_tg wn={w_rp_tv} wp={2*w_rp_tv} nf=8
* B in loop in some settings: C_rp and C_sp tops joined: predict share (settings 7 9 11 13)
xp_join1 rtp1 stp1 s_p_join s_p_joinb vdd vss fixture_tg wn={w_p_join} wp={2*w_p_join} nf=9
* A in loop: C_rp top to the summing node: destination of the swap in setting 3/4
xrp_tn1 rtp1 sn1 s_rp_tn s_rp_tnb vdd vss fixture_tg wn={w_rp_tn} wp={2*w_rp_tn} nf=6
* B in loop: C_rp bottom to the op-amp output: destination of the swap
xrp_bo1 rbp1 out1 s_rp_bo s_rp_bob vdd vss fixture_tg wn={w_rp_bo} wp={2*w_rp_bo} nf=8
* A in loop in some settings: C_rp bottom to analog ground: share, hold, clear, reference sampling
xrp_bv1 rbp1 vcm s_rp_bv s_rp_bvb vdd vss fixture_tg wn={w_rp_bv} wp={2*w_rp_bv} nf=8
* B in loop in some settings: C_sp top to the input: predictive sampling in setting 1
xsp_vin1 stp1 vinp s_sp_vin s_sp_vinb vdd vss fixture_tg wn={w_sp_vin} wp={2*w_sp_vin} nf=26
* B: C_sp top to analog ground: clear
xsp_tv1 stp1 vcm s_sp_tv s_sp_tvb vdd vss fixture_tg wn={w_sp_tv} wp={2*w_sp_tv} nf=8
* A in loop: C_sp top to the summing node: source of the swap in setting 3/4
xsp_tn1 stp1 sn1 s_sp_tn s_sp_tnb vdd vss fixture_tg wn={w_sp_tn} wp={2*w_sp_tn} nf=6
* A in loop in some settings: C_sp bottom to analog ground: hold, clear, swap source
xsp_bv1 sbp1 vcm s_sp_bv s_sp_bvb vdd vss fixture_tg wn={w_sp_bv} wp={2*w_sp_bv} nf=8
* A in loop: C_sp bottom to this side's summing node: ADD share (7, 11), setting 1
xsp_bd1 sbp1 sn1 s_sp_bd s_sp_bdb vdd vss fixture_tg wn={w_sp_bd} wp={2*w_sp_bd} nf=6
* A in loop: C_sp bottom to the other side's summing node: SUB share (9, 13)
xsp_bx1 sbp1 sn2 s_sp_bx s_sp_bxb vdd vss fixture_tg wn={w_sp_bx} wp={2*w_sp_bx} nf=6
* A in loop: C_ip top to the summing node: predict-phase feedback
xip_tn1 itp1 sn1 s_ip_tn s_ip_tnb vdd vss fixture_tg wn={w_ip_tn} wp={2*w_ip_tn} nf=6
* B in loop: C_ip bottom to the op-amp output: predict-phase feedback
xip_bo1 ibp1 out1 s_ip_bo s_ip_bob vdd vss fixture_tg wn={w_ip_bo} wp={2*w_ip_bo} nf=8
* B: C_ip top to analog ground: clear (reset, LSB phase)
xip_tv1 itp1 vcm s_ip_tv s_ip_tvb vdd vss fixture_tg wn={w_ip_tv} wp={2*w_ip_tv} nf=8
* A: C_ip bottom to analog ground: clear
xip_bv1 ibp1 vcm s_ip_bv s_ip_bvb vdd vss fixture_tg wn={w_ip_bv} wp={2*w_ip_bv} nf=8
* B: C_rc top to the reference: charged in setting 2. 6 um (the reference branch's own need): the
* TG passes refp here and refn on side 2, where its PMOS and its NMOS hold the channel charge, so
* what it leaves on the top plate when it opens has opposite signs on the two sides, a reference
* error in proportion to its width; its half-width dummy takes most of that back (design notes, 'The whole converter')
xrc_ref1 rtc1 refp s_rc_ref s_rc_refb vdd vss fixture_tg wn={w_rc_ref} wp={2*w_rc_ref} nf=2
xdm_rr_r1 rtc1 rtc1 s_rc_refb s_rc_ref vdd vss fixture_tg wn={w_rc_ref/2} wp={w_rc_ref} nf=1
* B: C_rc top to analog ground: clear (S-column prep 7 9, setting 3)
xrc_tv1 rtc1 vcm s_rc_tv s_rc_tvb vdd vss fixture_tg wn={w_rc_tv} wp={2*w_rc_tv} nf=16
* B in loop in some settings: C_rc and C_sc tops joined: convert share (8 10 12 14)
xc_join1 rtc1 stc1 s_c_join s_c_joinb vdd vss fixture_tg wn={w_c_join} wp={2*w_c_join} nf=9
* A in loop: C_rc top to the c node: swap source (5) or destination (6)
xrc_tc1 rtc1 c1 s_rc_tc s_rc_tcb vdd vss fixture_tg wn={w_rc_tc} wp={2*w_rc_tc} nf=6
* A in loop in some settings: C_rc bottom to analog ground
xrc_bv1 rbc1 vcm s_rc_bv s_rc_bvb vdd vss fixture_tg wn={w_rc_bv} wp={2*w_rc_bv} nf=8
* B in loop: C_rc bottom to the op-amp output: swap destination (6)
xrc_bo1 rbc1 out1 s_rc_bo s_rc_bob vdd vss fixture_tg wn={w_rc_bo} wp={2*w_rc_bo} nf=8
* dummies of c_join (half its width, source and drain on the plate, gates the other way round):
* when c_join opens, each dummy takes back the channel charge that half the switch leaves on its top
* plate, which a held reference would otherwise keep as a signal-dependent error (design notes, 'The whole converter')
xdm_cj_r1 rtc1 rtc1 s_c_joinb s_c_join vdd vss fixture_tg wn={w_c_join/2} wp={w_c_join} nf=5
xdm_cj_s1 stc1 stc1 s_c_joinb s_c_join vdd vss fixture_tg wn={w_c_join/2} wp={w_c_join} nf=5
* twins: each plate the other's load (N3)
* sc_vin's load: its TG held open at half width, both ends on the plate
xpad_rc1 rtc1 rtc1 vss vdd vdd vss fixture_tg wn={w_sc_vin/2} wp={w_sc_vin} nf=28
* rc_ref's load, likewise; and rc_ref's dummy, driven by rc_ref
xpad_sc1 stc1 stc1 vss vdd vdd vss fixture_tg wn={w_rc_ref/2} wp={w_rc_ref} nf=2
xdm_rr_s1 stc1 stc1 s_rc_refb s_rc_ref vdd vss fixture_tg wn={w_rc_ref/2} wp={w_rc_ref} nf=1
* B: C_sc top to the input: sampling in setting 1
xsc_vin1 stc1 vinp s_sc_vin s_sc_vinb vdd vss fixture_tg wn={w_sc_vin} wp={2*w_sc_vin} nf=28
* B: C_sc top to analog ground: clear (R-column prep 11 13, setting 4)
xsc_tv1 stc1 vcm s_sc_tv s_sc_tvb vdd vss fixture_tg wn={w_sc_tv} wp={2*w_sc_tv} nf=16
* A in loop: C_sc top to the c node: sample transfer (2), swap source (6) or destination (5)
xsc_tc1 stc1 c1 s_sc_tc s_sc_tcb vdd vss fixture_tg wn={w_sc_tc} wp={2*w_sc_tc} nf=6
* A in loop in some settings: C_sc bottom to analog ground: sampling, hold, clear
xsc_bv1 sbc1 vcm s_sc_bv s_sc_bvb vdd vss fixture_tg wn={w_sc_bv} wp={2*w_sc_bv} nf=28
* A in loop: C_sc bottom to this side's c node: convert share, direct (8, 12)
xsc_bd1 sbc1 c1 s_sc_bd s_sc_bdb vdd vss fixture_tg wn={w_sc_bd} wp={2*w_sc_bd} nf=6
* A in loop: C_sc bottom to the other side's c node: convert share, crossed (10, 14)
xsc_bx1 sbc1 c2 s_sc_bx s_sc_bxb vdd vss fixture_tg wn={w_sc_bx} wp={2*w_sc_bx} nf=6
* B in loop: C_sc bottom to the op-amp output: swap destination (5)
xsc_bo1 sbc1 out1 s_sc_bo s_sc_bob vdd vss fixture_tg wn={w_sc_bo} wp={2*w_sc_bo} nf=8
* A in loop: C_ic top to the c node: convert-phase feedback
xic_tc1 itc1 c1 s_ic_tc s_ic_tcb vdd vss fixture_tg wn={w_ic_tc} wp={2*w_ic_tc} nf=6
* B in loop: C_ic bottom to the op-amp output: convert-phase feedback
xic_bo1 ibc1 out1 s_ic_bo s_ic_bob vdd vss fixture_tg wn={w_ic_bo} wp={2*w_ic_bo} nf=8
* B: C_ic top to analog ground: clear (setting 1, reset)
xic_tv1 itc1 vcm s_ic_tv s_ic_tvb vdd vss fixture_tg wn={w_ic_tv} wp={2*w_ic_tv} nf=8
* A: C_ic bottom to analog ground: clear
xic_bv1 ibc1 vcm s_ic_bv s_ic_bvb vdd vss fixture_tg wn={w_ic_bv} wp={2*w_ic_bv} nf=8
* A in loop: c node to analog ground: Ce samples the op-amp error in predict phases
xcn_v1 c1 vcm s_cn_v s_cn_vb vdd vss fixture_tg wn={w_cn_v} wp={2*w_cn_v} nf=6
* A in loop: summing node to output: unity feedback in reset (R7)
xrst1 sn1 out1 s_rst s_rstb vdd vss fixture_tg wn={w_rst} wp={2*w_rst} nf=8
* -- estimated wire loads (kit parasitic capacitance, to the substrate): plate bottoms 1.5% of
* C for the MIM's lower plate over the substrate, tops 0.5%, plus routing; summing nodes carry
* the longest routes into the op-amp, outputs the routes to the comparator and CMFB. The 48 um
* switch arrays (8 fingers, about 12 um x 15 um a TG) on sn, c and out add about 130 um of
* route to each at 0.15 fF/um: +20 fF there (the TGs' own junctions are simulated)
xwrtp1 rtp1 vss cparasitic c=65f
xwrbp1 rbp1 vss cparasitic c=150f
xwstp1 stp1 vss cparasitic c=65f
xwsbp1 sbp1 vss cparasitic c=150f
xwitp1 itp1 vss cparasitic c=65f
xwibp1 ibp1 vss cparasitic c=150f
xwrtc1 rtc1 vss cparasitic c=65f
xwrbc1 rbc1 vss cparasitic c=150f
xwstc1 stc1 vss cparasitic c=65f
xwsbc1 sbc1 vss cparasitic c=150f
xwitc1 itc1 vss cparasitic c=65f
xwibc1 ibc1 vss cparasitic c=150f
xwsn1 sn1 vss cparasitic c=110f
xwc1 c1 vss cparasitic c=160f
xwout1 out1 vss cparasitic c=160f

* ======== side 2: refn, vinn, sn2 = op-amp inp, out2 = op-amp outn
* -- capacitors: 8 units of 1 pF each (25.8 um square cap_cmim, 1.5 fF/um2)
* C_rp2
xcrp2_0 rtp2 rbp2 cap_cmim w=25.8u l=25.8u
xcrp2_1 rtp2 rbp2 cap_cmim w=25.8u l=25.8u
xcrp2_2 rtp2 rbp2 cap_cmim w=25.8u l=25.8u
xcrp2_3 rtp2 rbp2 cap_cmim w=25.8u l=25.8u
xcrp2_4 rtp2 rbp2 cap_cmim w=25.8u l=25.8u
xcrp2_5 rtp2 rbp2 cap_cmim w=25.8u l=25.8u
xcrp2_6 rtp2 rbp2 cap_cmim w=25.8u l=25.8u
xcrp2_7 rtp2 rbp2 cap_cmim w=25.8u l=25.8u
* C_sp2
xcsp2_0 stp2 sbp2 cap_cmim w=25.8u l=25.8u
xcsp2_1 stp2 sbp2 cap_cmim w=25.8u l=25.8u
xcsp2_2 stp2 sbp2 cap_cmim w=25.8u l=25.8u
xcsp2_3 stp2 sbp2 cap_cmim w=25.8u l=25.8u
xcsp2_4 stp2 sbp2 cap_cmim w=25.8u l=25.8u
xcsp2_5 stp2 sbp2 cap_cmim w=25.8u l=25.8u
xcsp2_6 stp2 sbp2 cap_cmim w=25.8u l=25.8u
xcsp2_7 stp2 sbp2 cap_cmim w=25.8u l=25.8u
* C_ip2
xcip2_0 itp2 ibp2 cap_cmim w=25.8u l=25.8u
xcip2_1 itp2 ibp2 cap_cmim w=25.8u l=25.8u
xcip2_2 itp2 ibp2 cap_cmim w=25.8u l=25.8u
xcip2_3 itp2 ibp2 cap_cmim w=25.8u l=25.8u
xcip2_4 itp2 ibp2 cap_cmim w=25.8u l=25.8u
xcip2_5 itp2 ibp2 cap_cmim w=25.8u l=25.8u
xcip2_6 itp2 ibp2 cap_cmim w=25.8u l=25.8u
xcip2_7 itp2 ibp2 cap_cmim w=25.8u l=25.8u
* C_rc2
xcrc2_0 rtc2 rbc2 cap_cmim w=25.8u l=25.8u
xcrc2_1 rtc2 rbc2 cap_cmim w=25.8u l=25.8u
xcrc2_2 rtc2 rbc2 cap_cmim w=25.8u l=25.8u
xcrc2_3 rtc2 rbc2 cap_cmim w=25.8u l=25.8u
xcrc2_4 rtc2 rbc2 cap_cmim w=25.8u l=25.8u
xcrc2_5 rtc2 rbc2 cap_cmim w=25.8u l=25.8u
xcrc2_6 rtc2 rbc2 cap_cmim w=25.8u l=25.8u
xcrc2_7 rtc2 rbc2 cap_cmim w=25.8u l=25.8u
* C_sc2
xcsc2_0 stc2 sbc2 cap_cmim w=25.8u l=25.8u
xcsc2_1 stc2 sbc2 cap_cmim w=25.8u l=25.8u
xcsc2_2 stc2 sbc2 cap_cmim w=25.8u l=25.8u
xcsc2_3 stc2 sbc2 cap_cmim w=25.8u l=25.8u
xcsc2_4 stc2 sbc2 cap_cmim w=25.8u l=25.8u
xcsc2_5 stc2 sbc2 cap_cmim w=25.8u l=25.8u
xcsc2_6 stc2 sbc2 cap_cmim w=25.8u l=25.8u
xcsc2_7 stc2 sbc2 cap_cmim w=25.8u l=25.8u
* C_ic2
xcic2_0 itc2 ibc2 cap_cmim w=25.8u l=25.8u
xcic2_1 itc2 ibc2 cap_cmim w=25.8u l=25.8u
xcic2_2 itc2 ibc2 cap_cmim w=25.8u l=25.8u
xcic2_3 itc2 ibc2 cap_cmim w=25.8u l=25.8u
xcic2_4 itc2 ibc2 cap_cmim w=25.8u l=25.8u
xcic2_5 itc2 ibc2 cap_cmim w=25.8u l=25.8u
xcic2_6 itc2 ibc2 cap_cmim w=25.8u l=25.8u
xcic2_7 itc2 ibc2 cap_cmim w=25.8u l=25.8u
* C_e2
xce2_0 sn2 c2 cap_cmim w=25.8u l=25.8u
xce2_1 sn2 c2 cap_cmim w=25.8u l=25.8u
xce2_2 sn2 c2 cap_cmim w=25.8u l=25.8u
xce2_3 sn2 c2 cap_cmim w=25.8u l=25.8u
xce2_4 sn2 c2 cap_cmim w=25.8u l=25.8u
xce2_5 sn2 c2 cap_cmim w=25.8u l=25.8u
xce2_6 sn2 c2 cap_cmim w=25.8u l=25.8u
xce2_7 sn2 c2 cap_cmim w=25.8u l=25.8u
* -- switches (A: opens first, at a summing node or analog ground; B: signal side)
* B: C_rp top to the reference: charged in setting 2
xrp_ref2 rtp2 refn s_rp_ref s_rp_refb vdd vss fixture_tg wn={w_rp_ref} wp={2*w_rp_ref} nf=26
* B: C_rp top to analog ground: clear
xrp_tv2 rtp2 vcm s_rp_tv s_rp_tvb vdd vss fixture_tg wn={w_rp_tv} wp={2*w_rp_tv} nf=8
* B in loop in some settings: C_rp and C_sp tops joined: predict share (settings 7 9 11 13)
xp_join2 rtp2 stp2 s_p_join s_p_joinb vdd vss fixture_tg wn={w_p_join} wp={2*w_p_join} nf=9
* A in loop: C_rp top to the summing node: destination of the swap in setting 3/4
xrp_tn2 rtp2 sn2 s_rp_tn s_rp_tnb vdd vss fixture_tg wn={w_rp_tn} wp={2*w_rp_tn} nf=6
* B in loop: C_rp bottom to the op-amp output: destination of the swap
xrp_bo2 rbp2 out2 s_rp_bo s_rp_bob vdd vss fixture_tg wn={w_rp_bo} wp={2*w_rp_bo} nf=8
* A in loop in some settings: C_rp bottom to analog ground: share, hold, clear, reference sampling
xrp_bv2 rbp2 vcm s_rp_bv s_rp_bvb vdd vss fixture_tg wn={w_rp_bv} wp={2*w_rp_bv} nf=8
* B in loop in some settings: C_sp top to the input: predictive sampling in setting 1
xsp_vin2 stp2 vinn s_sp_vin s_sp_vinb vdd vss fixture_tg wn={w_sp_vin} wp={2*w_sp_vin} nf=26
* B: C_sp top to analog ground: clear
xsp_tv2 stp2 vcm s_sp_tv s_sp_tvb vdd vss fixture_tg wn={w_sp_tv} wp={2*w_sp_tv} nf=8
* A in loop: C_sp top to the summing node: source of the swap in setting 3/4
xsp_tn2 stp2 sn2 s_sp_tn s_sp_tnb vdd vss fixture_tg wn={w_sp_tn} wp={2*w_sp_tn} nf=6
* A in loop in some settings: C_sp bottom to analog ground: hold, clear, swap source
xsp_bv2 sbp2 vcm s_sp_bv s_sp_bvb vdd vss fixture_tg wn={w_sp_bv} wp={2*w_sp_bv} nf=8
* A in loop: C_sp bottom to this side's summing node: ADD share (7, 11), setting 1
xsp_bd2 sbp2 sn2 s_sp_bd s_sp_bdb vdd vss fixture_tg wn={w_sp_bd} wp={2*w_sp_bd} nf=6
* A in loop: C_sp bottom to the other side's summing node: SUB share (9, 13)
xsp_bx2 sbp2 sn1 s_sp_bx s_sp_bxb vdd vss fixture_tg wn={w_sp_bx} wp={2*w_sp_bx} nf=6
* A in loop: C_ip top to the summing node: predict-phase feedback
xip_tn2 itp2 sn2 s_ip_tn s_ip_tnb vdd vss fixture_tg wn={w_ip_tn} wp={2*w_ip_tn} nf=6
* B in loop: C_ip bottom to the op-amp output: predict-phase feedback
xip_bo2 ibp2 out2 s_ip_bo s_ip_bob vdd vss fixture_tg wn={w_ip_bo} wp={2*w_ip_bo} nf=8
* B: C_ip top to analog ground: clear (reset, LSB phase)
xip_tv2 itp2 vcm s_ip_tv s_ip_tvb vdd vss fixture_tg wn={w_ip_tv} wp={2*w_ip_tv} nf=8
* A: C_ip bottom to analog ground: clear
xip_bv2 ibp2 vcm s_ip_bv s_ip_bvb vdd vss fixture_tg wn={w_ip_bv} wp={2*w_ip_bv} nf=8
* B: C_rc top to the reference: charged in setting 2 (6 um and a half-width dummy, as side 1)
xrc_ref2 rtc2 refn s_rc_ref s_rc_refb vdd vss fixture_tg wn={w_rc_ref} wp={2*w_rc_ref} nf=2
xdm_rr_r2 rtc2 rtc2 s_rc_refb s_rc_ref vdd vss fixture_tg wn={w_rc_ref/2} wp={w_rc_ref} nf=1
* B: C_rc top to analog ground: clear (S-column prep 7 9, setting 3)
xrc_tv2 rtc2 vcm s_rc_tv s_rc_tvb vdd vss fixture_tg wn={w_rc_tv} wp={2*w_rc_tv} nf=16
* B in loop in some settings: C_rc and C_sc tops joined: convert share (8 10 12 14)
xc_join2 rtc2 stc2 s_c_join s_c_joinb vdd vss fixture_tg wn={w_c_join} wp={2*w_c_join} nf=9
* A in loop: C_rc top to the c node: swap source (5) or destination (6)
xrc_tc2 rtc2 c2 s_rc_tc s_rc_tcb vdd vss fixture_tg wn={w_rc_tc} wp={2*w_rc_tc} nf=6
* A in loop in some settings: C_rc bottom to analog ground
xrc_bv2 rbc2 vcm s_rc_bv s_rc_bvb vdd vss fixture_tg wn={w_rc_bv} wp={2*w_rc_bv} nf=8
* B in loop: C_rc bottom to the op-amp output: swap destination (6)
xrc_bo2 rbc2 out2 s_rc_bo s_rc_bob vdd vss fixture_tg wn={w_rc_bo} wp={2*w_rc_bo} nf=8
* dummies of c_join (half its width, source and drain on the plate, gates the other way round):
* when c_join opens, each dummy takes back the channel charge that half the switch leaves on its top
* plate, which a held reference would otherwise keep as a signal-dependent error (design notes, 'The whole converter')
xdm_cj_r2 rtc2 rtc2 s_c_joinb s_c_join vdd vss fixture_tg wn={w_c_join/2} wp={w_c_join} nf=5
xdm_cj_s2 stc2 stc2 s_c_joinb s_c_join vdd vss fixture_tg wn={w_c_join/2} wp={w_c_join} nf=5
* twins: each plate the other's load (N3)
* sc_vin's load: its TG held open at half width, both ends on the plate
xpad_rc2 rtc2 rtc2 vss vdd vdd vss fixture_tg wn={w_sc_vin/2} wp={w_sc_vin} nf=28
* rc_ref's load, likewise; and rc_ref's dummy, driven by rc_ref
xpad_sc2 stc2 stc2 vss vdd vdd vss fixture_tg wn={w_rc_ref/2} wp={w_rc_ref} nf=2
xdm_rr_s2 stc2 stc2 s_rc_refb s_rc_ref vdd vss fixture_tg wn={w_rc_ref/2} wp={w_rc_ref} nf=1
* B: C_sc top to the input: sampling in setting 1
xsc_vin2 stc2 vinn s_sc_vin s_sc_vinb vdd vss fixture_tg wn={w_sc_vin} wp={2*w_sc_vin} nf=28
* B: C_sc top to analog ground: clear (R-column prep 11 13, setting 4)
xsc_tv2 stc2 vcm s_sc_tv s_sc_tvb vdd vss fixture_tg wn={w_sc_tv} wp={2*w_sc_tv} nf=16
* A in loop: C_sc top to the c node: sample transfer (2), swap source (6) or destination (5)
xsc_tc2 stc2 c2 s_sc_tc s_sc_tcb vdd vss fixture_tg wn={w_sc_tc} wp={2*w_sc_tc} nf=6
* A in loop in some settings: C_sc bottom to analog ground: sampling, hold, clear
xsc_bv2 sbc2 vcm s_sc_bv s_sc_bvb vdd vss fixture_tg wn={w_sc_bv} wp={2*w_sc_bv} nf=28
* A in loop: C_sc bottom to this side's c node: convert share, direct (8, 12)
xsc_bd2 sbc2 c2 s_sc_bd s_sc_bdb vdd vss fixture_tg wn={w_sc_bd} wp={2*w_sc_bd} nf=6
* A in loop: C_sc bottom to the other side's c node: convert share, crossed (10, 14)
xsc_bx2 sbc2 c1 s_sc_bx s_sc_bxb vdd vss fixture_tg wn={w_sc_bx} wp={2*w_sc_bx} nf=6
* B in loop: C_sc bottom to the op-amp output: swap destination (5)
xsc_bo2 sbc2 out2 s_sc_bo s_sc_bob vdd vss fixture_tg wn={w_sc_bo} wp={2*w_sc_bo} nf=8
* A in loop: C_ic top to the c node: convert-phase feedback
xic_tc2 itc2 c2 s_ic_tc s_ic_tcb vdd vss fixture_tg wn={w_ic_tc} wp={2*w_ic_tc} nf=6
* B in loop: C_ic bottom to the op-amp output: convert-phase feedback
xic_bo2 ibc2 out2 s_ic_bo s_ic_bob vdd vss fixture_tg wn={w_ic_bo} wp={2*w_ic_bo} nf=8
* B: C_ic top to analog ground: clear (setting 1, reset)
xic_tv2 itc2 vcm s_ic_tv s_ic_tvb vdd vss fixture_tg wn={w_ic_tv} wp={2*w_ic_tv} nf=8
* A: C_ic bottom to analog ground: clear
xic_bv2 ibc2 vcm s_ic_bv s_ic_bvb vdd vss fixture_tg wn={w_ic_bv} wp={2*w_ic_bv} nf=8
* A in loop: c node to analog ground: Ce samples the op-amp error in predict phases
xcn_v2 c2 vcm s_cn_v s_cn_vb vdd vss fixture_tg wn={w_cn_v} wp={2*w_cn_v} nf=6
* A in loop: summing node to output: unity feedback in reset (R7)
xrst2 sn2 out2 s_rst s_rstb vdd vss fixture_tg wn={w_rst} wp={2*w_rst} nf=8
* -- estimated wire loads (kit parasitic capacitance, to the substrate): plate bottoms 1.5% of
* C for the MIM's lower plate over the substrate, tops 0.5%, plus routing; summing nodes carry
* the longest routes into the op-amp, outputs the routes to the comparator and CMFB. The 48 um
* switch arrays (8 fingers, about 12 um x 15 um a TG) on sn, c and out add about 130 um of
* route to each at 0.15 fF/um: +20 fF there (the TGs' own junctions are simulated)
xwrtp2 rtp2 vss cparasitic c=65f
xwrbp2 rbp2 vss cparasitic c=150f
xwstp2 stp2 vss cparasitic c=65f
xwsbp2 sbp2 vss cparasitic c=150f
xwitp2 itp2 vss cparasitic c=65f
xwibp2 ibp2 vss cparasitic c=150f
xwrtc2 rtc2 vss cparasitic c=65f
xwrbc2 rbc2 vss cparasitic c=150f
xwstc2 stc2 vss cparasitic c=65f
xwsbc2 sbc2 vss cparasitic c=150f
xwitc2 itc2 vss cparasitic c=65f
xwibc2 ibc2 vss cparasitic c=150f
xwsn2 sn2 vss cparasitic c=110f
xwc2 c2 vss cparasitic c=160f
xwout2 out2 vss cparasitic c=160f
.ends ash_core
*
* ash_ota with ash_cmfb (clocked) and ash_bias (10 uA into ibias) drives the core (ash_core with its
* transmission gates) and a 0.7 pF comparator-input estimate on each output. The supply ramps from 0;
* the core sits in reset (unity feedback, plates at vcm, CMFB clocks running) for 20 phases, then:
*   step s1: setting 1 (predict: the p set samples VIN through the op-amp, beta about 1/3, C_ip in
*            feedback, C_sp and C_e on the summing node). VIN = +-0.2 V a side through rsrc: the
*            output goes from 0 to -0.4 V differential. The heaviest case: lowest beta (as the
*            swaps 3/4), the largest step, the heaviest output load (C_ip in series with C_sp + C_e).
*   step s2: setting 2 (convert: C_sc transfers into C_ic through C_e): by predictive CDS the output
*            hardly moves, but the c node is kicked by the cleared C_ic; measured for its recovery.
* Each setting is held 4 phases so that its final value is the settled one (2 us in all).
* Phase = 71.4286 ns (14 MHz); at each edge group A breaks at +0.5 ns, group B at +1 ns, and the
* new setting makes at +3 ns (cells/ash_core.spice, rtl/ash_ctrl.sv). The settings' closed groups
* are typed below from
* model.settings (reset, 1, 2); a change of rtl/ash_ctrl.sv's table must be copied here.
* ck2 is high from +1 ns to mid-phase, ck1 from mid-phase +0.3 ns to the next edge.
*
* Prints (post: meas/settle.py) t_settle_ns = the worst of the steps' times from the make to the last
* exit of +-0.2 mV around the settled value. From the deck: i_ota_ua and p_ota_mw (ash_ota, ash_cmfb
* and ash_bias from their own supply, last phase of reset); cm_err_mv (worst output CM error from
* vcm at the end of a settled phase); a0_swing_db (settled output over settled input at -0.4 V
* differential output); vov_margin_min_mv (least Vds - Vdsat over the op-amp's and bias devices at
* the end of reset; R2, N5: >= 50 mV at every corner) and each device's as vov_<dev>_mv;
* startup_cm_mv (output CM from vcm at the end of reset, R7); sc_sample_err_lsb (C_sc's sample of
* VIN after one phase against the source, N2).
.param tph=71.4286n t1={20*tph} t2={24*tph} t3={28*tph} tramp=100n
.param vcm={vdd/2}
* supplies: vdda feeds the op-amp, its CMFB and bias; vdd the core's gates and the drivers
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdda ibias dc 10u
* references through 100 Ohm; the input through the datasheet's source impedance (benches/adc_dc.sp)
.param rsrc=100
vcms vcms 0 pwl(0 0 {tramp} {vcm})
rcm vcms vcm 100
vrp vrp 0 pwl(0 0 {tramp} {vcm+0.2})
rrp vrp refp 100
vrn vrn 0 pwl(0 0 {tramp} {vcm-0.2})
rrn vrn refn 100
vip vip 0 pwl(0 0 {tramp} {vcm+0.2})
rip vip vinp {rsrc}
vin vin 0 pwl(0 0 {tramp} {vcm-0.2})
rin vin vinn {rsrc}
* the block and its neighbours
xbias ibias vbn vbp vbc vdda 0 ash_bias
xota sn2 sn1 ap an vctrl vcmref vbn vbp vdda 0 ash_ota
xcmfb ap an vcm vctrl vcmref ck1 ck2 vdda 0 ash_cmfb
* comparator input load on each output, 0.7 pF (the redesigned comparator's)
xclp ap 0 cparasitic c=700f
xcln an 0 cparasitic c=700f
* CMFB clocks from pulses through kit inverters (100 ps edges)
vck2 ck2i 0 pulse({vdd} 0 1n 0.1n 0.1n {tph/2-1.1n} {tph})
xck2 ck2 ck2i vdd 0 sg13g2_inv_1
vck1 ck1i 0 pulse({vdd} 0 {tph/2+0.3n} 0.1n 0.1n {tph/2-0.5n} {tph})
xck1 ck1 ck1i vdd 0 sg13g2_inv_1
* the core: out1 = op-amp outp (ap), out2 = outn (an), sn1 = inn, sn2 = inp
xcore vinp vinn refp refn vcm sn1 sn2 ap an
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ vdd 0 ash_core
* switch groups: r_, a_, b_ = 1 where the group is closed in reset, setting 1, setting 2;
* k_ = its break delay (group A 0.5 ns, group B 1 ns)
.param r_rp_ref=0 r_rp_tv=1 r_p_join=0 r_rp_tn=0 r_rp_bo=0 r_rp_bv=1 r_sp_vin=0 r_sp_tv=1 r_sp_tn=0
+ r_sp_bv=1 r_sp_bd=0 r_sp_bx=0 r_ip_tn=0 r_ip_bo=0 r_ip_tv=1 r_ip_bv=1 r_rc_ref=0 r_rc_tv=1
+ r_c_join=0 r_rc_tc=0 r_rc_bv=1 r_rc_bo=0 r_sc_vin=0 r_sc_tv=1 r_sc_tc=0 r_sc_bv=1 r_sc_bd=0
+ r_sc_bx=0 r_sc_bo=0 r_ic_tc=0 r_ic_bo=0 r_ic_tv=1 r_ic_bv=1 r_cn_v=1 r_rst=1
.param a_rp_ref=0 a_rp_tv=1 a_p_join=0 a_rp_tn=0 a_rp_bo=0 a_rp_bv=1 a_sp_vin=1 a_sp_tv=0 a_sp_tn=0
+ a_sp_bv=0 a_sp_bd=1 a_sp_bx=0 a_ip_tn=1 a_ip_bo=1 a_ip_tv=0 a_ip_bv=0 a_rc_ref=0 a_rc_tv=1
+ a_c_join=0 a_rc_tc=0 a_rc_bv=1 a_rc_bo=0 a_sc_vin=1 a_sc_tv=0 a_sc_tc=0 a_sc_bv=1 a_sc_bd=0
+ a_sc_bx=0 a_sc_bo=0 a_ic_tc=0 a_ic_bo=0 a_ic_tv=1 a_ic_bv=1 a_cn_v=1 a_rst=0
.param b_rp_ref=1 b_rp_tv=0 b_p_join=0 b_rp_tn=0 b_rp_bo=0 b_rp_bv=1 b_sp_vin=0 b_sp_tv=1 b_sp_tn=0
+ b_sp_bv=1 b_sp_bd=0 b_sp_bx=0 b_ip_tn=0 b_ip_bo=0 b_ip_tv=0 b_ip_bv=0 b_rc_ref=1 b_rc_tv=0
+ b_c_join=0 b_rc_tc=0 b_rc_bv=1 b_rc_bo=0 b_sc_vin=0 b_sc_tv=1 b_sc_tc=0 b_sc_bv=0 b_sc_bd=0
+ b_sc_bx=1 b_sc_bo=0 b_ic_tc=1 b_ic_bo=1 b_ic_tv=0 b_ic_bv=0 b_cn_v=0 b_rst=0
.param k_rp_ref=1n k_rp_tv=1n k_p_join=1n k_rp_tn=0.5n k_rp_bo=1n k_rp_bv=0.5n k_sp_vin=1n k_sp_tv=1n k_sp_tn=0.5n
+ k_sp_bv=0.5n k_sp_bd=0.5n k_sp_bx=0.5n k_ip_tn=0.5n k_ip_bo=1n k_ip_tv=1n k_ip_bv=0.5n k_rc_ref=1n k_rc_tv=1n
+ k_c_join=1n k_rc_tc=0.5n k_rc_bv=0.5n k_rc_bo=1n k_sc_vin=1n k_sc_tv=1n k_sc_tc=0.5n k_sc_bv=0.5n k_sc_bd=0.5n
+ k_sc_bx=0.5n k_sc_bo=1n k_ic_tc=0.5n k_ic_bo=1n k_ic_tv=1n k_ic_bv=0.5n k_cn_v=0.5n k_rst=0.5n
* each group: a PWL at the inverted level, 100 ps edges, through a kit inverter to s_<g>, and a
* second inverter for s_<g>b
vc_rp_ref i_rp_ref 0 pwl(0 {vdd*(1-r_rp_ref)} {t1+k_rp_ref} {vdd*(1-r_rp_ref)} {t1+k_rp_ref+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rp_ref)} {t2+k_rp_ref} {vdd*(1-a_rp_ref)} {t2+k_rp_ref+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rp_ref)})
xs_rp_ref s_rp_ref i_rp_ref vdd 0 sg13g2_inv_1
xsb_rp_ref s_rp_refb s_rp_ref vdd 0 sg13g2_inv_1
vc_rp_tv i_rp_tv 0 pwl(0 {vdd*(1-r_rp_tv)} {t1+k_rp_tv} {vdd*(1-r_rp_tv)} {t1+k_rp_tv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rp_tv)} {t2+k_rp_tv} {vdd*(1-a_rp_tv)} {t2+k_rp_tv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rp_tv)})
xs_rp_tv s_rp_tv i_rp_tv vdd 0 sg13g2_inv_1
xsb_rp_tv s_rp_tvb s_rp_tv vdd 0 sg13g2_inv_1
vc_p_join i_p_join 0 pwl(0 {vdd*(1-r_p_join)} {t1+k_p_join} {vdd*(1-r_p_join)} {t1+k_p_join+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_p_join)} {t2+k_p_join} {vdd*(1-a_p_join)} {t2+k_p_join+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_p_join)})
xs_p_join s_p_join i_p_join vdd 0 sg13g2_inv_1
xsb_p_join s_p_joinb s_p_join vdd 0 sg13g2_inv_1
vc_rp_tn i_rp_tn 0 pwl(0 {vdd*(1-r_rp_tn)} {t1+k_rp_tn} {vdd*(1-r_rp_tn)} {t1+k_rp_tn+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rp_tn)} {t2+k_rp_tn} {vdd*(1-a_rp_tn)} {t2+k_rp_tn+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rp_tn)})
xs_rp_tn s_rp_tn i_rp_tn vdd 0 sg13g2_inv_1
xsb_rp_tn s_rp_tnb s_rp_tn vdd 0 sg13g2_inv_1
vc_rp_bo i_rp_bo 0 pwl(0 {vdd*(1-r_rp_bo)} {t1+k_rp_bo} {vdd*(1-r_rp_bo)} {t1+k_rp_bo+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rp_bo)} {t2+k_rp_bo} {vdd*(1-a_rp_bo)} {t2+k_rp_bo+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rp_bo)})
xs_rp_bo s_rp_bo i_rp_bo vdd 0 sg13g2_inv_1
xsb_rp_bo s_rp_bob s_rp_bo vdd 0 sg13g2_inv_1
vc_rp_bv i_rp_bv 0 pwl(0 {vdd*(1-r_rp_bv)} {t1+k_rp_bv} {vdd*(1-r_rp_bv)} {t1+k_rp_bv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rp_bv)} {t2+k_rp_bv} {vdd*(1-a_rp_bv)} {t2+k_rp_bv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rp_bv)})
xs_rp_bv s_rp_bv i_rp_bv vdd 0 sg13g2_inv_1
xsb_rp_bv s_rp_bvb s_rp_bv vdd 0 sg13g2_inv_1
vc_sp_vin i_sp_vin 0 pwl(0 {vdd*(1-r_sp_vin)} {t1+k_sp_vin} {vdd*(1-r_sp_vin)} {t1+k_sp_vin+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sp_vin)} {t2+k_sp_vin} {vdd*(1-a_sp_vin)} {t2+k_sp_vin+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sp_vin)})
xs_sp_vin s_sp_vin i_sp_vin vdd 0 sg13g2_inv_1
xsb_sp_vin s_sp_vinb s_sp_vin vdd 0 sg13g2_inv_1
vc_sp_tv i_sp_tv 0 pwl(0 {vdd*(1-r_sp_tv)} {t1+k_sp_tv} {vdd*(1-r_sp_tv)} {t1+k_sp_tv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sp_tv)} {t2+k_sp_tv} {vdd*(1-a_sp_tv)} {t2+k_sp_tv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sp_tv)})
xs_sp_tv s_sp_tv i_sp_tv vdd 0 sg13g2_inv_1
xsb_sp_tv s_sp_tvb s_sp_tv vdd 0 sg13g2_inv_1
vc_sp_tn i_sp_tn 0 pwl(0 {vdd*(1-r_sp_tn)} {t1+k_sp_tn} {vdd*(1-r_sp_tn)} {t1+k_sp_tn+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sp_tn)} {t2+k_sp_tn} {vdd*(1-a_sp_tn)} {t2+k_sp_tn+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sp_tn)})
xs_sp_tn s_sp_tn i_sp_tn vdd 0 sg13g2_inv_1
xsb_sp_tn s_sp_tnb s_sp_tn vdd 0 sg13g2_inv_1
vc_sp_bv i_sp_bv 0 pwl(0 {vdd*(1-r_sp_bv)} {t1+k_sp_bv} {vdd*(1-r_sp_bv)} {t1+k_sp_bv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sp_bv)} {t2+k_sp_bv} {vdd*(1-a_sp_bv)} {t2+k_sp_bv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sp_bv)})
xs_sp_bv s_sp_bv i_sp_bv vdd 0 sg13g2_inv_1
xsb_sp_bv s_sp_bvb s_sp_bv vdd 0 sg13g2_inv_1
vc_sp_bd i_sp_bd 0 pwl(0 {vdd*(1-r_sp_bd)} {t1+k_sp_bd} {vdd*(1-r_sp_bd)} {t1+k_sp_bd+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sp_bd)} {t2+k_sp_bd} {vdd*(1-a_sp_bd)} {t2+k_sp_bd+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sp_bd)})
xs_sp_bd s_sp_bd i_sp_bd vdd 0 sg13g2_inv_1
xsb_sp_bd s_sp_bdb s_sp_bd vdd 0 sg13g2_inv_1
vc_sp_bx i_sp_bx 0 pwl(0 {vdd*(1-r_sp_bx)} {t1+k_sp_bx} {vdd*(1-r_sp_bx)} {t1+k_sp_bx+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sp_bx)} {t2+k_sp_bx} {vdd*(1-a_sp_bx)} {t2+k_sp_bx+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sp_bx)})
xs_sp_bx s_sp_bx i_sp_bx vdd 0 sg13g2_inv_1
xsb_sp_bx s_sp_bxb s_sp_bx vdd 0 sg13g2_inv_1
vc_ip_tn i_ip_tn 0 pwl(0 {vdd*(1-r_ip_tn)} {t1+k_ip_tn} {vdd*(1-r_ip_tn)} {t1+k_ip_tn+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_ip_tn)} {t2+k_ip_tn} {vdd*(1-a_ip_tn)} {t2+k_ip_tn+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_ip_tn)})
xs_ip_tn s_ip_tn i_ip_tn vdd 0 sg13g2_inv_1
xsb_ip_tn s_ip_tnb s_ip_tn vdd 0 sg13g2_inv_1
vc_ip_bo i_ip_bo 0 pwl(0 {vdd*(1-r_ip_bo)} {t1+k_ip_bo} {vdd*(1-r_ip_bo)} {t1+k_ip_bo+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_ip_bo)} {t2+k_ip_bo} {vdd*(1-a_ip_bo)} {t2+k_ip_bo+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_ip_bo)})
xs_ip_bo s_ip_bo i_ip_bo vdd 0 sg13g2_inv_1
xsb_ip_bo s_ip_bob s_ip_bo vdd 0 sg13g2_inv_1
vc_ip_tv i_ip_tv 0 pwl(0 {vdd*(1-r_ip_tv)} {t1+k_ip_tv} {vdd*(1-r_ip_tv)} {t1+k_ip_tv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_ip_tv)} {t2+k_ip_tv} {vdd*(1-a_ip_tv)} {t2+k_ip_tv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_ip_tv)})
xs_ip_tv s_ip_tv i_ip_tv vdd 0 sg13g2_inv_1
xsb_ip_tv s_ip_tvb s_ip_tv vdd 0 sg13g2_inv_1
vc_ip_bv i_ip_bv 0 pwl(0 {vdd*(1-r_ip_bv)} {t1+k_ip_bv} {vdd*(1-r_ip_bv)} {t1+k_ip_bv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_ip_bv)} {t2+k_ip_bv} {vdd*(1-a_ip_bv)} {t2+k_ip_bv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_ip_bv)})
xs_ip_bv s_ip_bv i_ip_bv vdd 0 sg13g2_inv_1
xsb_ip_bv s_ip_bvb s_ip_bv vdd 0 sg13g2_inv_1
vc_rc_ref i_rc_ref 0 pwl(0 {vdd*(1-r_rc_ref)} {t1+k_rc_ref} {vdd*(1-r_rc_ref)} {t1+k_rc_ref+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rc_ref)} {t2+k_rc_ref} {vdd*(1-a_rc_ref)} {t2+k_rc_ref+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rc_ref)})
xs_rc_ref s_rc_ref i_rc_ref vdd 0 sg13g2_inv_1
xsb_rc_ref s_rc_refb s_rc_ref vdd 0 sg13g2_inv_1
vc_rc_tv i_rc_tv 0 pwl(0 {vdd*(1-r_rc_tv)} {t1+k_rc_tv} {vdd*(1-r_rc_tv)} {t1+k_rc_tv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rc_tv)} {t2+k_rc_tv} {vdd*(1-a_rc_tv)} {t2+k_rc_tv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rc_tv)})
xs_rc_tv s_rc_tv i_rc_tv vdd 0 sg13g2_inv_1
xsb_rc_tv s_rc_tvb s_rc_tv vdd 0 sg13g2_inv_1
vc_c_join i_c_join 0 pwl(0 {vdd*(1-r_c_join)} {t1+k_c_join} {vdd*(1-r_c_join)} {t1+k_c_join+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_c_join)} {t2+k_c_join} {vdd*(1-a_c_join)} {t2+k_c_join+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_c_join)})
xs_c_join s_c_join i_c_join vdd 0 sg13g2_inv_1
xsb_c_join s_c_joinb s_c_join vdd 0 sg13g2_inv_1
vc_rc_tc i_rc_tc 0 pwl(0 {vdd*(1-r_rc_tc)} {t1+k_rc_tc} {vdd*(1-r_rc_tc)} {t1+k_rc_tc+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rc_tc)} {t2+k_rc_tc} {vdd*(1-a_rc_tc)} {t2+k_rc_tc+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rc_tc)})
xs_rc_tc s_rc_tc i_rc_tc vdd 0 sg13g2_inv_1
xsb_rc_tc s_rc_tcb s_rc_tc vdd 0 sg13g2_inv_1
vc_rc_bv i_rc_bv 0 pwl(0 {vdd*(1-r_rc_bv)} {t1+k_rc_bv} {vdd*(1-r_rc_bv)} {t1+k_rc_bv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rc_bv)} {t2+k_rc_bv} {vdd*(1-a_rc_bv)} {t2+k_rc_bv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rc_bv)})
xs_rc_bv s_rc_bv i_rc_bv vdd 0 sg13g2_inv_1
xsb_rc_bv s_rc_bvb s_rc_bv vdd 0 sg13g2_inv_1
vc_rc_bo i_rc_bo 0 pwl(0 {vdd*(1-r_rc_bo)} {t1+k_rc_bo} {vdd*(1-r_rc_bo)} {t1+k_rc_bo+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rc_bo)} {t2+k_rc_bo} {vdd*(1-a_rc_bo)} {t2+k_rc_bo+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rc_bo)})
xs_rc_bo s_rc_bo i_rc_bo vdd 0 sg13g2_inv_1
xsb_rc_bo s_rc_bob s_rc_bo vdd 0 sg13g2_inv_1
vc_sc_vin i_sc_vin 0 pwl(0 {vdd*(1-r_sc_vin)} {t1+k_sc_vin} {vdd*(1-r_sc_vin)} {t1+k_sc_vin+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sc_vin)} {t2+k_sc_vin} {vdd*(1-a_sc_vin)} {t2+k_sc_vin+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sc_vin)})
xs_sc_vin s_sc_vin i_sc_vin vdd 0 sg13g2_inv_1
xsb_sc_vin s_sc_vinb s_sc_vin vdd 0 sg13g2_inv_1
vc_sc_tv i_sc_tv 0 pwl(0 {vdd*(1-r_sc_tv)} {t1+k_sc_tv} {vdd*(1-r_sc_tv)} {t1+k_sc_tv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sc_tv)} {t2+k_sc_tv} {vdd*(1-a_sc_tv)} {t2+k_sc_tv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sc_tv)})
xs_sc_tv s_sc_tv i_sc_tv vdd 0 sg13g2_inv_1
xsb_sc_tv s_sc_tvb s_sc_tv vdd 0 sg13g2_inv_1
vc_sc_tc i_sc_tc 0 pwl(0 {vdd*(1-r_sc_tc)} {t1+k_sc_tc} {vdd*(1-r_sc_tc)} {t1+k_sc_tc+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sc_tc)} {t2+k_sc_tc} {vdd*(1-a_sc_tc)} {t2+k_sc_tc+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sc_tc)})
xs_sc_tc s_sc_tc i_sc_tc vdd 0 sg13g2_inv_1
xsb_sc_tc s_sc_tcb s_sc_tc vdd 0 sg13g2_inv_1
vc_sc_bv i_sc_bv 0 pwl(0 {vdd*(1-r_sc_bv)} {t1+k_sc_bv} {vdd*(1-r_sc_bv)} {t1+k_sc_bv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sc_bv)} {t2+k_sc_bv} {vdd*(1-a_sc_bv)} {t2+k_sc_bv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sc_bv)})
xs_sc_bv s_sc_bv i_sc_bv vdd 0 sg13g2_inv_1
xsb_sc_bv s_sc_bvb s_sc_bv vdd 0 sg13g2_inv_1
vc_sc_bd i_sc_bd 0 pwl(0 {vdd*(1-r_sc_bd)} {t1+k_sc_bd} {vdd*(1-r_sc_bd)} {t1+k_sc_bd+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sc_bd)} {t2+k_sc_bd} {vdd*(1-a_sc_bd)} {t2+k_sc_bd+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sc_bd)})
xs_sc_bd s_sc_bd i_sc_bd vdd 0 sg13g2_inv_1
xsb_sc_bd s_sc_bdb s_sc_bd vdd 0 sg13g2_inv_1
vc_sc_bx i_sc_bx 0 pwl(0 {vdd*(1-r_sc_bx)} {t1+k_sc_bx} {vdd*(1-r_sc_bx)} {t1+k_sc_bx+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sc_bx)} {t2+k_sc_bx} {vdd*(1-a_sc_bx)} {t2+k_sc_bx+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sc_bx)})
xs_sc_bx s_sc_bx i_sc_bx vdd 0 sg13g2_inv_1
xsb_sc_bx s_sc_bxb s_sc_bx vdd 0 sg13g2_inv_1
vc_sc_bo i_sc_bo 0 pwl(0 {vdd*(1-r_sc_bo)} {t1+k_sc_bo} {vdd*(1-r_sc_bo)} {t1+k_sc_bo+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_sc_bo)} {t2+k_sc_bo} {vdd*(1-a_sc_bo)} {t2+k_sc_bo+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_sc_bo)})
xs_sc_bo s_sc_bo i_sc_bo vdd 0 sg13g2_inv_1
xsb_sc_bo s_sc_bob s_sc_bo vdd 0 sg13g2_inv_1
vc_ic_tc i_ic_tc 0 pwl(0 {vdd*(1-r_ic_tc)} {t1+k_ic_tc} {vdd*(1-r_ic_tc)} {t1+k_ic_tc+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_ic_tc)} {t2+k_ic_tc} {vdd*(1-a_ic_tc)} {t2+k_ic_tc+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_ic_tc)})
xs_ic_tc s_ic_tc i_ic_tc vdd 0 sg13g2_inv_1
xsb_ic_tc s_ic_tcb s_ic_tc vdd 0 sg13g2_inv_1
vc_ic_bo i_ic_bo 0 pwl(0 {vdd*(1-r_ic_bo)} {t1+k_ic_bo} {vdd*(1-r_ic_bo)} {t1+k_ic_bo+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_ic_bo)} {t2+k_ic_bo} {vdd*(1-a_ic_bo)} {t2+k_ic_bo+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_ic_bo)})
xs_ic_bo s_ic_bo i_ic_bo vdd 0 sg13g2_inv_1
xsb_ic_bo s_ic_bob s_ic_bo vdd 0 sg13g2_inv_1
vc_ic_tv i_ic_tv 0 pwl(0 {vdd*(1-r_ic_tv)} {t1+k_ic_tv} {vdd*(1-r_ic_tv)} {t1+k_ic_tv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_ic_tv)} {t2+k_ic_tv} {vdd*(1-a_ic_tv)} {t2+k_ic_tv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_ic_tv)})
xs_ic_tv s_ic_tv i_ic_tv vdd 0 sg13g2_inv_1
xsb_ic_tv s_ic_tvb s_ic_tv vdd 0 sg13g2_inv_1
vc_ic_bv i_ic_bv 0 pwl(0 {vdd*(1-r_ic_bv)} {t1+k_ic_bv} {vdd*(1-r_ic_bv)} {t1+k_ic_bv+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_ic_bv)} {t2+k_ic_bv} {vdd*(1-a_ic_bv)} {t2+k_ic_bv+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_ic_bv)})
xs_ic_bv s_ic_bv i_ic_bv vdd 0 sg13g2_inv_1
xsb_ic_bv s_ic_bvb s_ic_bv vdd 0 sg13g2_inv_1
vc_cn_v i_cn_v 0 pwl(0 {vdd*(1-r_cn_v)} {t1+k_cn_v} {vdd*(1-r_cn_v)} {t1+k_cn_v+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_cn_v)} {t2+k_cn_v} {vdd*(1-a_cn_v)} {t2+k_cn_v+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_cn_v)})
xs_cn_v s_cn_v i_cn_v vdd 0 sg13g2_inv_1
xsb_cn_v s_cn_vb s_cn_v vdd 0 sg13g2_inv_1
vc_rst i_rst 0 pwl(0 {vdd*(1-r_rst)} {t1+k_rst} {vdd*(1-r_rst)} {t1+k_rst+0.1n} {vdd} {t1+3n} {vdd} {t1+3.1n} {vdd*(1-a_rst)} {t2+k_rst} {vdd*(1-a_rst)} {t2+k_rst+0.1n} {vdd} {t2+3n} {vdd} {t2+3.1n} {vdd*(1-b_rst)})
xs_rst s_rst i_rst vdd 0 sg13g2_inv_1
xsb_rst s_rstb s_rst vdd 0 sg13g2_inv_1
.control
set wr_singlescale
set wr_vecnames
save v(ap) v(an) v(vcm) v(vdda)
save i(vdda) v(sn1) v(sn2) v(vip) v(vin) v(xcore.stc1) v(xcore.sbc1) v(xcore.stc2) v(xcore.sbc2)
* times below are the params' values: t1 = 1428.571 ns, t2 = 1714.286 ns, t3 = 2000.000 ns
tran 0.05n 2000.000n 0 0.1n
* the waveform and the steps for meas/settle.py: make at +3 ns; settled within the phase (to 1 ns
* before its end) against the value 1 ns before the end of the 4-phase hold
wrdata settle.txt v(ap) v(an)
echo "s1 1.431571e-06 1.499000e-06 1.713286e-06" > settle_steps.txt
echo "s2 1.717286e-06 1.784714e-06 1.999000e-06" >> settle_steps.txt
* supply current of the op-amp, its CMFB and bias: mean over the last phase of reset
meas tran iavg avg i(vdda) from=1357.143n to=1428.571n
meas tran vsup find v(vdda) at=1428.571n
if iavg < 0
  let i_ua = -iavg*1e6
  let p_mw = -iavg*vsup*1e3
  echo "i_ota_ua = $&i_ua"
  echo "p_ota_mw = $&p_mw"
end
* output CM error at the ends of the setting-1 and setting-2 holds (settled, ck1 phase)
meas tran cmr find v(ap) at=1713.286n
meas tran cnr find v(an) at=1713.286n
meas tran vcr find v(vcm) at=1713.286n
meas tran cm1 find v(ap) at=1999.000n
meas tran cn1 find v(an) at=1999.000n
meas tran vc1 find v(vcm) at=1999.000n
let e0 = abs((cmr+cnr)/2-vcr)
let e1 = abs((cm1+cn1)/2-vc1)
let cme = e0
if e1 > e0
  let cme = e1
end
let cm_mv = cme*1e3
* large-signal gain at -0.4 V differential output: settled output over settled input, end of the
* setting-1 hold (inp = sn2, inn = sn1)
meas tran si1 find v(sn1) at=1713.286n
meas tran si2 find v(sn2) at=1713.286n
let vind = abs(si2-si1)
let voud = abs(cmr-cnr)
if vind > 1e-9
  let a0 = 20*log10(voud/vind)
  echo "a0_swing_db = $&a0"
end
echo "cm_err_mv = $&cm_mv"
* output CM at the end of reset, before the first setting (R7)
meas tran cmsp find v(ap) at=1427.571n
meas tran cmsn find v(an) at=1427.571n
meas tran cmsv find v(vcm) at=1427.571n
let su_mv = abs((cmsp+cmsn)/2-cmsv)*1e3
echo "startup_cm_mv = $&su_mv"
* C_sc's sample after one phase of setting 1: across its plates where sc_bv breaks (+0.5 ns), against
* the source's 0.4 V; LSB 0.78125 mV
meas tran sct1 find v(xcore.stc1) at=1500.5n
meas tran scb1 find v(xcore.sbc1) at=1500.5n
meas tran sct2 find v(xcore.stc2) at=1500.5n
meas tran scb2 find v(xcore.sbc2) at=1500.5n
meas tran vsrp find v(vip) at=1500.5n
meas tran vsrn find v(vin) at=1500.5n
let scs = (sct1-scb1)-(sct2-scb2)
let sc_lsb = ((vsrp-vsrn)-scs)/0.78125e-3
echo "sc_sample_err_lsb = $&sc_lsb"
.endc
.end
