* comp: comparator, autozero from a saturated decision, then +-0.4 mV
* phase edges Ek = 2 ns + k x 71.4 ns

.param vcmv={vdd/2}

* supplies: comparator on vddc, bench on vddb
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}

* analog ground through 100 Ohm
vcms cms 0 {vcmv}
rvcm cms vcm 100

* preamp bias: a copy of vbc's diode
ibias vddb vb 10u
xmbias vb vb 0 0 sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* op-amp-like sources, 1 kOhm, 4 pF
vdp sp cms pwl(0 -0.2 217.2n -0.2 218.2n 0.2m 360n 0.2m 361n 0.2 502.8n 0.2 503.8n -0.2m)
vdn sn cms pwl(0 0.2 217.2n 0.2 218.2n -0.2m 360n -0.2m 361n -0.2 502.8n -0.2 503.8n 0.2m)
rsp sp inp 1k
rsn sn inn 1k
csp inp 0 4p
csn inn 0 4p

* controls: complements through kit inverters
vazn azn 0 pwl(0 0 73.35n 0 73.45n {vdd} 147.75n {vdd} 147.85n 0 216.15n 0 216.25n {vdd}
+ 290.55n {vdd} 290.65n 0 358.95n 0 359.05n {vdd} 433.35n {vdd} 433.45n 0 501.75n 0 501.85n {vdd})
vtrkn trkn 0 pwl(0 {vdd} 76.35n {vdd} 76.45n 0 144.75n 0 144.85n {vdd} 219.15n {vdd} 219.25n 0
+ 287.55n 0 287.65n {vdd} 361.95n {vdd} 362.05n 0 430.35n 0 430.45n {vdd} 504.75n {vdd} 504.85n 0
+ 573.15n 0 573.25n {vdd})
vstbn stbn 0 pwl(0 {vdd} 144.75n {vdd} 144.85n 0 180.45n 0 180.55n {vdd} 287.55n {vdd} 287.65n 0
+ 323.25n 0 323.35n {vdd} 430.35n {vdd} 430.45n 0 466.05n 0 466.15n {vdd} 573.15n {vdd} 573.25n 0
+ 608.85n 0 608.95n {vdd})
xdaz az azn vddb 0 sg13g2_inv_1
xdtrk trk trkn vddb 0 sg13g2_inv_1
xdstb stb stbn vddb 0 sg13g2_inv_1

xdut inp inn az trk stb q qb valid vcm vb vddc 0 ash_comp

* next stage: kit buffer, 20 fF
xlq lq q vddb 0 sg13g2_buf_2
xlqb lqb qb vddb 0 sg13g2_buf_2
xlv lv valid vddb 0 sg13g2_buf_2
cq q 0 20f
cqb qb 0 20f
cv valid 0 20f

.control
* die offsets, 2 mV each
alter @n.xdut.xpre.xm1.nsg13_lv_nmos[delvto] = 2m
alter @n.xdut.xlat.xm1.nsg13_lv_nmos[delvto] = 2m
save v(q) v(valid) v(stb) v(az) v(trk) v(vddc) v(xdut.p1) v(xdut.p2) vddc#branch
tran 20p 614n 0 0.5n
meas tran vddv find v(vddc) at=1n > /dev/null
let vh = 0.9 * vddv
let vl = 0.1 * vddv
let vm = 0.5 * vddv

* az and trk never together
let ovl = vecmax(v(az) * v(trk)) / (vddv * vddv)
let ctl_ok = ovl lt 0.25
echo "ctl_ok = $&ctl_ok"

* saturated decisions and their hold
meas tran qs1 find v(q) at=174.8n > /dev/null
meas tran qh1 find v(q) at=216n > /dev/null
meas tran qs2 find v(q) at=460.4n > /dev/null
meas tran qh2 find v(q) at=501.6n > /dev/null
let dec_sat_neg = qs1 gt vm
let dec_sat_pos = qs2 gt vm
echo "dec_sat_neg = $&dec_sat_neg"
echo "dec_sat_pos = $&dec_sat_pos"

