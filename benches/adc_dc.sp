Ashledger adc_dc: the whole converter on transistors, six DC inputs back to back
* ash_adc on transistors, ash_ctrl through d_cosim; meas/adc_dc.py adds err_lsb and err_fine

* timing: CLK rises at t0 + n*T; CKSW follows 1.5 ns later
.param T = {1/14e6}
.param t0 = 20n
.param tramp = 0.5u
.param trst = 0.7u
* conversion 1 starts at CLK edge 18 (first CKSW edge after reset is edge 10, then 8 warm-up phases)
.param nc1 = 18
.param tc1 = {t0 + nc1*T}
.param tconv = {28*T}
* the six inputs (V, differential), each applied from one microsecond before its conversion
.param v1 = -0.35 v2 = -0.21 v3 = -0.07 v4 = 0.07 v5 = 0.21 v6 = 0.35

* supply, references and analog ground: ramps from zero, then steady
* VDD through a bond wire and the package (N8): 1.5 nH and 0.1 Ohm for a 1.5 mm wire, 1 nH and
* 0.4 Ohm for the package lead, the board and its decoupling; the macro's own VDD pin sees the rest
vdd_src vdd_s 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_s vdd_w 0.5
lvdd vdd_w vdd 2.5n
vrefp_src refp_s 0 pwl(0 0 {tramp} {vdd/2+0.2})
vrefn_src refn_s 0 pwl(0 0 {tramp} {vdd/2-0.2})
vcm_src vcm_s 0 pwl(0 0 {tramp} {vdd/2})
rrefp refp_s REFP 100
rrefn refn_s REFN 100
rvcm vcm_s VCM 100
* bias current from the supply into the pin (10 uA)
ibias vdd IBIAS 10u

* input: each side through the source resistance the datasheet states (N2)
.param rsrc = 100
vinp_src vinp_s 0 pwl(0 0 {tramp} {vdd/2+v1/2}
+ {tc1+1*tconv-1u} {vdd/2+v1/2} {tc1+1*tconv-1u+1n} {vdd/2+v2/2}
+ {tc1+2*tconv-1u} {vdd/2+v2/2} {tc1+2*tconv-1u+1n} {vdd/2+v3/2}
+ {tc1+3*tconv-1u} {vdd/2+v3/2} {tc1+3*tconv-1u+1n} {vdd/2+v4/2}
+ {tc1+4*tconv-1u} {vdd/2+v4/2} {tc1+4*tconv-1u+1n} {vdd/2+v5/2}
+ {tc1+5*tconv-1u} {vdd/2+v5/2} {tc1+5*tconv-1u+1n} {vdd/2+v6/2})
vinn_src vinn_s 0 pwl(0 0 {tramp} {vdd/2-v1/2}
+ {tc1+1*tconv-1u} {vdd/2-v1/2} {tc1+1*tconv-1u+1n} {vdd/2-v2/2}
+ {tc1+2*tconv-1u} {vdd/2-v2/2} {tc1+2*tconv-1u+1n} {vdd/2-v3/2}
+ {tc1+3*tconv-1u} {vdd/2-v3/2} {tc1+3*tconv-1u+1n} {vdd/2-v4/2}
+ {tc1+4*tconv-1u} {vdd/2-v4/2} {tc1+4*tconv-1u+1n} {vdd/2-v5/2}
+ {tc1+5*tconv-1u} {vdd/2-v5/2} {tc1+5*tconv-1u+1n} {vdd/2-v6/2})
rinp vinp_s VINP {rsrc}
rinn vinn_s VINN {rsrc}

* clock: 14 MHz from a kit inverter
vclk_src clkr 0 pulse({vdd} 0 {t0} 100p 100p {T/2-100p} {T})
xclkdrv CLK clkr vdd_s 0 sg13g2_inv_4

