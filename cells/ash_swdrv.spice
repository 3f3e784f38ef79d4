* ash_swdrv: switch drivers of ash_core's groups; written by sizing/size_drivers.py --write
* group closed: its bit & MENA (class A) or MENB (class B)
* decided pairs, choice = cmp ? dsel3 : dsel2:
*   sp_bd = MENA & (sw9 | dsel0 & valid & !choice), sp_bx = MENA & (sw10 | dsel0 & valid & choice)
*   sc_tv = MENB & (sw20 | dsel1 & valid & choice), rc_tv = MENB & (sw14 | dsel1 & valid & !choice)
* shared drivers: rp_ref and rc_ref; rp_tn and sp_tn; rc_tc and sc_tc
* kit cells only: 374 MOS expanded
* supply ports first (design notes, 'The whole converter')
.subckt ash_swdrv vdd vss sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 dsel0 dsel1 dsel2 dsel3 cmp cmpv mena menb men az trk
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ aze trke
* comparator controls: x2, x4, open before the first chain's s
xaze_n aze_n az men vdd vss sg13g2_nand2_2
xaze aze aze_n vdd vss sg13g2_inv_4
xtrke_n trke_n trk men vdd vss sg13g2_nand2_2
xtrke trke trke_n vdd vss sg13g2_inv_4
* CMP settled before valid rises (0.09, 0.13, 0.18 ns ff_cold/tt/ss_cold)
xcmpv_late cmpv_late cmpv vdd vss sg13g2_dlygate4sd1_1
* hold cleared one delay cell after MENB falls (0.28, 0.36, 0.44 ns ff_cold/tt/ss_cold)
* (after the pairs' own break, before MEN rises)
xmenb_late menb_late menb vdd vss sg13g2_dlygate4sd3_1
xhold hold menb menb_late vdd vss sg13g2_nand2b_1
* valid = (cmpv_late | valid) & hold
xvalid_n valid_n cmpv_late valid hold vdd vss sg13g2_o21ai_1
xvalid valid valid_n vdd vss sg13g2_inv_1
xphi1_valid phi1_valid dsel0 valid vdd vss sg13g2_and2_1
xphi3_valid phi3_valid dsel1 valid vdd vss sg13g2_and2_1
* choice = cmp ? dsel3 : dsel2
xchoice choice dsel2 dsel3 cmp vdd vss sg13g2_mux2_1
xchoice_n choice_n choice vdd vss sg13g2_inv_1
* drivers, in ash_core's port order
* TG gates at ss_cold: 1.06 fF/um on s, 1.89 on sb, + 15 fF route
* chain where 10-90 % <= 0.5 ns, skew <= 130 ps at ss_cold; else balanced
* rp_ref and rc_ref: B, sw0, Wn 149+11.5 um, 414/661 fF; bal, 0.46 ns, 60 ps
xn_rp_ref nand_rp_ref sw0 menb vdd vss sg13g2_nand2_2
xs_rp_ref s_rp_ref nand_rp_ref vdd vss sg13g2_inv_8
xp_rp_ref pre_rp_ref nand_rp_ref vdd vss sg13g2_inv_8
xsb_rp_ref s_rp_refb pre_rp_ref vdd vss sg13g2_inv_16
rj_rc_ref s_rp_ref s_rc_ref 20
rj_rc_refb s_rp_refb s_rc_refb 20
xw_rp_ref s_rp_ref vss cparasitic c=15f
xw_rp_refb s_rp_refb vss cparasitic c=15f
xw_rc_ref s_rc_ref vss cparasitic c=15f
xw_rc_refb s_rc_refb vss cparasitic c=15f
* rp_tv: B, sw1, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_rp_tv nand_rp_tv sw1 menb vdd vss sg13g2_nand2_1
xs_rp_tv s_rp_tv nand_rp_tv vdd vss sg13g2_inv_16
xsb_rp_tv s_rp_tvb s_rp_tv vdd vss sg13g2_inv_16
xw_rp_tv s_rp_tv vss cparasitic c=15f
xw_rp_tvb s_rp_tvb vss cparasitic c=15f
* p_join: B, sw2, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_p_join nand_p_join sw2 menb vdd vss sg13g2_nand2_1
xs_p_join s_p_join nand_p_join vdd vss sg13g2_inv_16
xsb_p_join s_p_joinb s_p_join vdd vss sg13g2_inv_16
xw_p_join s_p_join vss cparasitic c=15f
xw_p_joinb s_p_joinb vss cparasitic c=15f
* rp_tn and sp_tn: A, sw3, Wn 32+32 um, 166/272 fF; bal, 0.24 ns, 13 ps
xn_rp_tn nand_rp_tn sw3 mena vdd vss sg13g2_nand2_2
xs_rp_tn s_rp_tn nand_rp_tn vdd vss sg13g2_inv_8
xp_rp_tn pre_rp_tn nand_rp_tn vdd vss sg13g2_inv_8
xsb_rp_tn s_rp_tnb pre_rp_tn vdd vss sg13g2_inv_16
rj_sp_tn s_rp_tn s_sp_tn 20
rj_sp_tnb s_rp_tnb s_sp_tnb 20
xw_rp_tn s_rp_tn vss cparasitic c=15f
xw_rp_tnb s_rp_tnb vss cparasitic c=15f
xw_sp_tn s_sp_tn vss cparasitic c=15f
xw_sp_tnb s_sp_tnb vss cparasitic c=15f
* rp_bo: B, sw3, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_rp_bo nand_rp_bo sw3 menb vdd vss sg13g2_nand2_1
xs_rp_bo s_rp_bo nand_rp_bo vdd vss sg13g2_inv_16
xsb_rp_bo s_rp_bob s_rp_bo vdd vss sg13g2_inv_16
xw_rp_bo s_rp_bo vss cparasitic c=15f
xw_rp_bob s_rp_bob vss cparasitic c=15f
* rp_bv: A, sw4, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_rp_bv nand_rp_bv sw4 mena vdd vss sg13g2_nand2_1
xs_rp_bv s_rp_bv nand_rp_bv vdd vss sg13g2_inv_16
xsb_rp_bv s_rp_bvb s_rp_bv vdd vss sg13g2_inv_16
xw_rp_bv s_rp_bv vss cparasitic c=15f
xw_rp_bvb s_rp_bvb vss cparasitic c=15f
* sp_vin: B, sw5, Wn 149 um, 331/578 fF; bal, 0.38 ns, 35 ps
xn_sp_vin nand_sp_vin sw5 menb vdd vss sg13g2_nand2_2
xs_sp_vin s_sp_vin nand_sp_vin vdd vss sg13g2_inv_8
xp_sp_vin pre_sp_vin nand_sp_vin vdd vss sg13g2_inv_8
xsb_sp_vin s_sp_vinb pre_sp_vin vdd vss sg13g2_inv_16
xw_sp_vin s_sp_vin vss cparasitic c=15f
xw_sp_vinb s_sp_vinb vss cparasitic c=15f
* sp_tv: B, sw6, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_sp_tv nand_sp_tv sw6 menb vdd vss sg13g2_nand2_1
xs_sp_tv s_sp_tv nand_sp_tv vdd vss sg13g2_inv_16
xsb_sp_tv s_sp_tvb s_sp_tv vdd vss sg13g2_inv_16
xw_sp_tv s_sp_tv vss cparasitic c=15f
xw_sp_tvb s_sp_tvb vss cparasitic c=15f
* sp_bv: A, sw8, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_sp_bv nand_sp_bv sw8 mena vdd vss sg13g2_nand2_1
xs_sp_bv s_sp_bv nand_sp_bv vdd vss sg13g2_inv_16
xsb_sp_bv s_sp_bvb s_sp_bv vdd vss sg13g2_inv_16
xw_sp_bv s_sp_bv vss cparasitic c=15f
xw_sp_bvb s_sp_bvb vss cparasitic c=15f
* sp_bd: A, sw9, Wn 32 um, 83/136 fF; chain, 0.20 ns, 103 ps
xo_sp_bd close_sp_bd_n phi1_valid choice_n sw9 vdd vss sg13g2_a21oi_1
xn_sp_bd nand_sp_bd close_sp_bd_n mena vdd vss sg13g2_nand2b_1
xs_sp_bd s_sp_bd nand_sp_bd vdd vss sg13g2_inv_8
xsb_sp_bd s_sp_bdb s_sp_bd vdd vss sg13g2_inv_16
xw_sp_bd s_sp_bd vss cparasitic c=15f
xw_sp_bdb s_sp_bdb vss cparasitic c=15f
* sp_bx: A, sw10, Wn 32 um, 83/136 fF; chain, 0.20 ns, 103 ps
xo_sp_bx close_sp_bx_n phi1_valid choice sw10 vdd vss sg13g2_a21oi_1
xn_sp_bx nand_sp_bx close_sp_bx_n mena vdd vss sg13g2_nand2b_1
xs_sp_bx s_sp_bx nand_sp_bx vdd vss sg13g2_inv_8
xsb_sp_bx s_sp_bxb s_sp_bx vdd vss sg13g2_inv_16
xw_sp_bx s_sp_bx vss cparasitic c=15f
xw_sp_bxb s_sp_bxb vss cparasitic c=15f
* ip_tn: A, sw11, Wn 32 um, 83/136 fF; chain, 0.20 ns, 103 ps
xn_ip_tn nand_ip_tn sw11 mena vdd vss sg13g2_nand2_1
xs_ip_tn s_ip_tn nand_ip_tn vdd vss sg13g2_inv_8
xsb_ip_tn s_ip_tnb s_ip_tn vdd vss sg13g2_inv_16
xw_ip_tn s_ip_tn vss cparasitic c=15f
xw_ip_tnb s_ip_tnb vss cparasitic c=15f
* ip_bo: B, sw11, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_ip_bo nand_ip_bo sw11 menb vdd vss sg13g2_nand2_1
xs_ip_bo s_ip_bo nand_ip_bo vdd vss sg13g2_inv_16
xsb_ip_bo s_ip_bob s_ip_bo vdd vss sg13g2_inv_16
xw_ip_bo s_ip_bo vss cparasitic c=15f
xw_ip_bob s_ip_bob vss cparasitic c=15f
* ip_tv: B, sw12, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_ip_tv nand_ip_tv sw12 menb vdd vss sg13g2_nand2_1
xs_ip_tv s_ip_tv nand_ip_tv vdd vss sg13g2_inv_16
xsb_ip_tv s_ip_tvb s_ip_tv vdd vss sg13g2_inv_16
xw_ip_tv s_ip_tv vss cparasitic c=15f
xw_ip_tvb s_ip_tvb vss cparasitic c=15f
* ip_bv: A, sw12, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_ip_bv nand_ip_bv sw12 mena vdd vss sg13g2_nand2_1
xs_ip_bv s_ip_bv nand_ip_bv vdd vss sg13g2_inv_16
xsb_ip_bv s_ip_bvb s_ip_bv vdd vss sg13g2_inv_16
xw_ip_bv s_ip_bv vss cparasitic c=15f
xw_ip_bvb s_ip_bvb vss cparasitic c=15f
* rc_tv: B, sw14, Wn 96 um, 219/378 fF; bal, 0.29 ns, 16 ps
xo_rc_tv close_rc_tv_n phi3_valid choice_n sw14 vdd vss sg13g2_a21oi_1
xn_rc_tv nand_rc_tv close_rc_tv_n menb vdd vss sg13g2_nand2b_2
xs_rc_tv s_rc_tv nand_rc_tv vdd vss sg13g2_inv_8
xp_rc_tv pre_rc_tv nand_rc_tv vdd vss sg13g2_inv_8
xsb_rc_tv s_rc_tvb pre_rc_tv vdd vss sg13g2_inv_16
xw_rc_tv s_rc_tv vss cparasitic c=15f
xw_rc_tvb s_rc_tvb vss cparasitic c=15f
* c_join: B, sw15, Wn 48 um, 298/298 fF; bal, 0.26 ns, 20 ps
xn_c_join nand_c_join sw15 menb vdd vss sg13g2_nand2_2
xs_c_join s_c_join nand_c_join vdd vss sg13g2_inv_16
xp_c_join pre_c_join nand_c_join vdd vss sg13g2_inv_8
xsb_c_join s_c_joinb pre_c_join vdd vss sg13g2_inv_16
xw_c_join s_c_join vss cparasitic c=15f
xw_c_joinb s_c_joinb vss cparasitic c=15f
* rc_tc and sc_tc: A, sw16, Wn 32+32 um, 166/272 fF; bal, 0.24 ns, 13 ps
xn_rc_tc nand_rc_tc sw16 mena vdd vss sg13g2_nand2_2
xs_rc_tc s_rc_tc nand_rc_tc vdd vss sg13g2_inv_8
xp_rc_tc pre_rc_tc nand_rc_tc vdd vss sg13g2_inv_8
xsb_rc_tc s_rc_tcb pre_rc_tc vdd vss sg13g2_inv_16
rj_sc_tc s_rc_tc s_sc_tc 20
rj_sc_tcb s_rc_tcb s_sc_tcb 20
xw_rc_tc s_rc_tc vss cparasitic c=15f
xw_rc_tcb s_rc_tcb vss cparasitic c=15f
xw_sc_tc s_sc_tc vss cparasitic c=15f
xw_sc_tcb s_sc_tcb vss cparasitic c=15f
* rc_bv: A, sw17, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_rc_bv nand_rc_bv sw17 mena vdd vss sg13g2_nand2_1
xs_rc_bv s_rc_bv nand_rc_bv vdd vss sg13g2_inv_16
xsb_rc_bv s_rc_bvb s_rc_bv vdd vss sg13g2_inv_16
xw_rc_bv s_rc_bv vss cparasitic c=15f
xw_rc_bvb s_rc_bvb vss cparasitic c=15f
* rc_bo: B, sw18, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_rc_bo nand_rc_bo sw18 menb vdd vss sg13g2_nand2_1
xs_rc_bo s_rc_bo nand_rc_bo vdd vss sg13g2_inv_16
xsb_rc_bo s_rc_bob s_rc_bo vdd vss sg13g2_inv_16
xw_rc_bo s_rc_bo vss cparasitic c=15f
xw_rc_bob s_rc_bob vss cparasitic c=15f
* sc_vin: B, sw5, Wn 160 um, 354/620 fF; bal, 0.40 ns, 38 ps
xn_sc_vin nand_sc_vin sw5 menb vdd vss sg13g2_nand2_2
xs_sc_vin s_sc_vin nand_sc_vin vdd vss sg13g2_inv_8
xp_sc_vin pre_sc_vin nand_sc_vin vdd vss sg13g2_inv_8
xsb_sc_vin s_sc_vinb pre_sc_vin vdd vss sg13g2_inv_16
xw_sc_vin s_sc_vin vss cparasitic c=15f
xw_sc_vinb s_sc_vinb vss cparasitic c=15f
* sc_tv: B, sw20, Wn 96 um, 219/378 fF; bal, 0.29 ns, 16 ps
xo_sc_tv close_sc_tv_n phi3_valid choice sw20 vdd vss sg13g2_a21oi_1
xn_sc_tv nand_sc_tv close_sc_tv_n menb vdd vss sg13g2_nand2b_2
xs_sc_tv s_sc_tv nand_sc_tv vdd vss sg13g2_inv_8
xp_sc_tv pre_sc_tv nand_sc_tv vdd vss sg13g2_inv_8
xsb_sc_tv s_sc_tvb pre_sc_tv vdd vss sg13g2_inv_16
xw_sc_tv s_sc_tv vss cparasitic c=15f
xw_sc_tvb s_sc_tvb vss cparasitic c=15f
* sc_bv: A, sw22, Wn 160 um, 354/620 fF; bal, 0.40 ns, 38 ps
xn_sc_bv nand_sc_bv sw22 mena vdd vss sg13g2_nand2_2
xs_sc_bv s_sc_bv nand_sc_bv vdd vss sg13g2_inv_8
xp_sc_bv pre_sc_bv nand_sc_bv vdd vss sg13g2_inv_8
xsb_sc_bv s_sc_bvb pre_sc_bv vdd vss sg13g2_inv_16
xw_sc_bv s_sc_bv vss cparasitic c=15f
xw_sc_bvb s_sc_bvb vss cparasitic c=15f
* sc_bd: A, sw23, Wn 32 um, 83/136 fF; chain, 0.20 ns, 103 ps
xn_sc_bd nand_sc_bd sw23 mena vdd vss sg13g2_nand2_1
xs_sc_bd s_sc_bd nand_sc_bd vdd vss sg13g2_inv_8
xsb_sc_bd s_sc_bdb s_sc_bd vdd vss sg13g2_inv_16
xw_sc_bd s_sc_bd vss cparasitic c=15f
xw_sc_bdb s_sc_bdb vss cparasitic c=15f
* sc_bx: A, sw24, Wn 32 um, 83/136 fF; chain, 0.20 ns, 103 ps
xn_sc_bx nand_sc_bx sw24 mena vdd vss sg13g2_nand2_1
xs_sc_bx s_sc_bx nand_sc_bx vdd vss sg13g2_inv_8
xsb_sc_bx s_sc_bxb s_sc_bx vdd vss sg13g2_inv_16
xw_sc_bx s_sc_bx vss cparasitic c=15f
xw_sc_bxb s_sc_bxb vss cparasitic c=15f
* sc_bo: B, sw25, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_sc_bo nand_sc_bo sw25 menb vdd vss sg13g2_nand2_1
xs_sc_bo s_sc_bo nand_sc_bo vdd vss sg13g2_inv_16
xsb_sc_bo s_sc_bob s_sc_bo vdd vss sg13g2_inv_16
xw_sc_bo s_sc_bo vss cparasitic c=15f
xw_sc_bob s_sc_bob vss cparasitic c=15f
* ic_tc: A, sw26, Wn 32 um, 83/136 fF; chain, 0.20 ns, 103 ps
xn_ic_tc nand_ic_tc sw26 mena vdd vss sg13g2_nand2_1
xs_ic_tc s_ic_tc nand_ic_tc vdd vss sg13g2_inv_8
xsb_ic_tc s_ic_tcb s_ic_tc vdd vss sg13g2_inv_16
xw_ic_tc s_ic_tc vss cparasitic c=15f
xw_ic_tcb s_ic_tcb vss cparasitic c=15f
* ic_bo: B, sw26, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_ic_bo nand_ic_bo sw26 menb vdd vss sg13g2_nand2_1
xs_ic_bo s_ic_bo nand_ic_bo vdd vss sg13g2_inv_16
xsb_ic_bo s_ic_bob s_ic_bo vdd vss sg13g2_inv_16
xw_ic_bo s_ic_bo vss cparasitic c=15f
xw_ic_bob s_ic_bob vss cparasitic c=15f
* ic_tv: B, sw27, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_ic_tv nand_ic_tv sw27 menb vdd vss sg13g2_nand2_1
xs_ic_tv s_ic_tv nand_ic_tv vdd vss sg13g2_inv_16
xsb_ic_tv s_ic_tvb s_ic_tv vdd vss sg13g2_inv_16
xw_ic_tv s_ic_tv vss cparasitic c=15f
xw_ic_tvb s_ic_tvb vss cparasitic c=15f
* ic_bv: A, sw27, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_ic_bv nand_ic_bv sw27 mena vdd vss sg13g2_nand2_1
xs_ic_bv s_ic_bv nand_ic_bv vdd vss sg13g2_inv_16
xsb_ic_bv s_ic_bvb s_ic_bv vdd vss sg13g2_inv_16
xw_ic_bv s_ic_bv vss cparasitic c=15f
xw_ic_bvb s_ic_bvb vss cparasitic c=15f
* cn_v: A, sw28, Wn 32 um, 83/136 fF; chain, 0.20 ns, 103 ps
xn_cn_v nand_cn_v sw28 mena vdd vss sg13g2_nand2_1
xs_cn_v s_cn_v nand_cn_v vdd vss sg13g2_inv_8
xsb_cn_v s_cn_vb s_cn_v vdd vss sg13g2_inv_16
xw_cn_v s_cn_v vss cparasitic c=15f
xw_cn_vb s_cn_vb vss cparasitic c=15f
* rst: A, sw29, Wn 48 um, 117/196 fF; chain, 0.22 ns, 123 ps
xn_rst nand_rst sw29 mena vdd vss sg13g2_nand2_1
xs_rst s_rst nand_rst vdd vss sg13g2_inv_16
xsb_rst s_rstb s_rst vdd vss sg13g2_inv_16
xw_rst s_rst vss cparasitic c=15f
xw_rstb s_rstb vss cparasitic c=15f
.ends ash_swdrv
