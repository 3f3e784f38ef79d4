* edge: Ashledger's phase edge at the switch gates (design review R4); written by benches/gen_edge.py
* ash_clkgen + ash_swdrv driving ash_core's 70 TGs, eleven phases of a controller-like sequence
.param vcm={vdd/2}
* supplies: one a block, so each block's power is measured apart
vck vdd_ck 0 {vdd}
vdr vdd_dr 0 {vdd}
vco vdd_co 0 {vdd}
vst vdd_st 0 {vdd}
* analog ground and plates: vcm through 100 ohm, the inputs through 1 kOhm (bench sources)
vvcm vcm0 0 {vcm}
rvcm vcm0 vcm 100
rvip vcm0 vinp 1k
rvin vcm0 vinn 1k
rrfp vcm0 refp 100
rrfn vcm0 refn 100
* the op-amp's place: input capacitance and a bench-only bleeder, outputs 1 kOhm
rsn1 sn1 vcm 100k
rsn2 sn2 vcm 100k
csn1 sn1 0 150f
csn2 sn2 0 150f
ro1 out1 vcm 1k
ro2 out2 vcm 1k
* CLK from a kit inverter
vclk clkn 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 40.7n 0 40.8n {vdd} 76.4n {vdd} 76.5n 0 112.1n 0 112.2n {vdd} 147.8n {vdd} 147.9n 0 183.5n 0 183.6n {vdd} 219.2n {vdd} 219.3n 0 254.9n 0 255n {vdd} 290.6n {vdd} 290.7n 0 326.3n 0 326.4n {vdd} 362n {vdd} 362.1n 0 397.7n 0 397.8n {vdd} 433.4n {vdd} 433.5n 0 469.1n 0 469.2n {vdd} 504.8n {vdd} 504.9n 0 540.5n 0 540.6n {vdd} 576.2n {vdd} 576.3n 0 611.9n 0 612n {vdd} 647.6n {vdd} 647.7n 0 683.3n 0 683.4n {vdd} 719n {vdd} 719.1n 0 754.7n 0 754.8n {vdd})
xclk clk clkn vdd_st 0 sg13g2_inv_4
* controller and comparator outputs: PWL with 100 ps edges through a kit buffer each
vsw0 sw0_s 0 pwl(0 0 78n 0 78.1n {vdd} 149.4n {vdd} 149.5n 0)
xbsw0 sw0 sw0_s vdd_st 0 sg13g2_buf_1
vsw1 sw1_s 0 pwl(0 {vdd} 78n {vdd} 78.1n 0 220.8n 0 220.9n {vdd} 292.2n {vdd} 292.3n 0 649.2n 0 649.3n {vdd} 720.6n {vdd} 720.7n 0)
xbsw1 sw1 sw1_s vdd_st 0 sg13g2_buf_1
vsw2 sw2_s 0 pwl(0 0 149.4n 0 149.5n {vdd} 220.8n {vdd} 220.9n 0 435n 0 435.1n {vdd} 506.4n {vdd} 506.5n 0 577.8n 0 577.9n {vdd} 649.2n {vdd} 649.3n 0)
xbsw2 sw2 sw2_s vdd_st 0 sg13g2_buf_1
vsw3 sw3_s 0 pwl(0 0 292.2n 0 292.3n {vdd} 363.6n {vdd} 363.7n 0 720.6n 0 720.7n {vdd})
xbsw3 sw3 sw3_s vdd_st 0 sg13g2_buf_1
vsw4 sw4_s 0 pwl(0 {vdd} 292.2n {vdd} 292.3n 0 363.6n 0 363.7n {vdd} 720.6n {vdd} 720.7n 0)
xbsw4 sw4 sw4_s vdd_st 0 sg13g2_buf_1
vsw5 sw5_s 0 pwl(0 0 6.6n 0 6.7n {vdd} 78n {vdd} 78.1n 0)
xbsw5 sw5 sw5_s vdd_st 0 sg13g2_buf_1
vsw6 sw6_s 0 pwl(0 {vdd} 6.6n {vdd} 6.7n 0 78n 0 78.1n {vdd} 149.4n {vdd} 149.5n 0 363.6n 0 363.7n {vdd} 435n {vdd} 435.1n 0 506.4n 0 506.5n {vdd} 577.8n {vdd} 577.9n 0)
xbsw6 sw6 sw6_s vdd_st 0 sg13g2_buf_1
vsw7 sw7_s 0 pwl(0 0 292.2n 0 292.3n {vdd} 363.6n {vdd} 363.7n 0 720.6n 0 720.7n {vdd})
xbsw7 sw7 sw7_s vdd_st 0 sg13g2_buf_1
vsw8 sw8_s 0 pwl(0 {vdd} 6.6n {vdd} 6.7n 0 78n 0 78.1n {vdd} 149.4n {vdd} 149.5n 0 220.8n 0 220.9n {vdd} 435n {vdd} 435.1n 0 506.4n 0 506.5n {vdd} 577.8n {vdd} 577.9n 0 649.2n 0 649.3n {vdd})
xbsw8 sw8 sw8_s vdd_st 0 sg13g2_buf_1
vsw9 sw9_s 0 pwl(0 0 6.6n 0 6.7n {vdd} 78n {vdd} 78.1n 0)
xbsw9 sw9 sw9_s vdd_st 0 sg13g2_buf_1
vsw10 sw10_s 0 pwl(0 0 435n 0 435.1n {vdd} 506.4n {vdd} 506.5n 0)
xbsw10 sw10 sw10_s vdd_st 0 sg13g2_buf_1
vsw11 sw11_s 0 pwl(0 0 6.6n 0 6.7n {vdd} 78n {vdd} 78.1n 0 149.4n 0 149.5n {vdd} 220.8n {vdd} 220.9n 0 435n 0 435.1n {vdd} 506.4n {vdd} 506.5n 0 577.8n 0 577.9n {vdd} 649.2n {vdd} 649.3n 0)
xbsw11 sw11 sw11_s vdd_st 0 sg13g2_buf_1
vsw12 sw12_s 0 pwl(0 {vdd} 6.6n {vdd} 6.7n 0)
xbsw12 sw12 sw12_s vdd_st 0 sg13g2_buf_1
vsw13 sw13_s 0 pwl(0 0 78n 0 78.1n {vdd} 149.4n {vdd} 149.5n 0)
xbsw13 sw13 sw13_s vdd_st 0 sg13g2_buf_1
vsw14 sw14_s 0 pwl(0 {vdd} 78n {vdd} 78.1n 0 435n 0 435.1n {vdd} 506.4n {vdd} 506.5n 0 577.8n 0 577.9n {vdd} 649.2n {vdd} 649.3n 0)
xbsw14 sw14 sw14_s vdd_st 0 sg13g2_buf_1
vsw15 sw15_s 0 pwl(0 0 220.8n 0 220.9n {vdd} 292.2n {vdd} 292.3n 0 506.4n 0 506.5n {vdd} 577.8n {vdd} 577.9n 0 649.2n 0 649.3n {vdd} 720.6n {vdd} 720.7n 0)
xbsw15 sw15 sw15_s vdd_st 0 sg13g2_buf_1
vsw16 sw16_s 0 pwl(0 0 363.6n 0 363.7n {vdd} 435n {vdd} 435.1n 0)
xbsw16 sw16 sw16_s vdd_st 0 sg13g2_buf_1
vsw17 sw17_s 0 pwl(0 {vdd})
xbsw17 sw17 sw17_s vdd_st 0 sg13g2_buf_1
vsw18 sw18_s 0 pwl(0 0)
xbsw18 sw18 sw18_s vdd_st 0 sg13g2_buf_1
vsw19 sw19_s 0 pwl(0 0 6.6n 0 6.7n {vdd} 78n {vdd} 78.1n 0)
xbsw19 sw19 sw19_s vdd_st 0 sg13g2_buf_1
vsw20 sw20_s 0 pwl(0 {vdd} 6.6n {vdd} 6.7n 0 78n 0 78.1n {vdd} 220.8n {vdd} 220.9n 0)
xbsw20 sw20 sw20_s vdd_st 0 sg13g2_buf_1
vsw21 sw21_s 0 pwl(0 0 363.6n 0 363.7n {vdd} 435n {vdd} 435.1n 0)
xbsw21 sw21 sw21_s vdd_st 0 sg13g2_buf_1
vsw22 sw22_s 0 pwl(0 {vdd} 78n {vdd} 78.1n 0 149.4n 0 149.5n {vdd} 220.8n {vdd} 220.9n 0 292.2n 0 292.3n {vdd} 363.6n {vdd} 363.7n 0 435n 0 435.1n {vdd} 506.4n {vdd} 506.5n 0 577.8n 0 577.9n {vdd} 649.2n {vdd} 649.3n 0 720.6n 0 720.7n {vdd})
xbsw22 sw22 sw22_s vdd_st 0 sg13g2_buf_1
vsw23 sw23_s 0 pwl(0 0 506.4n 0 506.5n {vdd} 577.8n {vdd} 577.9n 0)
xbsw23 sw23 sw23_s vdd_st 0 sg13g2_buf_1
vsw24 sw24_s 0 pwl(0 0 78n 0 78.1n {vdd} 149.4n {vdd} 149.5n 0 220.8n 0 220.9n {vdd} 292.2n {vdd} 292.3n 0 649.2n 0 649.3n {vdd} 720.6n {vdd} 720.7n 0)
xbsw24 sw24 sw24_s vdd_st 0 sg13g2_buf_1
vsw25 sw25_s 0 pwl(0 0 363.6n 0 363.7n {vdd} 435n {vdd} 435.1n 0)
xbsw25 sw25 sw25_s vdd_st 0 sg13g2_buf_1
vsw26 sw26_s 0 pwl(0 0 78n 0 78.1n {vdd} 149.4n {vdd} 149.5n 0 220.8n 0 220.9n {vdd} 292.2n {vdd} 292.3n 0 506.4n 0 506.5n {vdd} 577.8n {vdd} 577.9n 0 649.2n 0 649.3n {vdd} 720.6n {vdd} 720.7n 0)
xbsw26 sw26 sw26_s vdd_st 0 sg13g2_buf_1
vsw27 sw27_s 0 pwl(0 {vdd} 78n {vdd} 78.1n 0)
xbsw27 sw27 sw27_s vdd_st 0 sg13g2_buf_1
vsw28 sw28_s 0 pwl(0 {vdd} 78n {vdd} 78.1n 0 149.4n 0 149.5n {vdd} 220.8n {vdd} 220.9n 0 292.2n 0 292.3n {vdd} 363.6n {vdd} 363.7n 0 435n 0 435.1n {vdd} 506.4n {vdd} 506.5n 0 577.8n 0 577.9n {vdd} 649.2n {vdd} 649.3n 0 720.6n 0 720.7n {vdd})
xbsw28 sw28 sw28_s vdd_st 0 sg13g2_buf_1
vsw29 sw29_s 0 pwl(0 {vdd} 6.6n {vdd} 6.7n 0)
xbsw29 sw29 sw29_s vdd_st 0 sg13g2_buf_1
vdsel0 dsel0_s 0 pwl(0 0 149.4n 0 149.5n {vdd} 220.8n {vdd} 220.9n 0 577.8n 0 577.9n {vdd} 649.2n {vdd} 649.3n 0)
xbdsel0 dsel0 dsel0_s vdd_st 0 sg13g2_buf_1
vdsel1 dsel1_s 0 pwl(0 0 292.2n 0 292.3n {vdd} 363.6n {vdd} 363.7n 0 720.6n 0 720.7n {vdd})
xbdsel1 dsel1 dsel1_s vdd_st 0 sg13g2_buf_1
vdsel2 dsel2_s 0 pwl(0 0 720.6n 0 720.7n {vdd})
xbdsel2 dsel2 dsel2_s vdd_st 0 sg13g2_buf_1
vtrk trk_s 0 pwl(0 0 78n 0 78.1n {vdd} 149.4n {vdd} 149.5n 0 220.8n 0 220.9n {vdd} 292.2n {vdd} 292.3n 0 506.4n 0 506.5n {vdd} 577.8n {vdd} 577.9n 0 649.2n 0 649.3n {vdd} 720.6n {vdd} 720.7n 0)
xbtrk trk trk_s vdd_st 0 sg13g2_buf_1
vaz az_s 0 pwl(0 {vdd} 78n {vdd} 78.1n 0 149.4n 0 149.5n {vdd} 220.8n {vdd} 220.9n 0 292.2n 0 292.3n {vdd} 506.4n {vdd} 506.5n 0 577.8n 0 577.9n {vdd} 649.2n {vdd} 649.3n 0 720.6n 0 720.7n {vdd})
xbaz az az_s vdd_st 0 sg13g2_buf_1
vcmp cmp_s 0 pwl(0 0 148.75n 0 148.85n {vdd} 579.05n {vdd} 579.15n 0 720.45n 0 720.55n {vdd})
xbcmp cmp cmp_s vdd_st 0 sg13g2_buf_1
vcmpv cmpv_s 0 pwl(0 0 148.8n 0 148.9n {vdd} 183.5n {vdd} 183.6n 0 296.6n 0 296.7n {vdd} 326.3n {vdd} 326.4n 0 579n 0 579.1n {vdd} 611.9n {vdd} 612n 0 720.5n 0 720.6n {vdd} 754.7n {vdd} 754.8n 0)
xbcmpv cmpv cmpv_s vdd_st 0 sg13g2_buf_1
* the clock generator and its loads
xcg clk trk stb mena menb men cksw ck1 ck2 vdd_ck 0 ash_clkgen
xlck ckq cksw vdd_st 0 sg13g2_buf_4
ccksw cksw 0 20f
xlstb stbq stb vdd_st 0 sg13g2_inv_4
cstb stb 0 20f
xlck1 cm1 cm2 ck1 ck1b vdd_st 0 ash_tg wn=2u wp=4u nf=1
xlck1b ck1b ck1 vdd_st 0 sg13g2_inv_1
xlck2 cm3 cm4 ck2 ck2b vdd_st 0 ash_tg wn=2u wp=4u nf=1
xlck2b ck2b ck2 vdd_st 0 sg13g2_inv_1
cck1 ck1 0 20f
cck2 ck2 0 20f
xlaz cm5 cm6 aze azeb vdd_st 0 ash_tg wn=2u wp=4u nf=1
xlazb azeb aze vdd_st 0 sg13g2_inv_1
xltr cm7 cm8 trke trkeb vdd_st 0 ash_tg wn=2u wp=4u nf=1
xltrb trkeb trke vdd_st 0 sg13g2_inv_1
caze aze 0 20f
ctrke trke 0 20f
rcm1 cm1 vcm 10k
rcm3 cm3 vcm 10k
rcm5 cm5 vcm 10k
rcm7 cm7 vcm 10k
ccm2 cm2 0 50f
ccm4 cm4 0 50f
ccm6 cm6 0 50f
ccm8 cm8 0 50f
* the drivers and the core
xdr vdd_dr 0 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 dsel0 dsel1 dsel2 cmp cmpv mena menb men az trk
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ aze trke ash_swdrv
xcore vinp vinn refp refn vcm sn1 sn2 out1 out2
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ vdd_co 0 ash_core
.control
set filetype=binary
save v(clk) v(cksw) v(stb) v(men) v(mena) v(menb) v(aze) v(trke) v(cmpv) v(ck1) v(ck2) v(s_rp_ref) v(s_rp_tv) v(s_p_join) v(s_rp_tn) v(s_rp_bo) v(s_rp_bv) v(s_sp_vin) v(s_sp_tv) v(s_sp_tn) v(s_sp_bv) v(s_sp_bd) v(s_sp_bx) v(s_ip_tn) v(s_ip_bo) v(s_ip_tv) v(s_ip_bv) v(s_rc_ref) v(s_rc_tv) v(s_c_join) v(s_rc_tc) v(s_rc_bv) v(s_rc_bo) v(s_sc_vin) v(s_sc_tv) v(s_sc_tc) v(s_sc_bv) v(s_sc_bd) v(s_sc_bx) v(s_sc_bo) v(s_ic_tc) v(s_ic_bo) v(s_ic_tv) v(s_ic_bv) v(s_cn_v) v(s_rst) v(s_rp_refb) v(s_rp_tvb) v(s_p_joinb) v(s_rp_tnb) v(s_rp_bob) v(s_rp_bvb) v(s_sp_vinb) v(s_sp_tvb) v(s_sp_tnb) v(s_sp_bvb) v(s_sp_bdb) v(s_sp_bxb) v(s_ip_tnb) v(s_ip_bob) v(s_ip_tvb) v(s_ip_bvb) v(s_rc_refb) v(s_rc_tvb) v(s_c_joinb) v(s_rc_tcb) v(s_rc_bvb) v(s_rc_bob) v(s_sc_vinb) v(s_sc_tvb) v(s_sc_tcb) v(s_sc_bvb) v(s_sc_bdb) v(s_sc_bxb) v(s_sc_bob) v(s_ic_tcb) v(s_ic_bob) v(s_ic_tvb) v(s_ic_bvb) v(s_cn_vb) v(s_rstb) v(vdd_ck) vck#branch vdr#branch
tran 50p 739n 0 0.5n
meas tran ick avg vck#branch from=5n to=719n
meas tran idr avg vdr#branch from=5n to=719n
if ick < 0
  let p_clk = -ick * v(vdd_ck)[0] * 1e6
  echo "p_clk_uw = $&p_clk"