* the run: to the sixth code's DRDY and 2 phases more
* reltol 1e-3 for this bench alone (the other benches keep the sign-off's 1e-4): the first conversion
* at reltol 1e-3 and 1e-4 gave residues within 0.07 mV (0.09 LSB) after all 28 phases, with 2.4 times
* fewer minutes (Ashledger design notes, 'The whole converter'); steps of at most 1 ns: at 2 ns,
* six of eight mismatch runs stopped with 'timestep too small' at a clock edge, at 1 ns one of the
* six (design notes, 'Timestep too small at the clock edges')
.options reltol=1e-3
.tran 1n {tc1+6*tconv+2*T} 0 1n
* the timing parameters, for the measurements below (.control does not see .param)
vp_tc1 p_tc1 0 {tc1}
vp_tconv p_tconv 0 {tconv}
vp_t p_t 0 {T}

* the macro
.include $ROOT/cells/ash_comp.spice
.include $ROOT/cells/ash_adc.spice
xadc VINP VINN REFP REFN VCM IBIAS CLK
+ SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 SW19
+ SW20 SW21 SW22 SW23 SW24 SW25 SW26 SW27 SW28 SW29
+ DSEL0 DSEL1 DSEL2 DSEL3 AZ TRK CKSW CMP CMPV vdd 0 ash_adc

* the controller through d_cosim
* reset and test pin from the bench, with the macro's signals into the digital side
vrst_src rsta 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
vtst_src tsta 0 0
* the controller's clock buffer, as in the edge bench
xlck ckq CKSW vdd 0 sg13g2_buf_4
aadc [ckq rsta CMP tsta] [dcksw drst dcmp dtst] bridge_in
.model bridge_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
* ports MSB first: din = {test, cmp, rst_n, cksw}; sw_o[29:0]; st_o = {unc, drdy, dout[9:0], trk, az, dsel[3:0]}
actrl [dtst dcmp drst dcksw]
+ [dsw29 dsw28 dsw27 dsw26 dsw25 dsw24 dsw23 dsw22 dsw21 dsw20 dsw19 dsw18 dsw17 dsw16 dsw15
+  dsw14 dsw13 dsw12 dsw11 dsw10 dsw9 dsw8 dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0
+  dunc ddrdy dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtrk daz dds3 dds2 dds1 dds0] ash_ctrl
* clock-to-output of the controller's registers: dfrbpq_1 in the kit's Liberty at this supply
.param tco = {vdd < 1.17 ? 400e-12 : (vdd > 1.23 ? 200e-12 : 260e-12)}
.model ash_ctrl d_cosim simulation="$ROOT/build/cosim/ash_ctrl_cosim.so" delay={tco}
aout [dsw0 dsw1 dsw2 dsw3 dsw4 dsw5 dsw6 dsw7 dsw8 dsw9 dsw10 dsw11 dsw12 dsw13 dsw14 dsw15 dsw16
+ dsw17 dsw18 dsw19 dsw20 dsw21 dsw22 dsw23 dsw24 dsw25 dsw26 dsw27 dsw28 dsw29 dds0 dds1 dds2 dds3 daz dtrk]
+ [bsw0 bsw1 bsw2 bsw3 bsw4 bsw5 bsw6 bsw7 bsw8 bsw9 bsw10 bsw11 bsw12 bsw13 bsw14 bsw15 bsw16
+ bsw17 bsw18 bsw19 bsw20 bsw21 bsw22 bsw23 bsw24 bsw25 bsw26 bsw27 bsw28 bsw29 bds0 bds1 bds2 bds3 baz btrk]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
* each controller output drives the macro through the output resistance of a small stdcell
rsw0 bsw0 SW0 1k
rsw1 bsw1 SW1 1k
rsw2 bsw2 SW2 1k
rsw3 bsw3 SW3 1k
rsw4 bsw4 SW4 1k
rsw5 bsw5 SW5 1k
rsw6 bsw6 SW6 1k
rsw7 bsw7 SW7 1k
rsw8 bsw8 SW8 1k
rsw9 bsw9 SW9 1k
rsw10 bsw10 SW10 1k
rsw11 bsw11 SW11 1k
rsw12 bsw12 SW12 1k
rsw13 bsw13 SW13 1k
rsw14 bsw14 SW14 1k
rsw15 bsw15 SW15 1k
rsw16 bsw16 SW16 1k
rsw17 bsw17 SW17 1k
rsw18 bsw18 SW18 1k
rsw19 bsw19 SW19 1k
rsw20 bsw20 SW20 1k
rsw21 bsw21 SW21 1k
rsw22 bsw22 SW22 1k
rsw23 bsw23 SW23 1k
rsw24 bsw24 SW24 1k
rsw25 bsw25 SW25 1k
rsw26 bsw26 SW26 1k
rsw27 bsw27 SW27 1k
rsw28 bsw28 SW28 1k
rsw29 bsw29 SW29 1k
rds0 bds0 DSEL0 1k
rds1 bds1 DSEL1 1k
rds2 bds2 DSEL2 1k
rds3 bds3 DSEL3 1k
raz baz AZ 1k
rtrk btrk TRK 1k
* the code and DRDY, for measurement only
acode [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 ddrdy] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy] bridge_out
rl0 d0 0 1meg
rl1 d1 0 1meg
rl2 d2 0 1meg
rl3 d3 0 1meg
rl4 d4 0 1meg
rl5 d5 0 1meg
rl6 d6 0 1meg
rl7 d7 0 1meg
rl8 d8 0 1meg
rl9 d9 0 1meg
rld drdy 0 1meg

