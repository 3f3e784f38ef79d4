* ota_settle: op-amp settling in the core, 0.4 V differential steps
.param tph=71.4286n t1={20*tph} t2={24*tph} t3={28*tph} tramp=100n
* reset 20 phases, then settings 1 and 2, 4 each
.param vcm={vdd/2}
* supplies: vdda op-amp side, vdd gates
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdda ibias dc 10u
* references through 100 Ohm, VIN through rsrc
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
* comparator load, 0.7 pF
xclp ap 0 cparasitic c=700f
xcln an 0 cparasitic c=700f
* CMFB clocks through kit inverters
vck2 ck2i 0 pulse({vdd} 0 1n 0.1n 0.1n {tph/2-1.1n} {tph})
xck2 ck2 ck2i vdd 0 sg13g2_inv_1
vck1 ck1i 0 pulse({vdd} 0 {tph/2+0.3n} 0.1n 0.1n {tph/2-0.5n} {tph})
xck1 ck1 ck1i vdd 0 sg13g2_inv_1
* the core; sn1 = op-amp inn
xcore vinp vinn refp refn vcm sn1 sn2 ap an
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ vdd 0 ash_core
* closed: r_ reset, a_ setting 1, b_ setting 2
* k_: break delay, A 0.5 ns, B 1 ns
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
* group drives: PWL through two kit inverters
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
save @n.xota.xm0.nsg13_lv_nmos[vds]
save @n.xota.xm0.nsg13_lv_nmos[vdss] @n.xota.xm1a.nsg13_lv_nmos[vds] @n.xota.xm1a.nsg13_lv_nmos[vdss] @n.xota.xm1b.nsg13_lv_nmos[vds]
save @n.xota.xm1b.nsg13_lv_nmos[vdss] @n.xota.xm2a.nsg13_lv_nmos[vds] @n.xota.xm2a.nsg13_lv_nmos[vdss] @n.xota.xm2b.nsg13_lv_nmos[vds]
save @n.xota.xm2b.nsg13_lv_nmos[vdss] @n.xota.xmka.nsg13_lv_nmos[vds] @n.xota.xmka.nsg13_lv_nmos[vdss] @n.xota.xmkb.nsg13_lv_nmos[vds]
save @n.xota.xmkb.nsg13_lv_nmos[vdss] @n.xota.xm3a.nsg13_lv_pmos[vds] @n.xota.xm3a.nsg13_lv_pmos[vdss] @n.xota.xm3b.nsg13_lv_pmos[vds]
save @n.xota.xm3b.nsg13_lv_pmos[vdss] @n.xota.xmr.nsg13_lv_pmos[vds] @n.xota.xmr.nsg13_lv_pmos[vdss] @n.xota.xmc.nsg13_lv_nmos[vds]
save @n.xota.xmc.nsg13_lv_nmos[vdss] @n.xota.xm5a.nsg13_lv_pmos[vds] @n.xota.xm5a.nsg13_lv_pmos[vdss] @n.xota.xm5b.nsg13_lv_pmos[vds]
save @n.xota.xm5b.nsg13_lv_pmos[vdss] @n.xota.xm6a.nsg13_lv_nmos[vds] @n.xota.xm6a.nsg13_lv_nmos[vdss] @n.xota.xm6b.nsg13_lv_nmos[vds]
save @n.xota.xm6b.nsg13_lv_nmos[vdss] @n.xota.xm5r.nsg13_lv_pmos[vds] @n.xota.xm5r.nsg13_lv_pmos[vdss] @n.xota.xm6r.nsg13_lv_nmos[vds]
save @n.xota.xm6r.nsg13_lv_nmos[vdss] @n.xbias.xmb1.nsg13_lv_nmos[vds] @n.xbias.xmb1.nsg13_lv_nmos[vdss] @n.xbias.xms1.nsg13_lv_nmos[vds]
save @n.xbias.xms1.nsg13_lv_nmos[vdss] @n.xbias.xms2.nsg13_lv_nmos[vds] @n.xbias.xms2.nsg13_lv_nmos[vdss] @n.xbias.xm3r.nsg13_lv_pmos[vds]
save @n.xbias.xm3r.nsg13_lv_pmos[vdss] @n.xbias.xmpv.nsg13_lv_pmos[vds] @n.xbias.xmpv.nsg13_lv_pmos[vdss] @n.xbias.xmnv.nsg13_lv_nmos[vds]
save @n.xbias.xmnv.nsg13_lv_nmos[vdss]
* t1 1428.571 ns, t2 1714.286 ns, t3 2000 ns
tran 0.05n 2000.000n 0 0.1n
* steps for meas/settle.py: make, phase end, hold end
wrdata settle.txt v(ap) v(an)
echo "s1 1.431571e-06 1.499000e-06 1.713286e-06" > settle_steps.txt
echo "s2 1.717286e-06 1.784714e-06 1.999000e-06" >> settle_steps.txt
* op-amp supply current
meas tran iavg avg i(vdda) from=1357.143n to=1428.571n
meas tran vsup find v(vdda) at=1428.571n
if iavg < 0
  let i_ua = -iavg*1e6
  let p_mw = -iavg*vsup*1e3
  echo "i_ota_ua = $&i_ua"
  echo "p_ota_mw = $&p_mw"