* +0.4 mV: q rises
meas tran qp0 find v(q) at=287.6n > /dev/null
meas tran qp1 find v(q) at=317.6n > /dev/null
let dec_pos = qp1 gt vm
echo "dec_pos = $&dec_pos"
let tres_p = -1
if (qp0 lt vl) and (qp1 gt vh)
  meas tran tres_p trig v(stb) val=vm rise=1 td=285n targ v(q) val=vh rise=1 td=285n > /dev/null
end
* -0.4 mV: q falls
meas tran qn0 find v(q) at=573.2n > /dev/null
meas tran qn1 find v(q) at=603.2n > /dev/null
let dec_neg = qn1 gt vm
echo "dec_neg = $&dec_neg"
let tres_n = -1
if (qn0 gt vh) and (qn1 lt vl)
  meas tran tres_n trig v(stb) val=vm rise=1 td=570n targ v(q) val=vl fall=1 td=570n > /dev/null
end
if tres_p gt 0
  let t_res_pos_ns = tres_p * 1e9
  echo "t_res_pos_ns = $&t_res_pos_ns"
end
if tres_n gt 0
  let t_res_neg_ns = tres_n * 1e9
  echo "t_res_neg_ns = $&t_res_neg_ns"
end
* t_resolve: both signs right
if (ctl_ok gt 0.5) and (tres_p gt 0) and (tres_n gt 0) and (tres_p lt 35n) and (tres_n lt 35n) and (dec_sat_neg lt 0.5) and (dec_sat_pos gt 0.5)
  let t_resolve_ns = 1e9 * ((tres_p gt tres_n) * tres_p + (tres_p le tres_n) * tres_n)
  echo "t_resolve_ns = $&t_resolve_ns"
end

* q held through autozero
let hold_ok = (qh1 lt vl) and (qs1 lt vl) and (qh2 gt vh) and (qs2 gt vh)
echo "hold_ok = $&hold_ok"

* valid around the +0.4 mV strobe
meas tran vv0 find v(valid) at=287n > /dev/null
meas tran vvmin min v(valid) from=287.6n to=292.6n > /dev/null
meas tran vv2 find v(valid) at=317.6n > /dev/null
if (vv0 gt vh) and (vvmin lt vl) and (vv2 gt vh)
  meas tran tvf trig v(stb) val=vm rise=1 td=285n targ v(valid) val=vm fall=1 td=285n > /dev/null
  meas tran tvr trig v(stb) val=vm rise=1 td=285n targ v(valid) val=vm rise=1 td=285n > /dev/null
  let valid_fall_ns = tvf * 1e9
  let valid_rise_ns = tvr * 1e9
  echo "valid_fall_ns = $&valid_fall_ns"
  echo "valid_rise_ns = $&valid_rise_ns"
end

* tau_az: preamp decay after +0.4 V
meas tran vz1p find v(xdut.p1) at=445.4n > /dev/null
meas tran vz1n find v(xdut.p2) at=445.4n > /dev/null
meas tran vz2p find v(xdut.p1) at=455.4n > /dev/null
meas tran vz2n find v(xdut.p2) at=455.4n > /dev/null
meas tran vzfp find v(xdut.p1) at=501.6n > /dev/null
meas tran vzfn find v(xdut.p2) at=501.6n > /dev/null
let ra = (vz1p - vz1n - vzfp + vzfn) / (vz2p - vz2n - vzfp + vzfn)
if ra gt 1.01
  let tau_az_ns = 10 / ln(ra)
  echo "tau_az_ns = $&tau_az_ns"
end

* mean supply current
meas tran iavg avg vddc#branch from=73.4n to=614n > /dev/null
let i_comp_ua = -iavg * 1e6
let p_comp_uw = i_comp_ua * vddv
echo "i_comp_ua = $&i_comp_ua"
echo "p_comp_uw = $&p_comp_uw"
.endc
.end