.control
save v(vdd) v(vdd_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(drdy)
+ i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src) v(refp_s) v(refn_s) v(vcm_s)
+ v(xadc.outp) v(xadc.outn) v(VCM) v(vinp_s) v(vinn_s) v(p_tc1) v(p_tconv) v(p_t)
run
let tc1 = v(p_tc1)[0]
let tconv = v(p_tconv)[0]
let tph = v(p_t)[0]
* codes: DRDY of conversion k rises at the start of phase 1 of conversion k+1; read 20 ns later
* each bit is 1 above half the final supply (0.6 V at every corner's 1.14 .. 1.26 V)
let code = (v(d0) gt 0.6) + 2*(v(d1) gt 0.6) + 4*(v(d2) gt 0.6) + 8*(v(d3) gt 0.6) + 16*(v(d4) gt 0.6) + 32*(v(d5) gt 0.6) + 64*(v(d6) gt 0.6) + 128*(v(d7) gt 0.6) + 256*(v(d8) gt 0.6) + 512*(v(d9) gt 0.6)
meas tran tr1 when v(drdy)=0.6 rise=1
meas tran tr2 when v(drdy)=0.6 rise=2
meas tran tr3 when v(drdy)=0.6 rise=3
meas tran tr4 when v(drdy)=0.6 rise=4
meas tran tr5 when v(drdy)=0.6 rise=5
meas tran tr6 when v(drdy)=0.6 rise=6
let ta = tr1+20e-9
meas tran c1 find code at=$&ta
let ta = tr2+20e-9
meas tran c2 find code at=$&ta
let ta = tr3+20e-9
meas tran c3 find code at=$&ta
let ta = tr4+20e-9
meas tran c4 find code at=$&ta
let ta = tr5+20e-9
meas tran c5 find code at=$&ta
let ta = tr6+20e-9
meas tran c6 find code at=$&ta
* the differential input each conversion sampled (its source, in its sampling phase 0)
let vdiff = v(vinp_s)-v(vinn_s)
let ta = tc1+0*tconv+tph/2
meas tran vi1 find vdiff at=$&ta
let ta = tc1+1*tconv+tph/2
meas tran vi2 find vdiff at=$&ta
let ta = tc1+2*tconv+tph/2
meas tran vi3 find vdiff at=$&ta
let ta = tc1+3*tconv+tph/2
meas tran vi4 find vdiff at=$&ta
let ta = tc1+4*tconv+tph/2
meas tran vi5 find vdiff at=$&ta
let ta = tc1+5*tconv+tph/2
meas tran vi6 find vdiff at=$&ta
* power delivered by the bench's supply, reference and analog-ground sources (the bias current is
* drawn from the supply node), averaged over conversions 2 to 6
let p = -(v(vdd_s)*i(vdd_src) + v(refp_s)*i(vrefp_src) + v(refn_s)*i(vrefn_src) + v(vcm_s)*i(vcm_src))
let ta = tc1+tconv
let tb = tc1+6*tconv
meas tran pavg avg p from=$&ta to=$&tb
* each conversion's final residue (the comparator's input, outn - outp) 1 ns before phase 27 ends,
* where b0 is decided: meas/adc_dc.py resolves each code's error below one LSB from it
let vres = v(xadc.outn)-v(xadc.outp)
let ta = tc1+1*tconv-1e-9
meas tran rs1 find vres at=$&ta
let ta = tc1+2*tconv-1e-9
meas tran rs2 find vres at=$&ta
let ta = tc1+3*tconv-1e-9
meas tran rs3 find vres at=$&ta
let ta = tc1+4*tconv-1e-9
meas tran rs4 find vres at=$&ta
let ta = tc1+5*tconv-1e-9
meas tran rs5 find vres at=$&ta
let ta = tc1+6*tconv-1e-9
meas tran rs6 find vres at=$&ta
* R7: output common mode against VCM just before the first conversion
let ta = tc1-1e-9
meas tran cm_p find v(xadc.outp) at=$&ta
meas tran cm_n find v(xadc.outn) at=$&ta
meas tran cm_v find v(VCM) at=$&ta
let cm_err = 1000*abs((cm_p+cm_n)/2-cm_v)
let pmw = 1000*pavg
echo "code_1 = $&c1"
echo "code_2 = $&c2"
echo "code_3 = $&c3"
echo "code_4 = $&c4"
echo "code_5 = $&c5"
echo "code_6 = $&c6"
echo "vin_1 = $&vi1"
echo "vin_2 = $&vi2"
echo "vin_3 = $&vi3"
echo "vin_4 = $&vi4"
echo "vin_5 = $&vi5"
echo "vin_6 = $&vi6"
echo "res_1 = $&rs1"
echo "res_2 = $&rs2"
echo "res_3 = $&rs3"
echo "res_4 = $&rs4"
echo "res_5 = $&rs5"
echo "res_6 = $&rs6"
echo "power_mw = $&pmw"
echo "cm_err_mv = $&cm_err"
.endc
.end