end
if idr < 0
  let p_drv = -idr * v(vdd_ck)[0] * 1e6
  echo "p_drv_uw = $&p_drv"
end
write edge.raw v(clk) v(cksw) v(stb) v(men) v(mena) v(menb) v(aze) v(trke) v(cmpv) v(ck1) v(ck2) v(s_rp_ref) v(s_rp_tv) v(s_p_join) v(s_rp_tn) v(s_rp_bo) v(s_rp_bv) v(s_sp_vin) v(s_sp_tv) v(s_sp_tn) v(s_sp_bv) v(s_sp_bd) v(s_sp_bx) v(s_ip_tn) v(s_ip_bo) v(s_ip_tv) v(s_ip_bv) v(s_rc_ref) v(s_rc_tv) v(s_c_join) v(s_rc_tc) v(s_rc_bv) v(s_rc_bo) v(s_sc_vin) v(s_sc_tv) v(s_sc_tc) v(s_sc_bv) v(s_sc_bd) v(s_sc_bx) v(s_sc_bo) v(s_ic_tc) v(s_ic_bo) v(s_ic_tv) v(s_ic_bv) v(s_cn_v) v(s_rst) v(s_rp_refb) v(s_rp_tvb) v(s_p_joinb) v(s_rp_tnb) v(s_rp_bob) v(s_rp_bvb) v(s_sp_vinb) v(s_sp_tvb) v(s_sp_tnb) v(s_sp_bvb) v(s_sp_bdb) v(s_sp_bxb) v(s_ip_tnb) v(s_ip_bob) v(s_ip_tvb) v(s_ip_bvb) v(s_rc_refb) v(s_rc_tvb) v(s_c_joinb) v(s_rc_tcb) v(s_rc_bvb) v(s_rc_bob) v(s_sc_vinb) v(s_sc_tvb) v(s_sc_tcb) v(s_sc_bvb) v(s_sc_bdb) v(s_sc_bxb) v(s_sc_bob) v(s_ic_tcb) v(s_ic_bob) v(s_ic_tvb) v(s_ic_bvb) v(s_cn_vb) v(s_rstb)
.endc
.end
