* ota_loop: op-amp loop gains, DM and CM, in every core setting
* written by benches/gen_ota_loop.py: edit that
* margins: meas/loop.py
.param vzp=0 vzn=0 izp=0 izn=0
.param c_rp_ref=0 c_rp_tv=0 c_p_join=0 c_rp_tn=0 c_rp_bo=0 c_rp_bv=0 c_sp_vin=0 c_sp_tv=0 c_sp_tn=0 c_sp_bv=0 c_sp_bd=0 c_sp_bx=0 c_ip_tn=0 c_ip_bo=0 c_ip_tv=0 c_ip_bv=0 c_rc_ref=0 c_rc_tv=0 c_c_join=0 c_rc_tc=0 c_rc_bv=0 c_rc_bo=0 c_sc_vin=0 c_sc_tv=0 c_sc_tc=0 c_sc_bv=0 c_sc_bd=0 c_sc_bx=0 c_sc_bo=0 c_ic_tc=0 c_ic_bo=0 c_ic_tv=0 c_ic_bv=0 c_cn_v=0 c_rst=0
* supply, bias, references
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vcms vcms 0 {vdd/2}
rcm vcms vcm 100
vrp vrp 0 {vdd/2+0.2}
rrp vrp refp 100
vrn vrn 0 {vdd/2-0.2}
rrn vrn refn 100
vip vip 0 {vdd/2}
rip vip vinp 1k
vin vin 0 {vdd/2}
rin vin vinn 1k
* the block and its neighbours
xbias ibias vbn vbp vbc vdd 0 ash_bias
xota sn2 sn1 ap an vctrl vcmref vbn vbp vdd 0 ash_ota
xcmfb bp bn vcm vctrl vcmref ck1 ck2 vdd 0 ash_cmfb
* CMFB held in ck2, the heavier phase
vck ckh 0 0
xck1 ck1 ckl vdd 0 sg13g2_inv_1
xckl ckl ckh vdd 0 sg13g2_inv_1
xck2 ck2 ckh vdd 0 sg13g2_inv_1
* comparator load, 0.7 pF
xclp bp 0 cparasitic c=700f
xcln bn 0 cparasitic c=700f
* Tian probe in each output line
vprp bp ap dc 0 ac {vzp}
vprn bn an dc 0 ac {vzn}
iprp 0 ap dc 0 ac {izp}
iprn 0 an dc 0 ac {izn}
* the core; sn1 = op-amp inn
xcore vinp vinn refp refn vcm sn1 sn2 bp bn
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ vdd 0 ash_core
* switch controls, c_<group> = 1 closed
vc_rp_ref i_rp_ref 0 {vdd*(1-c_rp_ref)}
xs_rp_ref s_rp_ref i_rp_ref vdd 0 sg13g2_inv_1
xsb_rp_ref s_rp_refb s_rp_ref vdd 0 sg13g2_inv_1
vc_rp_tv i_rp_tv 0 {vdd*(1-c_rp_tv)}
xs_rp_tv s_rp_tv i_rp_tv vdd 0 sg13g2_inv_1
xsb_rp_tv s_rp_tvb s_rp_tv vdd 0 sg13g2_inv_1
vc_p_join i_p_join 0 {vdd*(1-c_p_join)}
xs_p_join s_p_join i_p_join vdd 0 sg13g2_inv_1
xsb_p_join s_p_joinb s_p_join vdd 0 sg13g2_inv_1
vc_rp_tn i_rp_tn 0 {vdd*(1-c_rp_tn)}
xs_rp_tn s_rp_tn i_rp_tn vdd 0 sg13g2_inv_1
xsb_rp_tn s_rp_tnb s_rp_tn vdd 0 sg13g2_inv_1
vc_rp_bo i_rp_bo 0 {vdd*(1-c_rp_bo)}
xs_rp_bo s_rp_bo i_rp_bo vdd 0 sg13g2_inv_1
xsb_rp_bo s_rp_bob s_rp_bo vdd 0 sg13g2_inv_1
vc_rp_bv i_rp_bv 0 {vdd*(1-c_rp_bv)}
xs_rp_bv s_rp_bv i_rp_bv vdd 0 sg13g2_inv_1
xsb_rp_bv s_rp_bvb s_rp_bv vdd 0 sg13g2_inv_1
vc_sp_vin i_sp_vin 0 {vdd*(1-c_sp_vin)}
xs_sp_vin s_sp_vin i_sp_vin vdd 0 sg13g2_inv_1
xsb_sp_vin s_sp_vinb s_sp_vin vdd 0 sg13g2_inv_1
vc_sp_tv i_sp_tv 0 {vdd*(1-c_sp_tv)}
xs_sp_tv s_sp_tv i_sp_tv vdd 0 sg13g2_inv_1
xsb_sp_tv s_sp_tvb s_sp_tv vdd 0 sg13g2_inv_1
vc_sp_tn i_sp_tn 0 {vdd*(1-c_sp_tn)}
xs_sp_tn s_sp_tn i_sp_tn vdd 0 sg13g2_inv_1
xsb_sp_tn s_sp_tnb s_sp_tn vdd 0 sg13g2_inv_1
vc_sp_bv i_sp_bv 0 {vdd*(1-c_sp_bv)}
xs_sp_bv s_sp_bv i_sp_bv vdd 0 sg13g2_inv_1
xsb_sp_bv s_sp_bvb s_sp_bv vdd 0 sg13g2_inv_1
vc_sp_bd i_sp_bd 0 {vdd*(1-c_sp_bd)}
xs_sp_bd s_sp_bd i_sp_bd vdd 0 sg13g2_inv_1
xsb_sp_bd s_sp_bdb s_sp_bd vdd 0 sg13g2_inv_1
vc_sp_bx i_sp_bx 0 {vdd*(1-c_sp_bx)}
xs_sp_bx s_sp_bx i_sp_bx vdd 0 sg13g2_inv_1
xsb_sp_bx s_sp_bxb s_sp_bx vdd 0 sg13g2_inv_1
vc_ip_tn i_ip_tn 0 {vdd*(1-c_ip_tn)}
xs_ip_tn s_ip_tn i_ip_tn vdd 0 sg13g2_inv_1
xsb_ip_tn s_ip_tnb s_ip_tn vdd 0 sg13g2_inv_1
vc_ip_bo i_ip_bo 0 {vdd*(1-c_ip_bo)}
xs_ip_bo s_ip_bo i_ip_bo vdd 0 sg13g2_inv_1
xsb_ip_bo s_ip_bob s_ip_bo vdd 0 sg13g2_inv_1
vc_ip_tv i_ip_tv 0 {vdd*(1-c_ip_tv)}
xs_ip_tv s_ip_tv i_ip_tv vdd 0 sg13g2_inv_1
xsb_ip_tv s_ip_tvb s_ip_tv vdd 0 sg13g2_inv_1
vc_ip_bv i_ip_bv 0 {vdd*(1-c_ip_bv)}
xs_ip_bv s_ip_bv i_ip_bv vdd 0 sg13g2_inv_1
xsb_ip_bv s_ip_bvb s_ip_bv vdd 0 sg13g2_inv_1
vc_rc_ref i_rc_ref 0 {vdd*(1-c_rc_ref)}
xs_rc_ref s_rc_ref i_rc_ref vdd 0 sg13g2_inv_1
xsb_rc_ref s_rc_refb s_rc_ref vdd 0 sg13g2_inv_1
vc_rc_tv i_rc_tv 0 {vdd*(1-c_rc_tv)}
xs_rc_tv s_rc_tv i_rc_tv vdd 0 sg13g2_inv_1
xsb_rc_tv s_rc_tvb s_rc_tv vdd 0 sg13g2_inv_1
vc_c_join i_c_join 0 {vdd*(1-c_c_join)}
xs_c_join s_c_join i_c_join vdd 0 sg13g2_inv_1
xsb_c_join s_c_joinb s_c_join vdd 0 sg13g2_inv_1
vc_rc_tc i_rc_tc 0 {vdd*(1-c_rc_tc)}
xs_rc_tc s_rc_tc i_rc_tc vdd 0 sg13g2_inv_1
xsb_rc_tc s_rc_tcb s_rc_tc vdd 0 sg13g2_inv_1
vc_rc_bv i_rc_bv 0 {vdd*(1-c_rc_bv)}
xs_rc_bv s_rc_bv i_rc_bv vdd 0 sg13g2_inv_1
xsb_rc_bv s_rc_bvb s_rc_bv vdd 0 sg13g2_inv_1
vc_rc_bo i_rc_bo 0 {vdd*(1-c_rc_bo)}
xs_rc_bo s_rc_bo i_rc_bo vdd 0 sg13g2_inv_1
xsb_rc_bo s_rc_bob s_rc_bo vdd 0 sg13g2_inv_1
vc_sc_vin i_sc_vin 0 {vdd*(1-c_sc_vin)}
xs_sc_vin s_sc_vin i_sc_vin vdd 0 sg13g2_inv_1
xsb_sc_vin s_sc_vinb s_sc_vin vdd 0 sg13g2_inv_1
vc_sc_tv i_sc_tv 0 {vdd*(1-c_sc_tv)}
xs_sc_tv s_sc_tv i_sc_tv vdd 0 sg13g2_inv_1
xsb_sc_tv s_sc_tvb s_sc_tv vdd 0 sg13g2_inv_1
vc_sc_tc i_sc_tc 0 {vdd*(1-c_sc_tc)}
xs_sc_tc s_sc_tc i_sc_tc vdd 0 sg13g2_inv_1
xsb_sc_tc s_sc_tcb s_sc_tc vdd 0 sg13g2_inv_1
vc_sc_bv i_sc_bv 0 {vdd*(1-c_sc_bv)}
xs_sc_bv s_sc_bv i_sc_bv vdd 0 sg13g2_inv_1
xsb_sc_bv s_sc_bvb s_sc_bv vdd 0 sg13g2_inv_1
vc_sc_bd i_sc_bd 0 {vdd*(1-c_sc_bd)}
xs_sc_bd s_sc_bd i_sc_bd vdd 0 sg13g2_inv_1
xsb_sc_bd s_sc_bdb s_sc_bd vdd 0 sg13g2_inv_1
vc_sc_bx i_sc_bx 0 {vdd*(1-c_sc_bx)}
xs_sc_bx s_sc_bx i_sc_bx vdd 0 sg13g2_inv_1
xsb_sc_bx s_sc_bxb s_sc_bx vdd 0 sg13g2_inv_1
vc_sc_bo i_sc_bo 0 {vdd*(1-c_sc_bo)}
xs_sc_bo s_sc_bo i_sc_bo vdd 0 sg13g2_inv_1
xsb_sc_bo s_sc_bob s_sc_bo vdd 0 sg13g2_inv_1
vc_ic_tc i_ic_tc 0 {vdd*(1-c_ic_tc)}
xs_ic_tc s_ic_tc i_ic_tc vdd 0 sg13g2_inv_1
xsb_ic_tc s_ic_tcb s_ic_tc vdd 0 sg13g2_inv_1
vc_ic_bo i_ic_bo 0 {vdd*(1-c_ic_bo)}
xs_ic_bo s_ic_bo i_ic_bo vdd 0 sg13g2_inv_1
xsb_ic_bo s_ic_bob s_ic_bo vdd 0 sg13g2_inv_1
vc_ic_tv i_ic_tv 0 {vdd*(1-c_ic_tv)}
xs_ic_tv s_ic_tv i_ic_tv vdd 0 sg13g2_inv_1
xsb_ic_tv s_ic_tvb s_ic_tv vdd 0 sg13g2_inv_1
vc_ic_bv i_ic_bv 0 {vdd*(1-c_ic_bv)}
xs_ic_bv s_ic_bv i_ic_bv vdd 0 sg13g2_inv_1
xsb_ic_bv s_ic_bvb s_ic_bv vdd 0 sg13g2_inv_1
vc_cn_v i_cn_v 0 {vdd*(1-c_cn_v)}
xs_cn_v s_cn_v i_cn_v vdd 0 sg13g2_inv_1
xsb_cn_v s_cn_vb s_cn_v vdd 0 sg13g2_inv_1
vc_rst i_rst 0 {vdd*(1-c_rst)}
xs_rst s_rst i_rst vdd 0 sg13g2_inv_1
xsb_rst s_rstb s_rst vdd 0 sg13g2_inv_1
* DC feeds, 1 GH
vdc vdc 0 {vdd/2}
lfop bp vdc 1e9
lfon bn vdc 1e9
lfctl vctrl vcmref 1e9
* floating nodes: feeds per network
.param d_c1=0 d_c2=0 d_ibc1=0 d_ibc2=0 d_ibp1=0 d_ibp2=0 d_itc1=0 d_itc2=0 d_itp1=0 d_itp2=0 d_rtc1=0 d_rtc2=0 d_rtp1=0 d_rtp2=0 d_sbc1=0 d_sbc2=0 d_sbp1=0 d_sbp2=0 d_sn1=0 d_sn2=0 d_stc1=0 d_stc2=0 d_stp1=0 d_stp2=0
vf_c1 fs_c1 0 {vdd/2+0.2*d_c1}
lf_c1 xcore.c1 fs_c1 1e9
vf_c2 fs_c2 0 {vdd/2+0.2*d_c2}
lf_c2 xcore.c2 fs_c2 1e9
vf_ibc1 fs_ibc1 0 {vdd/2+0.2*d_ibc1}
lf_ibc1 xcore.ibc1 fs_ibc1 1e9
vf_ibc2 fs_ibc2 0 {vdd/2+0.2*d_ibc2}
lf_ibc2 xcore.ibc2 fs_ibc2 1e9
vf_ibp1 fs_ibp1 0 {vdd/2+0.2*d_ibp1}
lf_ibp1 xcore.ibp1 fs_ibp1 1e9
vf_ibp2 fs_ibp2 0 {vdd/2+0.2*d_ibp2}
lf_ibp2 xcore.ibp2 fs_ibp2 1e9
vf_itc1 fs_itc1 0 {vdd/2+0.2*d_itc1}
lf_itc1 xcore.itc1 fs_itc1 1e9
vf_itc2 fs_itc2 0 {vdd/2+0.2*d_itc2}
lf_itc2 xcore.itc2 fs_itc2 1e9
vf_itp1 fs_itp1 0 {vdd/2+0.2*d_itp1}
lf_itp1 xcore.itp1 fs_itp1 1e9
vf_itp2 fs_itp2 0 {vdd/2+0.2*d_itp2}
lf_itp2 xcore.itp2 fs_itp2 1e9
vf_rtc1 fs_rtc1 0 {vdd/2+0.2*d_rtc1}
lf_rtc1 xcore.rtc1 fs_rtc1 1e9
vf_rtc2 fs_rtc2 0 {vdd/2+0.2*d_rtc2}
lf_rtc2 xcore.rtc2 fs_rtc2 1e9
vf_rtp1 fs_rtp1 0 {vdd/2+0.2*d_rtp1}
lf_rtp1 xcore.rtp1 fs_rtp1 1e9
vf_rtp2 fs_rtp2 0 {vdd/2+0.2*d_rtp2}
lf_rtp2 xcore.rtp2 fs_rtp2 1e9
vf_sbc1 fs_sbc1 0 {vdd/2+0.2*d_sbc1}
lf_sbc1 xcore.sbc1 fs_sbc1 1e9
vf_sbc2 fs_sbc2 0 {vdd/2+0.2*d_sbc2}
lf_sbc2 xcore.sbc2 fs_sbc2 1e9
vf_sbp1 fs_sbp1 0 {vdd/2+0.2*d_sbp1}
lf_sbp1 xcore.sbp1 fs_sbp1 1e9
vf_sbp2 fs_sbp2 0 {vdd/2+0.2*d_sbp2}
lf_sbp2 xcore.sbp2 fs_sbp2 1e9
vf_sn1 fs_sn1 0 {vdd/2+0.2*d_sn1}
lf_sn1 sn1 fs_sn1 1e9
vf_sn2 fs_sn2 0 {vdd/2+0.2*d_sn2}
lf_sn2 sn2 fs_sn2 1e9
vf_stc1 fs_stc1 0 {vdd/2+0.2*d_stc1}
lf_stc1 xcore.stc1 fs_stc1 1e9
vf_stc2 fs_stc2 0 {vdd/2+0.2*d_stc2}
lf_stc2 xcore.stc2 fs_stc2 1e9
vf_stp1 fs_stp1 0 {vdd/2+0.2*d_stp1}
lf_stp1 xcore.stp1 fs_stp1 1e9
vf_stp2 fs_stp2 0 {vdd/2+0.2*d_stp2}
lf_stp2 xcore.stp2 fs_stp2 1e9
.control
set wr_singlescale
set wr_vecnames
* network 1
alterparam c_rp_ref = 0
alterparam c_rp_tv = 1
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 1
alterparam c_sp_tv = 0
alterparam c_sp_tn = 0
alterparam c_sp_bv = 0
alterparam c_sp_bd = 1
alterparam c_sp_bx = 0
alterparam c_ip_tn = 1
alterparam c_ip_bo = 1
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 1
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 1
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 1
alterparam c_ic_bv = 1
alterparam c_cn_v = 1
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_1_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_1_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_1_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_1_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 2
alterparam c_rp_ref = 1
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 1
alterparam c_rc_tv = 0
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 1
alterparam c_sc_tc = 0
alterparam c_sc_bv = 0
alterparam c_sc_bd = 0
alterparam c_sc_bx = 1
alterparam c_sc_bo = 0
alterparam c_ic_tc = 1
alterparam c_ic_bo = 1
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 0
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 1
alterparam d_rtc2 = -1
alterparam d_rtp1 = 1
alterparam d_rtp2 = -1
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_2_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_2_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_2_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_2_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 3
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 1
alterparam c_rp_bo = 1
alterparam c_rp_bv = 0
alterparam c_sp_vin = 0
alterparam c_sp_tv = 0
alterparam c_sp_tn = 1
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 1
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 1
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_3_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_3_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_3_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_3_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 4
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 1
alterparam c_rp_bo = 1
alterparam c_rp_bv = 0
alterparam c_sp_vin = 0
alterparam c_sp_tv = 0
alterparam c_sp_tn = 1
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 1
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 1
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_4_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_4_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_4_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_4_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 5
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 0
alterparam c_rc_tc = 1
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 1
alterparam c_sc_bv = 0
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 1
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 0
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_5_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_5_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_5_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_5_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 6
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 0
alterparam c_rc_tc = 1
alterparam c_rc_bv = 0
alterparam c_rc_bo = 1
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 1
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 0
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_6_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_6_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_6_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_6_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 7
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 1
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 0
alterparam c_sp_tn = 0
alterparam c_sp_bv = 0
alterparam c_sp_bd = 1
alterparam c_sp_bx = 0
alterparam c_ip_tn = 1
alterparam c_ip_bo = 1
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 1
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 1
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_7_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_7_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_7_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_7_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 8
alterparam c_rp_ref = 0
alterparam c_rp_tv = 1
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 0
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 1
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 0
alterparam c_sc_bd = 1
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 1
alterparam c_ic_bo = 1
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 0
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_8_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_8_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_8_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_8_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 9
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 1
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 0
alterparam c_sp_tn = 0
alterparam c_sp_bv = 0
alterparam c_sp_bd = 0
alterparam c_sp_bx = 1
alterparam c_ip_tn = 1
alterparam c_ip_bo = 1
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 1
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 1
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_9_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_9_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_9_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_9_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 10
alterparam c_rp_ref = 0
alterparam c_rp_tv = 1
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 0
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 1
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 0
alterparam c_sc_bd = 0
alterparam c_sc_bx = 1
alterparam c_sc_bo = 0
alterparam c_ic_tc = 1
alterparam c_ic_bo = 1
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 0
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_10_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_10_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_10_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_10_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 11
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 1
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 0
alterparam c_sp_tn = 0
alterparam c_sp_bv = 0
alterparam c_sp_bd = 1
alterparam c_sp_bx = 0
alterparam c_ip_tn = 1
alterparam c_ip_bo = 1
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 1
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 1
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_11_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_11_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_11_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_11_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 12
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 1
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 0
alterparam c_sc_bd = 1
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 1
alterparam c_ic_bo = 1
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 0
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_12_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_12_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_12_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_12_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 13
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 1
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 0
alterparam c_sp_tn = 0
alterparam c_sp_bv = 0
alterparam c_sp_bd = 0
alterparam c_sp_bx = 1
alterparam c_ip_tn = 1
alterparam c_ip_bo = 1
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 1
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 1
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_13_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_13_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_13_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_13_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 14
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 1
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 0
alterparam c_sc_bd = 0
alterparam c_sc_bx = 1
alterparam c_sc_bo = 0
alterparam c_ic_tc = 1
alterparam c_ic_bo = 1
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 0
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_14_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_14_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_14_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_14_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network reset
alterparam c_rp_ref = 0
alterparam c_rp_tv = 1
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 1
alterparam c_ip_bv = 1
alterparam c_rc_ref = 0
alterparam c_rc_tv = 1
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 1
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 1
alterparam c_ic_bv = 1
alterparam c_cn_v = 1
alterparam c_rst = 1
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_reset_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_reset_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_reset_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_reset_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 1t
alterparam c_rp_ref = 0
alterparam c_rp_tv = 1
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 0
alterparam c_sp_bd = 1
alterparam c_sp_bx = 0
alterparam c_ip_tn = 1
alterparam c_ip_bo = 1
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 1
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 1
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 1
alterparam c_ic_bv = 1
alterparam c_cn_v = 1
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_1t_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_1t_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_1t_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_1t_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network 2s
alterparam c_rp_ref = 1
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 0
alterparam c_sp_bd = 1
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 1
alterparam c_rc_tv = 0
alterparam c_c_join = 1
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 1
alterparam c_ic_bo = 1
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 0
alterparam c_rst = 0
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 1
alterparam d_rtc2 = -1
alterparam d_rtp1 = 1
alterparam d_rtp2 = -1
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 1
alterparam d_stc2 = -1
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_2s_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_2s_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_2s_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_2s_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
* network u4
alterparam c_rp_ref = 0
alterparam c_rp_tv = 0
alterparam c_p_join = 0
alterparam c_rp_tn = 0
alterparam c_rp_bo = 0
alterparam c_rp_bv = 1
alterparam c_sp_vin = 0
alterparam c_sp_tv = 1
alterparam c_sp_tn = 0
alterparam c_sp_bv = 1
alterparam c_sp_bd = 0
alterparam c_sp_bx = 0
alterparam c_ip_tn = 0
alterparam c_ip_bo = 0
alterparam c_ip_tv = 0
alterparam c_ip_bv = 0
alterparam c_rc_ref = 0
alterparam c_rc_tv = 0
alterparam c_c_join = 0
alterparam c_rc_tc = 0
alterparam c_rc_bv = 1
alterparam c_rc_bo = 0
alterparam c_sc_vin = 0
alterparam c_sc_tv = 0
alterparam c_sc_tc = 0
alterparam c_sc_bv = 1
alterparam c_sc_bd = 0
alterparam c_sc_bx = 0
alterparam c_sc_bo = 0
alterparam c_ic_tc = 0
alterparam c_ic_bo = 0
alterparam c_ic_tv = 0
alterparam c_ic_bv = 0
alterparam c_cn_v = 1
alterparam c_rst = 1
alterparam d_c1 = 0
alterparam d_c2 = 0
alterparam d_ibc1 = 0
alterparam d_ibc2 = 0
alterparam d_ibp1 = 0
alterparam d_ibp2 = 0
alterparam d_itc1 = 0
alterparam d_itc2 = 0
alterparam d_itp1 = 0
alterparam d_itp2 = 0
alterparam d_rtc1 = 0
alterparam d_rtc2 = 0
alterparam d_rtp1 = 0
alterparam d_rtp2 = 0
alterparam d_sbc1 = 0
alterparam d_sbc2 = 0
alterparam d_sbp1 = 0
alterparam d_sbp2 = 0
alterparam d_sn1 = 0
alterparam d_sn2 = 0
alterparam d_stc1 = 0
alterparam d_stc2 = 0
alterparam d_stp1 = 0
alterparam d_stp2 = 0
alterparam vzp = 1
alterparam vzn = -1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_u4_dmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = -1
reset
ac dec 20 1k 10g
wrdata loop_u4_dmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 1
alterparam vzn = 1
alterparam izp = 0
alterparam izn = 0
reset
ac dec 20 1k 10g
wrdata loop_u4_cmv.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
alterparam vzp = 0
alterparam vzn = 0
alterparam izp = 1
alterparam izn = 1
reset
ac dec 20 1k 10g
wrdata loop_u4_cmi.txt v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)
destroy all
.endc
.end
