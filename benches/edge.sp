* edge: Ashledger's phase edge at the switch gates (design review R4); written by benches/gen_edge.py
* ash_clkgen + ash_swdrv driving ash_core's 70 TGs from ash_ctrl (d_cosim): reset, warm-up, a conversion's first phases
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
vclk clkn 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 40.7n 0 40.8n {vdd} 76.4n {vdd} 76.5n 0 112.1n 0 112.2n {vdd} 147.8n {vdd} 147.9n 0 183.5n 0 183.6n {vdd} 219.2n {vdd} 219.3n 0 254.9n 0 255n {vdd} 290.6n {vdd} 290.7n 0 326.3n 0 326.4n {vdd} 362n {vdd} 362.1n 0 397.7n 0 397.8n {vdd} 433.4n {vdd} 433.5n 0 469.1n 0 469.2n {vdd} 504.8n {vdd} 504.9n 0 540.5n 0 540.6n {vdd} 576.2n {vdd} 576.3n 0 611.9n 0 612n {vdd} 647.6n {vdd} 647.7n 0 683.3n 0 683.4n {vdd} 719n {vdd} 719.1n 0 754.7n 0 754.8n {vdd} 790.4n {vdd} 790.5n 0 826.1n 0 826.2n {vdd} 861.8n {vdd} 861.9n 0 897.5n 0 897.6n {vdd} 933.2n {vdd} 933.3n 0 968.9n 0 969n {vdd} 1004.6n {vdd} 1004.7n 0 1040.3n 0 1040.4n {vdd} 1076n {vdd} 1076.1n 0 1111.7n 0 1111.8n {vdd} 1147.4n {vdd} 1147.5n 0 1183.1n 0 1183.2n {vdd} 1218.8n {vdd} 1218.9n 0 1254.5n 0 1254.6n {vdd} 1290.2n {vdd} 1290.3n 0 1325.9n 0 1326n {vdd} 1361.6n {vdd} 1361.7n 0 1397.3n 0 1397.4n {vdd} 1433n {vdd} 1433.1n 0 1468.7n 0 1468.8n {vdd})
xclk clk clkn vdd_st 0 sg13g2_inv_4
* the comparator: PWL with 100 ps edges through a kit buffer each; valid only under the strobe
* (CMPV = PWL & STB, falling at CLK falling); CMP moves only in the phases that strobe
vcmp cmp_s 0 pwl(0 0 791.35n 0 791.45n {vdd} 935.65n {vdd} 935.75n 0 1364.05n 0 1364.15n {vdd})
xbcmp cmp cmp_s vdd_st 0 sg13g2_buf_1
vcmpv cmpv_s 0 pwl(0 0 6n 0 6.1n {vdd} 40.7n {vdd} 40.8n 0 78.8n 0 78.9n {vdd} 112.1n {vdd} 112.2n 0 153.8n 0 153.9n {vdd} 183.5n {vdd} 183.6n 0 220.2n 0 220.3n {vdd} 254.9n {vdd} 255n 0 293n 0 293.1n {vdd} 326.3n {vdd} 326.4n 0 368n 0 368.1n {vdd} 397.7n {vdd} 397.8n 0 434.4n 0 434.5n {vdd} 469.1n {vdd} 469.2n 0 507.2n 0 507.3n {vdd} 540.5n {vdd} 540.6n 0 582.2n 0 582.3n {vdd} 611.9n {vdd} 612n 0 648.6n 0 648.7n {vdd} 683.3n {vdd} 683.4n 0 721.4n 0 721.5n {vdd} 754.7n {vdd} 754.8n 0 791.4n 0 791.5n {vdd} 826.1n {vdd} 826.2n 0 862.8n 0 862.9n {vdd} 897.5n {vdd} 897.6n 0 935.6n 0 935.7n {vdd} 968.9n {vdd} 969n 0 1010.6n 0 1010.7n {vdd} 1040.3n {vdd} 1040.4n 0 1077n 0 1077.1n {vdd} 1111.7n {vdd} 1111.8n 0 1149.8n 0 1149.9n {vdd} 1183.1n {vdd} 1183.2n 0 1224.8n 0 1224.9n {vdd} 1254.5n {vdd} 1254.6n 0 1291.2n 0 1291.3n {vdd} 1325.9n {vdd} 1326n 0 1364n 0 1364.1n {vdd} 1397.3n {vdd} 1397.4n 0 1439n 0 1439.1n {vdd} 1468.7n {vdd} 1468.8n 0)
xbcmpv cmpv_b cmpv_s vdd_st 0 sg13g2_buf_1
xcmpv cmpv cmpv_b stb vdd_st 0 sg13g2_and2_1
* the controller through d_cosim, clocked by CKSW after its clock buffer (ckq); reset from the bench
vrst rsta 0 pwl(0 0 45.7n 0 45.8n {vdd})
vtst tsta 0 0
aadc [ckq rsta cmp tsta] [dcksw drst dcmp dtst] bridge_in
.model bridge_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
* ports MSB first: din = {test, cmp, rst_n, cksw}; sw_o[29:0]; st_o = {unc, drdy, dout[9:0], trk, az, dsel[3:0]}
actrl [dtst dcmp drst dcksw]
+ [dsw29 dsw28 dsw27 dsw26 dsw25 dsw24 dsw23 dsw22 dsw21 dsw20 dsw19 dsw18 dsw17 dsw16 dsw15 dsw14 dsw13 dsw12 dsw11 dsw10 dsw9 dsw8 dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0
+ dunc ddrdy dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtrk daz dds3 dds2 dds1 dds0] ash_ctrl
* clock-to-output of the controller's registers: dfrbpq_1 in the kit's Liberty at this supply
.param tco = {vdd < 1.17 ? 400e-12 : (vdd > 1.23 ? 200e-12 : 260e-12)}
.model ash_ctrl d_cosim simulation="$ROOT/build/cosim/ash_ctrl_cosim.so" delay={tco}
aout [dsw0 dsw1 dsw2 dsw3 dsw4 dsw5 dsw6 dsw7 dsw8 dsw9 dsw10 dsw11 dsw12 dsw13 dsw14 dsw15 dsw16 dsw17 dsw18 dsw19 dsw20 dsw21 dsw22 dsw23 dsw24 dsw25 dsw26 dsw27 dsw28 dsw29 dds0 dds1 dds2 dds3 daz dtrk]
+ [bsw0 bsw1 bsw2 bsw3 bsw4 bsw5 bsw6 bsw7 bsw8 bsw9 bsw10 bsw11 bsw12 bsw13 bsw14 bsw15 bsw16 bsw17 bsw18 bsw19 bsw20 bsw21 bsw22 bsw23 bsw24 bsw25 bsw26 bsw27 bsw28 bsw29 bdsel0 bdsel1 bdsel2 bdsel3 baz btrk] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
* each controller output through the output resistance of a small stdcell (as adc_dc)
rsw0 bsw0 sw0 1k
rsw1 bsw1 sw1 1k
rsw2 bsw2 sw2 1k
rsw3 bsw3 sw3 1k
rsw4 bsw4 sw4 1k
rsw5 bsw5 sw5 1k
rsw6 bsw6 sw6 1k
rsw7 bsw7 sw7 1k
rsw8 bsw8 sw8 1k
rsw9 bsw9 sw9 1k
rsw10 bsw10 sw10 1k
rsw11 bsw11 sw11 1k
rsw12 bsw12 sw12 1k
rsw13 bsw13 sw13 1k
rsw14 bsw14 sw14 1k
rsw15 bsw15 sw15 1k
rsw16 bsw16 sw16 1k
rsw17 bsw17 sw17 1k
rsw18 bsw18 sw18 1k
rsw19 bsw19 sw19 1k
rsw20 bsw20 sw20 1k
rsw21 bsw21 sw21 1k
rsw22 bsw22 sw22 1k
rsw23 bsw23 sw23 1k
rsw24 bsw24 sw24 1k
rsw25 bsw25 sw25 1k
rsw26 bsw26 sw26 1k
rsw27 bsw27 sw27 1k
rsw28 bsw28 sw28 1k
rsw29 bsw29 sw29 1k
rdsel0 bdsel0 dsel0 1k
rdsel1 bdsel1 dsel1 1k
rdsel2 bdsel2 dsel2 1k
rdsel3 bdsel3 dsel3 1k
raz baz az 1k
rtrk btrk trk 1k
* the clock generator and its loads
xcg clk trk stb mena menb men cksw ck1 ck2 vdd_ck 0 ash_clkgen
xlck ckq cksw vdd_st 0 sg13g2_buf_4
ccksw cksw 0 20f
* the break and make nets' route across the drivers, as ash_adc estimates them
xw_mena mena 0 cparasitic c=40f
xw_menb menb 0 cparasitic c=40f
xw_men men 0 cparasitic c=40f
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
xdr vdd_dr 0 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 dsel0 dsel1 dsel2 dsel3 cmp cmpv mena menb men az trk
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ aze trke ash_swdrv
xcore vinp vinn refp refn vcm sn1 sn2 out1 out2
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ vdd_co 0 ash_core
* 1 GOhm from every node to ground: without it the operating point failed at ss_cold (no
* gmin or source stepping converged); against the core's 4 pF plates it is a 4 ms time constant
.options rshunt=1e9
.control
set filetype=binary
save v(clk) v(cksw) v(stb) v(men) v(mena) v(menb) v(aze) v(trke) v(cmpv) v(ck1) v(ck2) v(s_rp_ref) v(s_rp_tv) v(s_p_join) v(s_rp_tn) v(s_rp_bo) v(s_rp_bv) v(s_sp_vin) v(s_sp_tv) v(s_sp_tn) v(s_sp_bv) v(s_sp_bd) v(s_sp_bx) v(s_ip_tn) v(s_ip_bo) v(s_ip_tv) v(s_ip_bv) v(s_rc_ref) v(s_rc_tv) v(s_c_join) v(s_rc_tc) v(s_rc_bv) v(s_rc_bo) v(s_sc_vin) v(s_sc_tv) v(s_sc_tc) v(s_sc_bv) v(s_sc_bd) v(s_sc_bx) v(s_sc_bo) v(s_ic_tc) v(s_ic_bo) v(s_ic_tv) v(s_ic_bv) v(s_cn_v) v(s_rst) v(s_rp_refb) v(s_rp_tvb) v(s_p_joinb) v(s_rp_tnb) v(s_rp_bob) v(s_rp_bvb) v(s_sp_vinb) v(s_sp_tvb) v(s_sp_tnb) v(s_sp_bvb) v(s_sp_bdb) v(s_sp_bxb) v(s_ip_tnb) v(s_ip_bob) v(s_ip_tvb) v(s_ip_bvb) v(s_rc_refb) v(s_rc_tvb) v(s_c_joinb) v(s_rc_tcb) v(s_rc_bvb) v(s_rc_bob) v(s_sc_vinb) v(s_sc_tvb) v(s_sc_tcb) v(s_sc_bvb) v(s_sc_bdb) v(s_sc_bxb) v(s_sc_bob) v(s_ic_tcb) v(s_ic_bob) v(s_ic_tvb) v(s_ic_bvb) v(s_cn_vb) v(s_rstb) v(cmp) v(sw0) v(sw1) v(sw2) v(sw3) v(sw4) v(sw5) v(sw6) v(sw7) v(sw8) v(sw9) v(sw10) v(sw11) v(sw12) v(sw13) v(sw14) v(sw15) v(sw16) v(sw17) v(sw18) v(sw19) v(sw20) v(sw21) v(sw22) v(sw23) v(sw24) v(sw25) v(sw26) v(sw27) v(sw28) v(sw29) v(dsel0) v(dsel1) v(dsel2) v(dsel3) v(az) v(trk) v(vdd_ck) vck#branch vdr#branch
tran 50p 1453n 0 0.5n
meas tran ick avg vck#branch from=5n to=1433n
meas tran idr avg vdr#branch from=5n to=1433n
if ick < 0
  let p_clk = -ick * v(vdd_ck)[0] * 1e6
  echo "p_clk_uw = $&p_clk"
