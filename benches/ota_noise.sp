* ota_noise: .noise of the op-amp in the core's networks
* written by benches/gen_ota_noise.py: edit that
.param c_rp_ref=0 c_rp_tv=0 c_p_join=0 c_rp_tn=0 c_rp_bo=0 c_rp_bv=0 c_sp_vin=0 c_sp_tv=0 c_sp_tn=0 c_sp_bv=0 c_sp_bd=0 c_sp_bx=0 c_ip_tn=0 c_ip_bo=0 c_ip_tv=0 c_ip_bv=0 c_rc_ref=0 c_rc_tv=0 c_c_join=0 c_rc_tc=0 c_rc_bv=0 c_rc_bo=0 c_sc_vin=0 c_sc_tv=0 c_sc_tc=0 c_sc_bv=0 c_sc_bd=0 c_sc_bx=0 c_sc_bo=0 c_ic_tc=0 c_ic_bo=0 c_ic_tv=0 c_ic_bv=0 c_cn_v=0 c_rst=0
.param rsrc=100
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vcms vcms 0 {vdd/2}
rcm vcms vcm 100
vrp vrp 0 {vdd/2+0.2}
rrp vrp refp 100
vrn vrn 0 {vdd/2-0.2}
rrn vrn refn 100
vip vip 0 dc {vdd/2} ac 1
rip vip vinp {rsrc}
vin vin 0 {vdd/2}
rin vin vinn {rsrc}
xbias ibias vbn vbp vbc vdd 0 ash_bias
xota sn2 sn1 ap an vctrl vcmref vbn vbp vdd 0 ash_ota
xcmfb ap an vcm vctrl vcmref ck1 ck2 vdd 0 ash_cmfb
* CMFB held in ck2
vck ckh 0 0
xck1 ck1 ckl vdd 0 sg13g2_inv_1
xckl ckl ckh vdd 0 sg13g2_inv_1
xck2 ck2 ckh vdd 0 sg13g2_inv_1
* comparator load, 0.7 pF
xclp ap 0 cparasitic c=700f
xcln an 0 cparasitic c=700f
xcore vinp vinn refp refn vcm sn1 sn2 ap an
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ vdd 0 ash_core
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
* DC feeds, 1 GH, noiseless
vdc vdc 0 {vdd/2}
lfop ap vdc 1e9
lfon an vdc 1e9
lfctl vctrl vcmref 1e9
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
* probes across each capacitor, pair sums
bq_e q_e 0 v=v(sn1)-v(xcore.c1)-v(sn2)+v(xcore.c2)
bq_ic q_ic 0 v=v(xcore.itc1)-v(xcore.ibc1)-v(xcore.itc2)+v(xcore.ibc2)
bq_rc q_rc 0 v=v(xcore.rtc1)-v(xcore.rbc1)-v(xcore.rtc2)+v(xcore.rbc2)
bq_sc q_sc 0 v=v(xcore.stc1)-v(xcore.sbc1)-v(xcore.stc2)+v(xcore.sbc2)
bq_e_ic q_e_ic 0 v=v(q_e)+v(q_ic)
bq_e_rc q_e_rc 0 v=v(q_e)+v(q_rc)
bq_e_sc q_e_sc 0 v=v(q_e)+v(q_sc)
bq_ic_rc q_ic_rc 0 v=v(q_ic)+v(q_rc)
bq_ic_sc q_ic_sc 0 v=v(q_ic)+v(q_sc)
bq_rc_sc q_rc_sc 0 v=v(q_rc)+v(q_sc)
* input-referred density: op-amp at unity
xbias2 ibias2 vbn2 vbp2 vbc2 vdd 0 ash_bias
ibias2 vdd ibias2 dc 10u
xota2 an2 ap2 ap2 an2 vctrl2 vcmref2 vbn2 vbp2 vdd 0 ash_ota
xcmfb2 ap2 an2 vcm vctrl2 vcmref2 ck1 ck2 vdd 0 ash_cmfb
lfctl2 vctrl2 vcmref2 1e9
xclp2 ap2 0 cparasitic c=700f
xcln2 an2 0 cparasitic c=700f
.control
set wr_singlescale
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
reset
noise v(q_e) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n1_e_uv = $&uv"
destroy all
noise v(q_ic) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n1_ic_uv = $&uv"
destroy all
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n1_sc_uv = $&uv"
destroy all
noise v(q_e_ic) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n1_e_ic_uv = $&uv"
destroy all
noise v(q_e_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n1_e_sc_uv = $&uv"
destroy all
noise v(q_ic_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n1_ic_sc_uv = $&uv"
destroy all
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
reset
noise v(q_ic) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n2_ic_uv = $&uv"
destroy all
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n2_rc_uv = $&uv"
destroy all
noise v(q_ic_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n2_ic_rc_uv = $&uv"
destroy all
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
reset
noise v(q_e) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n3_e_uv = $&uv"
destroy all
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n3_rc_uv = $&uv"
destroy all
noise v(q_e_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n3_e_rc_uv = $&uv"
destroy all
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
reset
noise v(q_e) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n4_e_uv = $&uv"
destroy all
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n4_sc_uv = $&uv"
destroy all
noise v(q_e_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n4_e_sc_uv = $&uv"
destroy all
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
reset
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n5_sc_uv = $&uv"
destroy all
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
reset
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n6_rc_uv = $&uv"
destroy all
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
reset
noise v(q_e) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n7_e_uv = $&uv"
destroy all
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n7_rc_uv = $&uv"
destroy all
noise v(q_e_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n7_e_rc_uv = $&uv"
destroy all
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
reset
noise v(q_ic) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n8_ic_uv = $&uv"
destroy all
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n8_rc_uv = $&uv"
destroy all
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n8_sc_uv = $&uv"
destroy all
noise v(q_ic_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n8_ic_rc_uv = $&uv"
destroy all
noise v(q_ic_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n8_ic_sc_uv = $&uv"
destroy all
noise v(q_rc_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n8_rc_sc_uv = $&uv"
destroy all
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
reset
noise v(q_e) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n9_e_uv = $&uv"
destroy all
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n9_rc_uv = $&uv"
destroy all
noise v(q_e_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n9_e_rc_uv = $&uv"
destroy all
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
reset
noise v(q_ic) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n10_ic_uv = $&uv"
destroy all
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n10_rc_uv = $&uv"
destroy all
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n10_sc_uv = $&uv"
destroy all
noise v(q_ic_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n10_ic_rc_uv = $&uv"
destroy all
noise v(q_ic_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n10_ic_sc_uv = $&uv"
destroy all
noise v(q_rc_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n10_rc_sc_uv = $&uv"
destroy all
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
reset
noise v(q_e) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n11_e_uv = $&uv"
destroy all
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n11_sc_uv = $&uv"
destroy all
noise v(q_e_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n11_e_sc_uv = $&uv"
destroy all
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
reset
noise v(q_ic) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n12_ic_uv = $&uv"
destroy all
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n12_rc_uv = $&uv"
destroy all
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n12_sc_uv = $&uv"
destroy all
noise v(q_ic_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n12_ic_rc_uv = $&uv"
destroy all
noise v(q_ic_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n12_ic_sc_uv = $&uv"
destroy all
noise v(q_rc_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n12_rc_sc_uv = $&uv"
destroy all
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
reset
noise v(q_e) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n13_e_uv = $&uv"
destroy all
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n13_sc_uv = $&uv"
destroy all
noise v(q_e_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n13_e_sc_uv = $&uv"
destroy all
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
reset
noise v(q_ic) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n14_ic_uv = $&uv"
destroy all
noise v(q_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n14_rc_uv = $&uv"
destroy all
noise v(q_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n14_sc_uv = $&uv"
destroy all
noise v(q_ic_rc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n14_ic_rc_uv = $&uv"
destroy all
noise v(q_ic_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n14_ic_sc_uv = $&uv"
destroy all
noise v(q_rc_sc) vip dec 10 1meg 100g
let uv = 1e6*onoise_total
echo "n14_rc_sc_uv = $&uv"
destroy all
noise v(ap2,an2) vip lin 2 10meg 11meg
setplot noise1
let nv = 1e9*onoise_spectrum[0]
echo "en_white_nv = $&nv"
.endc
.end
