* ash_adc: analog macro, controller outside
.subckt ash_adc VINP VINN REFP REFN VCM IBIAS CLK
+ SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11
+ SW12 SW13 SW14 SW15 SW16 SW17 SW18 SW19 SW20 SW21 SW22 SW23
+ SW24 SW25 SW26 SW27 SW28 SW29
+ DSEL0 DSEL1 DSEL2 DSEL3 AZ TRK CKSW CMP CMPV VDD VSS
* capacitor core
xcore VINP VINN REFP REFN VCM sn1 sn2 outp outn
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb
+ s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb
+ s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb
+ s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb
+ s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb
+ s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ VDD VSS ash_core
* op-amp, its CMFB, bias
xota sn2 sn1 outp outn vctrl vcmref vbn vbp VDD VSS ash_ota
xcmfb outp outn VCM vctrl vcmref ck1 ck2 VDD VSS ash_cmfb
xbias IBIAS vbn vbp vbc VDD VSS ash_bias
* comparator, inputs crossed
xcomp outn outp aze trke stb CMP cmpb CMPV VCM vbc VDD VSS ash_comp
* phase edge, CMFB clocks
xclk CLK TRK stb mena menb men CKSW ck1 ck2 VDD VSS ash_clkgen
xdrv VDD VSS
+ SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11
+ SW12 SW13 SW14 SW15 SW16 SW17 SW18 SW19 SW20 SW21 SW22 SW23
+ SW24 SW25 SW26 SW27 SW28 SW29 DSEL0 DSEL1 DSEL2 DSEL3 CMP CMPV mena
+ menb men AZ TRK
+ s_rp_ref s_rp_refb s_rp_tv s_rp_tvb s_p_join s_p_joinb s_rp_tn s_rp_tnb s_rp_bo s_rp_bob s_rp_bv s_rp_bvb
+ s_sp_vin s_sp_vinb s_sp_tv s_sp_tvb s_sp_tn s_sp_tnb s_sp_bv s_sp_bvb s_sp_bd s_sp_bdb s_sp_bx s_sp_bxb
+ s_ip_tn s_ip_tnb s_ip_bo s_ip_bob s_ip_tv s_ip_tvb s_ip_bv s_ip_bvb s_rc_ref s_rc_refb s_rc_tv s_rc_tvb
+ s_c_join s_c_joinb s_rc_tc s_rc_tcb s_rc_bv s_rc_bvb s_rc_bo s_rc_bob s_sc_vin s_sc_vinb s_sc_tv s_sc_tvb
+ s_sc_tc s_sc_tcb s_sc_bv s_sc_bvb s_sc_bd s_sc_bdb s_sc_bx s_sc_bxb s_sc_bo s_sc_bob s_ic_tc s_ic_tcb
+ s_ic_bo s_ic_bob s_ic_tv s_ic_tvb s_ic_bv s_ic_bvb s_cn_v s_cn_vb s_rst s_rstb
+ aze trke ash_swdrv
* estimated wire loads on the nets between blocks (routing across the macro, ~0.2 fF/um)
xw_cmp CMP VSS cparasitic c=30f
xw_cmpv CMPV VSS cparasitic c=30f
xw_stb stb VSS cparasitic c=20f
xw_aze aze VSS cparasitic c=20f
xw_trke trke VSS cparasitic c=20f
xw_ck1 ck1 VSS cparasitic c=20f
xw_ck2 ck2 VSS cparasitic c=20f
xw_cksw CKSW VSS cparasitic c=20f
xw_mena mena VSS cparasitic c=40f
xw_menb menb VSS cparasitic c=40f
xw_men men VSS cparasitic c=40f
xw_vctrl vctrl VSS cparasitic c=10f
xw_vbc vbc VSS cparasitic c=20f
xw_vbn vbn VSS cparasitic c=20f
xw_vbp vbp VSS cparasitic c=20f
.ends ash_adc