end
if idr < 0
  let p_drv = -idr * v(vdd_ck)[0] * 1e6
  echo "p_drv_uw = $&p_drv"
end
write edge.raw v(clk) v(cksw) v(stb) v(men) v(mena) v(menb) v(aze) v(trke) v(cmpv) v(ck1) v(ck2) v(s_rp_ref) v(s_rp_tv) v(s_p_join) v(s_rp_tn) v(s_rp_bo) v(s_rp_bv) v(s_sp_vin) v(s_sp_tv) v(s_sp_tn) v(s_sp_bv) v(s_sp_bd) v(s_sp_bx) v(s_ip_tn) v(s_ip_bo) v(s_ip_tv) v(s_ip_bv) v(s_rc_ref) v(s_rc_tv) v(s_c_join) v(s_rc_tc) v(s_rc_bv) v(s_rc_bo) v(s_sc_vin) v(s_sc_tv) v(s_sc_tc) v(s_sc_bv) v(s_sc_bd) v(s_sc_bx) v(s_sc_bo) v(s_ic_tc) v(s_ic_bo) v(s_ic_tv) v(s_ic_bv) v(s_cn_v) v(s_rst) v(s_rp_refb) v(s_rp_tvb) v(s_p_joinb) v(s_rp_tnb) v(s_rp_bob) v(s_rp_bvb) v(s_sp_vinb) v(s_sp_tvb) v(s_sp_tnb) v(s_sp_bvb) v(s_sp_bdb) v(s_sp_bxb) v(s_ip_tnb) v(s_ip_bob) v(s_ip_tvb) v(s_ip_bvb) v(s_rc_refb) v(s_rc_tvb) v(s_c_joinb) v(s_rc_tcb) v(s_rc_bvb) v(s_rc_bob) v(s_sc_vinb) v(s_sc_tvb) v(s_sc_tcb) v(s_sc_bvb) v(s_sc_bdb) v(s_sc_bxb) v(s_sc_bob) v(s_ic_tcb) v(s_ic_bob) v(s_ic_tvb) v(s_ic_bvb) v(s_cn_vb) v(s_rstb) v(cmp) v(sw0) v(sw1) v(sw2) v(sw3) v(sw4) v(sw5) v(sw6) v(sw7) v(sw8) v(sw9) v(sw10) v(sw11) v(sw12) v(sw13) v(sw14) v(sw15) v(sw16) v(sw17) v(sw18) v(sw19) v(sw20) v(sw21) v(sw22) v(sw23) v(sw24) v(sw25) v(sw26) v(sw27) v(sw28) v(sw29) v(dsel0) v(dsel1) v(dsel2) v(dsel3) v(az) v(trk)
.endc
.end