end
* output CM error, ends of both holds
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
* gain at -0.4 V output, settled
meas tran si1 find v(sn1) at=1713.286n
meas tran si2 find v(sn2) at=1713.286n
let vind = abs(si2-si1)
let voud = abs(cmr-cnr)
if vind > 1e-9
  let a0 = 20*log10(voud/vind)
  echo "a0_swing_db = $&a0"
end
echo "cm_err_mv = $&cm_mv"
* output CM at the end of reset (R7)
meas tran cmsp find v(ap) at=1427.571n
meas tran cmsn find v(an) at=1427.571n
meas tran cmsv find v(vcm) at=1427.571n
let su_mv = abs((cmsp+cmsn)/2-cmsv)*1e3
echo "startup_cm_mv = $&su_mv"
* C_sc's sample after one phase (N2)
meas tran sct1 find v(xcore.stc1) at=1500.5n
meas tran scb1 find v(xcore.sbc1) at=1500.5n
meas tran sct2 find v(xcore.stc2) at=1500.5n
meas tran scb2 find v(xcore.sbc2) at=1500.5n
meas tran vsrp find v(vip) at=1500.5n
meas tran vsrn find v(vin) at=1500.5n
let scs = (sct1-scb1)-(sct2-scb2)
let sc_lsb = ((vsrp-vsrn)-scs)/0.78125e-3
echo "sc_sample_err_lsb = $&sc_lsb"
* Vds - Vdsat of every device, end of reset
let vmin = 10000
meas tran q_xm0 find @n.xota.xm0.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xm0 find @n.xota.xm0.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xm0)-abs(u_xm0))*1e3
echo "vov_m0_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm1a find @n.xota.xm1a.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xm1a find @n.xota.xm1a.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xm1a)-abs(u_xm1a))*1e3
echo "vov_m1a_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm1b find @n.xota.xm1b.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xm1b find @n.xota.xm1b.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xm1b)-abs(u_xm1b))*1e3
echo "vov_m1b_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm2a find @n.xota.xm2a.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xm2a find @n.xota.xm2a.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xm2a)-abs(u_xm2a))*1e3
echo "vov_m2a_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm2b find @n.xota.xm2b.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xm2b find @n.xota.xm2b.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xm2b)-abs(u_xm2b))*1e3
echo "vov_m2b_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xmka find @n.xota.xmka.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xmka find @n.xota.xmka.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xmka)-abs(u_xmka))*1e3
echo "vov_mka_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xmkb find @n.xota.xmkb.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xmkb find @n.xota.xmkb.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xmkb)-abs(u_xmkb))*1e3
echo "vov_mkb_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm3a find @n.xota.xm3a.nsg13_lv_pmos[vds] at=1426.571n
meas tran u_xm3a find @n.xota.xm3a.nsg13_lv_pmos[vdss] at=1426.571n
let m = (abs(q_xm3a)-abs(u_xm3a))*1e3
echo "vov_m3a_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm3b find @n.xota.xm3b.nsg13_lv_pmos[vds] at=1426.571n
meas tran u_xm3b find @n.xota.xm3b.nsg13_lv_pmos[vdss] at=1426.571n
let m = (abs(q_xm3b)-abs(u_xm3b))*1e3
echo "vov_m3b_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xmr find @n.xota.xmr.nsg13_lv_pmos[vds] at=1426.571n
meas tran u_xmr find @n.xota.xmr.nsg13_lv_pmos[vdss] at=1426.571n
let m = (abs(q_xmr)-abs(u_xmr))*1e3
echo "vov_mr_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xmc find @n.xota.xmc.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xmc find @n.xota.xmc.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xmc)-abs(u_xmc))*1e3
echo "vov_mc_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm5a find @n.xota.xm5a.nsg13_lv_pmos[vds] at=1426.571n
meas tran u_xm5a find @n.xota.xm5a.nsg13_lv_pmos[vdss] at=1426.571n
let m = (abs(q_xm5a)-abs(u_xm5a))*1e3
echo "vov_m5a_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm5b find @n.xota.xm5b.nsg13_lv_pmos[vds] at=1426.571n
meas tran u_xm5b find @n.xota.xm5b.nsg13_lv_pmos[vdss] at=1426.571n
let m = (abs(q_xm5b)-abs(u_xm5b))*1e3
echo "vov_m5b_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm6a find @n.xota.xm6a.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xm6a find @n.xota.xm6a.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xm6a)-abs(u_xm6a))*1e3
echo "vov_m6a_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm6b find @n.xota.xm6b.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xm6b find @n.xota.xm6b.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xm6b)-abs(u_xm6b))*1e3
echo "vov_m6b_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm5r find @n.xota.xm5r.nsg13_lv_pmos[vds] at=1426.571n
meas tran u_xm5r find @n.xota.xm5r.nsg13_lv_pmos[vdss] at=1426.571n
let m = (abs(q_xm5r)-abs(u_xm5r))*1e3
echo "vov_m5r_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm6r find @n.xota.xm6r.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xm6r find @n.xota.xm6r.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xm6r)-abs(u_xm6r))*1e3
echo "vov_m6r_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xmb1 find @n.xbias.xmb1.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xmb1 find @n.xbias.xmb1.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xmb1)-abs(u_xmb1))*1e3
echo "vov_mb1_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xms1 find @n.xbias.xms1.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xms1 find @n.xbias.xms1.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xms1)-abs(u_xms1))*1e3
echo "vov_ms1_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xms2 find @n.xbias.xms2.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xms2 find @n.xbias.xms2.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xms2)-abs(u_xms2))*1e3
echo "vov_ms2_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xm3r find @n.xbias.xm3r.nsg13_lv_pmos[vds] at=1426.571n
meas tran u_xm3r find @n.xbias.xm3r.nsg13_lv_pmos[vdss] at=1426.571n
let m = (abs(q_xm3r)-abs(u_xm3r))*1e3
echo "vov_m3r_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xmpv find @n.xbias.xmpv.nsg13_lv_pmos[vds] at=1426.571n
meas tran u_xmpv find @n.xbias.xmpv.nsg13_lv_pmos[vdss] at=1426.571n
let m = (abs(q_xmpv)-abs(u_xmpv))*1e3
echo "vov_mpv_mv = $&m"
if m < vmin
  let vmin = m
end
meas tran q_xmnv find @n.xbias.xmnv.nsg13_lv_nmos[vds] at=1426.571n
meas tran u_xmnv find @n.xbias.xmnv.nsg13_lv_nmos[vdss] at=1426.571n
let m = (abs(q_xmnv)-abs(u_xmnv))*1e3
echo "vov_mnv_mv = $&m"
if m < vmin
  let vmin = m
end
echo "vov_margin_min_mv = $&vmin"
.endc
.end
