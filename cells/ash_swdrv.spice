* ash_swdrv: Ashledger's switch drivers: each of ash_core's 35 switch groups is closed when its
* controller bit is set and its break signal is high (MENA for group A, the summing nodes and
* bottom plates at analog ground; MENB for group B, the signal side), so every group opens at the
* phase edge, A before B, and the new setting makes when MEN, MENA and MENB rise together
* (design review R4). Bits that drive two groups (model/settings.py SPLIT): rp_dst -> rp_tn, rp_bo;
* ip_fb -> ip_tn, ip_bo; ip_clr -> ip_tv, ip_bv; ic_fb -> ic_tc, ic_bo; ic_clr -> ic_tv, ic_bv.
* Groups of one break class whose bits agree in every setting of ash_ctrl share a driver, strapped
* to both groups' gate lines: rp_ref and rc_ref; rp_tn and sp_tn; rc_tc and sc_tc.
* Their other bits are left unused (tests/test_swdrv.py fails if the settings ever part them).
*
* Decided groups (phi1 and phi3 wait on the comparator), dsel0 = d1, dsel1 = d2, dsel2 = d2inv:
*   sp_bd = MENA & (sw9  | d1 & cv & !cmp)          sp_bx = MENA & (sw10 | d1 & cv & cmp)
*   sc_tv = MENB & (sw20 | d2 & cv & (cmp ^ d2inv))  rc_tv = MENB & (sw14 | d2 & cv & !(cmp ^ d2inv))
* cv is CMPV held for the rest of the phase, so a decided group stays closed if the comparator's valid
* falls when its strobe ends: cv = (cmpv_d | cv) & m, cleared by m = menb | !menb_d, low for one
* delay cell (about 0.36 ns) after MENB falls: after the decided groups' own break (so they open with
* their class) and before MEN rises (so an early decision is ready at the make and the decided
* groups make as fast as the others); CMPV must be low again by then (1.5 ns after CLK rises).
* cmpv_d is CMPV after a delay cell (about 0.13 ns), so CMP has settled when cv rises and the other
* group of the pair never closes for a moment. The comparator's track and autozero open at the edge:
* aze = az & men, trke = trk & men.
*
* Drive: s carries the NMOS gates of the group's two TGs (2 x w_<g>), sb the PMOS gates (2 x 2 w_<g>).
* sizing/size_drivers.py measures the TG gate load (ss_cold: 1.06 fF/um on en, 1.89 fF/um on enb,
* per um of NMOS width, plus 15 fF of route a net) and sweeps both driver forms on each load:
* a chain, NAND x1 -> s -> sb (two inverters, s's inverter the pre-driver of sb's), where one meets
* a 10-90 % edge <= 0.5 ns with sb within 130 ps of s at ss_cold; else the balanced form,
* s one inverter after the NAND and sb a pre-driver and an inverter (the large TGs).
* Kit standard cells only (ports output first): 374 MOS with the cells expanded.
* Supply ports first: ngspice 45 took a node of this 114-port instance, past about the
* hundredth, for a parameter where it was named like one (vdd), and made it a net '{vdd}' of its
* own, cut off from the supply, once any .param followed the instances (design notes, 'The whole converter').
.subckt ash_swdrv vdd vss sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 dsel0 dsel1 dsel2 cmp cmpv mena menb men az trk
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ aze trke
* comparator controls, opened at the edge; x2 and x4, so they open before the first chain's s
xaze azex az men vdd vss sg13g2_nand2_2
xbaze aze azex vdd vss sg13g2_inv_4
xtrke trkex trk men vdd vss sg13g2_nand2_2
xbtrke trke trkex vdd vss sg13g2_inv_4
* the decision, held until the next edge
xcvd cvd cmpv vdd vss sg13g2_dlygate4sd1_1
xmbd menbd menb vdd vss sg13g2_dlygate4sd3_1
xclr cvm menb menbd vdd vss sg13g2_nand2b_1
xcvh cvn cvd cv cvm vdd vss sg13g2_o21ai_1
xcvi cv cvn vdd vss sg13g2_inv_1
xcmpb cmpb cmp vdd vss sg13g2_inv_1
xd1 dec1 dsel0 cv vdd vss sg13g2_and2_1
xd2 dec2 dsel1 cv vdd vss sg13g2_and2_1
* x2n after x2: the held decision comes a delay cell after CMP
xsel2 x2 cmp dsel2 vdd vss sg13g2_xor2_1
xsel2n x2n x2 vdd vss sg13g2_inv_1
* drivers, in ash_core's port order; each gate net with its estimated route
* rp_ref and rc_ref (shared): class B, bit rp_ref (sw0), Wn 149+11.5 um; s 414 fF, sb 661 fF; bal, 10-90 % 0.46 ns, skew 60 ps at ss_cold
xn_rp_ref n_rp_ref sw0 menb vdd vss sg13g2_nand2_2
xs_rp_ref s_rp_ref n_rp_ref vdd vss sg13g2_inv_8
xp_rp_ref p_rp_ref n_rp_ref vdd vss sg13g2_inv_8
xsb_rp_ref s_rp_refb p_rp_ref vdd vss sg13g2_inv_16
rj_rc_ref s_rp_ref s_rc_ref 20
rj_rc_refb s_rp_refb s_rc_refb 20
xw_rp_ref s_rp_ref vss cparasitic c=15f
xw_rp_refb s_rp_refb vss cparasitic c=15f
xw_rc_ref s_rc_ref vss cparasitic c=15f
xw_rc_refb s_rc_refb vss cparasitic c=15f
* rp_tv: class B, bit rp_tv (sw1), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_rp_tv n_rp_tv sw1 menb vdd vss sg13g2_nand2_1
xs_rp_tv s_rp_tv n_rp_tv vdd vss sg13g2_inv_16
xsb_rp_tv s_rp_tvb s_rp_tv vdd vss sg13g2_inv_16
xw_rp_tv s_rp_tv vss cparasitic c=15f
xw_rp_tvb s_rp_tvb vss cparasitic c=15f
* p_join: class B, bit p_join (sw2), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_p_join n_p_join sw2 menb vdd vss sg13g2_nand2_1
xs_p_join s_p_join n_p_join vdd vss sg13g2_inv_16
xsb_p_join s_p_joinb s_p_join vdd vss sg13g2_inv_16
xw_p_join s_p_join vss cparasitic c=15f
xw_p_joinb s_p_joinb vss cparasitic c=15f
* rp_tn and sp_tn (shared): class A, bit rp_dst (sw3), Wn 32+32 um; s 166 fF, sb 272 fF; bal, 10-90 % 0.24 ns, skew 13 ps at ss_cold
xn_rp_tn n_rp_tn sw3 mena vdd vss sg13g2_nand2_2
xs_rp_tn s_rp_tn n_rp_tn vdd vss sg13g2_inv_8
xp_rp_tn p_rp_tn n_rp_tn vdd vss sg13g2_inv_8
xsb_rp_tn s_rp_tnb p_rp_tn vdd vss sg13g2_inv_16
rj_sp_tn s_rp_tn s_sp_tn 20
rj_sp_tnb s_rp_tnb s_sp_tnb 20
xw_rp_tn s_rp_tn vss cparasitic c=15f
xw_rp_tnb s_rp_tnb vss cparasitic c=15f
xw_sp_tn s_sp_tn vss cparasitic c=15f
xw_sp_tnb s_sp_tnb vss cparasitic c=15f
* rp_bo: class B, bit rp_dst (sw3), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_rp_bo n_rp_bo sw3 menb vdd vss sg13g2_nand2_1
xs_rp_bo s_rp_bo n_rp_bo vdd vss sg13g2_inv_16
xsb_rp_bo s_rp_bob s_rp_bo vdd vss sg13g2_inv_16
xw_rp_bo s_rp_bo vss cparasitic c=15f
xw_rp_bob s_rp_bob vss cparasitic c=15f
* rp_bv: class A, bit rp_bv (sw4), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_rp_bv n_rp_bv sw4 mena vdd vss sg13g2_nand2_1
xs_rp_bv s_rp_bv n_rp_bv vdd vss sg13g2_inv_16
xsb_rp_bv s_rp_bvb s_rp_bv vdd vss sg13g2_inv_16
xw_rp_bv s_rp_bv vss cparasitic c=15f
xw_rp_bvb s_rp_bvb vss cparasitic c=15f
* sp_vin: class B, bit sp_vin (sw5), Wn 149 um; s 331 fF, sb 578 fF; bal, 10-90 % 0.38 ns, skew 35 ps at ss_cold
xn_sp_vin n_sp_vin sw5 menb vdd vss sg13g2_nand2_2
xs_sp_vin s_sp_vin n_sp_vin vdd vss sg13g2_inv_8
xp_sp_vin p_sp_vin n_sp_vin vdd vss sg13g2_inv_8
xsb_sp_vin s_sp_vinb p_sp_vin vdd vss sg13g2_inv_16
xw_sp_vin s_sp_vin vss cparasitic c=15f
xw_sp_vinb s_sp_vinb vss cparasitic c=15f
* sp_tv: class B, bit sp_tv (sw6), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_sp_tv n_sp_tv sw6 menb vdd vss sg13g2_nand2_1
xs_sp_tv s_sp_tv n_sp_tv vdd vss sg13g2_inv_16
xsb_sp_tv s_sp_tvb s_sp_tv vdd vss sg13g2_inv_16
xw_sp_tv s_sp_tv vss cparasitic c=15f
xw_sp_tvb s_sp_tvb vss cparasitic c=15f
* sp_bv: class A, bit sp_bv (sw8), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_sp_bv n_sp_bv sw8 mena vdd vss sg13g2_nand2_1
xs_sp_bv s_sp_bv n_sp_bv vdd vss sg13g2_inv_16
xsb_sp_bv s_sp_bvb s_sp_bv vdd vss sg13g2_inv_16
xw_sp_bv s_sp_bv vss cparasitic c=15f
xw_sp_bvb s_sp_bvb vss cparasitic c=15f
* sp_bd: class A, bit sp_bd (sw9), Wn 32 um; s 83 fF, sb 136 fF; chain, 10-90 % 0.20 ns, skew 103 ps at ss_cold
xy_sp_bd y_sp_bd dec1 cmpb sw9 vdd vss sg13g2_a21oi_1
xn_sp_bd n_sp_bd y_sp_bd mena vdd vss sg13g2_nand2b_1
xs_sp_bd s_sp_bd n_sp_bd vdd vss sg13g2_inv_8
xsb_sp_bd s_sp_bdb s_sp_bd vdd vss sg13g2_inv_16
xw_sp_bd s_sp_bd vss cparasitic c=15f
xw_sp_bdb s_sp_bdb vss cparasitic c=15f
* sp_bx: class A, bit sp_bx (sw10), Wn 32 um; s 83 fF, sb 136 fF; chain, 10-90 % 0.20 ns, skew 103 ps at ss_cold
xy_sp_bx y_sp_bx dec1 cmp sw10 vdd vss sg13g2_a21oi_1
xn_sp_bx n_sp_bx y_sp_bx mena vdd vss sg13g2_nand2b_1
xs_sp_bx s_sp_bx n_sp_bx vdd vss sg13g2_inv_8
xsb_sp_bx s_sp_bxb s_sp_bx vdd vss sg13g2_inv_16
xw_sp_bx s_sp_bx vss cparasitic c=15f
xw_sp_bxb s_sp_bxb vss cparasitic c=15f
* ip_tn: class A, bit ip_fb (sw11), Wn 32 um; s 83 fF, sb 136 fF; chain, 10-90 % 0.20 ns, skew 103 ps at ss_cold
xn_ip_tn n_ip_tn sw11 mena vdd vss sg13g2_nand2_1
xs_ip_tn s_ip_tn n_ip_tn vdd vss sg13g2_inv_8
xsb_ip_tn s_ip_tnb s_ip_tn vdd vss sg13g2_inv_16
xw_ip_tn s_ip_tn vss cparasitic c=15f
xw_ip_tnb s_ip_tnb vss cparasitic c=15f
* ip_bo: class B, bit ip_fb (sw11), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_ip_bo n_ip_bo sw11 menb vdd vss sg13g2_nand2_1
xs_ip_bo s_ip_bo n_ip_bo vdd vss sg13g2_inv_16
xsb_ip_bo s_ip_bob s_ip_bo vdd vss sg13g2_inv_16
xw_ip_bo s_ip_bo vss cparasitic c=15f
xw_ip_bob s_ip_bob vss cparasitic c=15f
* ip_tv: class B, bit ip_clr (sw12), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_ip_tv n_ip_tv sw12 menb vdd vss sg13g2_nand2_1
xs_ip_tv s_ip_tv n_ip_tv vdd vss sg13g2_inv_16
xsb_ip_tv s_ip_tvb s_ip_tv vdd vss sg13g2_inv_16
xw_ip_tv s_ip_tv vss cparasitic c=15f
xw_ip_tvb s_ip_tvb vss cparasitic c=15f
* ip_bv: class A, bit ip_clr (sw12), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_ip_bv n_ip_bv sw12 mena vdd vss sg13g2_nand2_1
xs_ip_bv s_ip_bv n_ip_bv vdd vss sg13g2_inv_16
xsb_ip_bv s_ip_bvb s_ip_bv vdd vss sg13g2_inv_16
xw_ip_bv s_ip_bv vss cparasitic c=15f
xw_ip_bvb s_ip_bvb vss cparasitic c=15f
* rc_tv: class B, bit rc_tv (sw14), Wn 96 um; s 219 fF, sb 378 fF; bal, 10-90 % 0.29 ns, skew 16 ps at ss_cold
xy_rc_tv y_rc_tv dec2 x2n sw14 vdd vss sg13g2_a21oi_1
xn_rc_tv n_rc_tv y_rc_tv menb vdd vss sg13g2_nand2b_2
xs_rc_tv s_rc_tv n_rc_tv vdd vss sg13g2_inv_8
xp_rc_tv p_rc_tv n_rc_tv vdd vss sg13g2_inv_8
xsb_rc_tv s_rc_tvb p_rc_tv vdd vss sg13g2_inv_16
xw_rc_tv s_rc_tv vss cparasitic c=15f
xw_rc_tvb s_rc_tvb vss cparasitic c=15f
* c_join: class B, bit c_join (sw15), Wn 48 um; s 298 fF, sb 298 fF; bal, 10-90 % 0.26 ns, skew 20 ps at ss_cold
xn_c_join n_c_join sw15 menb vdd vss sg13g2_nand2_2
xs_c_join s_c_join n_c_join vdd vss sg13g2_inv_16
xp_c_join p_c_join n_c_join vdd vss sg13g2_inv_8
xsb_c_join s_c_joinb p_c_join vdd vss sg13g2_inv_16
xw_c_join s_c_join vss cparasitic c=15f
xw_c_joinb s_c_joinb vss cparasitic c=15f
* rc_tc and sc_tc (shared): class A, bit rc_tc (sw16), Wn 32+32 um; s 166 fF, sb 272 fF; bal, 10-90 % 0.24 ns, skew 13 ps at ss_cold
xn_rc_tc n_rc_tc sw16 mena vdd vss sg13g2_nand2_2
xs_rc_tc s_rc_tc n_rc_tc vdd vss sg13g2_inv_8
xp_rc_tc p_rc_tc n_rc_tc vdd vss sg13g2_inv_8
xsb_rc_tc s_rc_tcb p_rc_tc vdd vss sg13g2_inv_16
rj_sc_tc s_rc_tc s_sc_tc 20
rj_sc_tcb s_rc_tcb s_sc_tcb 20
xw_rc_tc s_rc_tc vss cparasitic c=15f
xw_rc_tcb s_rc_tcb vss cparasitic c=15f
xw_sc_tc s_sc_tc vss cparasitic c=15f
xw_sc_tcb s_sc_tcb vss cparasitic c=15f
* rc_bv: class A, bit rc_bv (sw17), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_rc_bv n_rc_bv sw17 mena vdd vss sg13g2_nand2_1
xs_rc_bv s_rc_bv n_rc_bv vdd vss sg13g2_inv_16
xsb_rc_bv s_rc_bvb s_rc_bv vdd vss sg13g2_inv_16
xw_rc_bv s_rc_bv vss cparasitic c=15f
xw_rc_bvb s_rc_bvb vss cparasitic c=15f
* rc_bo: class B, bit rc_bo (sw18), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_rc_bo n_rc_bo sw18 menb vdd vss sg13g2_nand2_1
xs_rc_bo s_rc_bo n_rc_bo vdd vss sg13g2_inv_16
xsb_rc_bo s_rc_bob s_rc_bo vdd vss sg13g2_inv_16
xw_rc_bo s_rc_bo vss cparasitic c=15f
xw_rc_bob s_rc_bob vss cparasitic c=15f
* sc_vin: class B, bit sp_vin (sw5), Wn 160 um; s 354 fF, sb 620 fF; bal, 10-90 % 0.40 ns, skew 38 ps at ss_cold
xn_sc_vin n_sc_vin sw5 menb vdd vss sg13g2_nand2_2
xs_sc_vin s_sc_vin n_sc_vin vdd vss sg13g2_inv_8
xp_sc_vin p_sc_vin n_sc_vin vdd vss sg13g2_inv_8
xsb_sc_vin s_sc_vinb p_sc_vin vdd vss sg13g2_inv_16
xw_sc_vin s_sc_vin vss cparasitic c=15f
xw_sc_vinb s_sc_vinb vss cparasitic c=15f
* sc_tv: class B, bit sc_tv (sw20), Wn 96 um; s 219 fF, sb 378 fF; bal, 10-90 % 0.29 ns, skew 16 ps at ss_cold
xy_sc_tv y_sc_tv dec2 x2 sw20 vdd vss sg13g2_a21oi_1
xn_sc_tv n_sc_tv y_sc_tv menb vdd vss sg13g2_nand2b_2
xs_sc_tv s_sc_tv n_sc_tv vdd vss sg13g2_inv_8
xp_sc_tv p_sc_tv n_sc_tv vdd vss sg13g2_inv_8
xsb_sc_tv s_sc_tvb p_sc_tv vdd vss sg13g2_inv_16
xw_sc_tv s_sc_tv vss cparasitic c=15f
xw_sc_tvb s_sc_tvb vss cparasitic c=15f
* sc_bv: class A, bit sc_bv (sw22), Wn 160 um; s 354 fF, sb 620 fF; bal, 10-90 % 0.40 ns, skew 38 ps at ss_cold
xn_sc_bv n_sc_bv sw22 mena vdd vss sg13g2_nand2_2
xs_sc_bv s_sc_bv n_sc_bv vdd vss sg13g2_inv_8
xp_sc_bv p_sc_bv n_sc_bv vdd vss sg13g2_inv_8
xsb_sc_bv s_sc_bvb p_sc_bv vdd vss sg13g2_inv_16
xw_sc_bv s_sc_bv vss cparasitic c=15f
xw_sc_bvb s_sc_bvb vss cparasitic c=15f
* sc_bd: class A, bit sc_bd (sw23), Wn 32 um; s 83 fF, sb 136 fF; chain, 10-90 % 0.20 ns, skew 103 ps at ss_cold
xn_sc_bd n_sc_bd sw23 mena vdd vss sg13g2_nand2_1
xs_sc_bd s_sc_bd n_sc_bd vdd vss sg13g2_inv_8
xsb_sc_bd s_sc_bdb s_sc_bd vdd vss sg13g2_inv_16
xw_sc_bd s_sc_bd vss cparasitic c=15f
xw_sc_bdb s_sc_bdb vss cparasitic c=15f
* sc_bx: class A, bit sc_bx (sw24), Wn 32 um; s 83 fF, sb 136 fF; chain, 10-90 % 0.20 ns, skew 103 ps at ss_cold
xn_sc_bx n_sc_bx sw24 mena vdd vss sg13g2_nand2_1
xs_sc_bx s_sc_bx n_sc_bx vdd vss sg13g2_inv_8
xsb_sc_bx s_sc_bxb s_sc_bx vdd vss sg13g2_inv_16
xw_sc_bx s_sc_bx vss cparasitic c=15f
xw_sc_bxb s_sc_bxb vss cparasitic c=15f
* sc_bo: class B, bit sc_bo (sw25), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_sc_bo n_sc_bo sw25 menb vdd vss sg13g2_nand2_1
xs_sc_bo s_sc_bo n_sc_bo vdd vss sg13g2_inv_16
xsb_sc_bo s_sc_bob s_sc_bo vdd vss sg13g2_inv_16
xw_sc_bo s_sc_bo vss cparasitic c=15f
xw_sc_bob s_sc_bob vss cparasitic c=15f
* ic_tc: class A, bit ic_fb (sw26), Wn 32 um; s 83 fF, sb 136 fF; chain, 10-90 % 0.20 ns, skew 103 ps at ss_cold
xn_ic_tc n_ic_tc sw26 mena vdd vss sg13g2_nand2_1
xs_ic_tc s_ic_tc n_ic_tc vdd vss sg13g2_inv_8
xsb_ic_tc s_ic_tcb s_ic_tc vdd vss sg13g2_inv_16
xw_ic_tc s_ic_tc vss cparasitic c=15f
xw_ic_tcb s_ic_tcb vss cparasitic c=15f
* ic_bo: class B, bit ic_fb (sw26), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_ic_bo n_ic_bo sw26 menb vdd vss sg13g2_nand2_1
xs_ic_bo s_ic_bo n_ic_bo vdd vss sg13g2_inv_16
xsb_ic_bo s_ic_bob s_ic_bo vdd vss sg13g2_inv_16
xw_ic_bo s_ic_bo vss cparasitic c=15f
xw_ic_bob s_ic_bob vss cparasitic c=15f
* ic_tv: class B, bit ic_clr (sw27), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_ic_tv n_ic_tv sw27 menb vdd vss sg13g2_nand2_1
xs_ic_tv s_ic_tv n_ic_tv vdd vss sg13g2_inv_16
xsb_ic_tv s_ic_tvb s_ic_tv vdd vss sg13g2_inv_16
xw_ic_tv s_ic_tv vss cparasitic c=15f
xw_ic_tvb s_ic_tvb vss cparasitic c=15f
* ic_bv: class A, bit ic_clr (sw27), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_ic_bv n_ic_bv sw27 mena vdd vss sg13g2_nand2_1
xs_ic_bv s_ic_bv n_ic_bv vdd vss sg13g2_inv_16
xsb_ic_bv s_ic_bvb s_ic_bv vdd vss sg13g2_inv_16
xw_ic_bv s_ic_bv vss cparasitic c=15f
xw_ic_bvb s_ic_bvb vss cparasitic c=15f
* cn_v: class A, bit cn_v (sw28), Wn 32 um; s 83 fF, sb 136 fF; chain, 10-90 % 0.20 ns, skew 103 ps at ss_cold
xn_cn_v n_cn_v sw28 mena vdd vss sg13g2_nand2_1
xs_cn_v s_cn_v n_cn_v vdd vss sg13g2_inv_8
xsb_cn_v s_cn_vb s_cn_v vdd vss sg13g2_inv_16
xw_cn_v s_cn_v vss cparasitic c=15f
xw_cn_vb s_cn_vb vss cparasitic c=15f
* rst: class A, bit rst (sw29), Wn 48 um; s 117 fF, sb 196 fF; chain, 10-90 % 0.22 ns, skew 123 ps at ss_cold
xn_rst n_rst sw29 mena vdd vss sg13g2_nand2_1
xs_rst s_rst n_rst vdd vss sg13g2_inv_16
xsb_rst s_rstb s_rst vdd vss sg13g2_inv_16
xw_rst s_rst vss cparasitic c=15f
xw_rstb s_rstb vss cparasitic c=15f
.ends ash_swdrv
