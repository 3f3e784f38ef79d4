* comp_noise: comparator's input-referred noise, an estimate from .noise
* no transient noise in ngspice: four .noise parts
* from 100 kHz: autozero cancels slower

.param vcmv={vdd/2}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vcms cms 0 {vcmv}
rvcm cms vcm 100
* preamp bias: a copy of vbc's diode
ibias vddb vb 10u
xmbias vb vb 0 0 sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* op-amp-like sources, noiseless 1 kOhm
vdp sp cms dc 0 ac 0.5
vdn sn cms dc 0 ac 0.5 180
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
csp inp 0 4p
csn inn 0 4p
* input current probes
vip inp ip 0
vin inn in 0

* static controls, convert first
vazn azn 0 {vdd}
vtrkn trkn 0 0
vstbn stbn 0 {vdd}
xdaz az azn vddb 0 sg13g2_inv_1
xdtrk trk trkn vddb 0 sg13g2_inv_1
xdstb stb stbn vddb 0 sg13g2_inv_1

xdut ip in az trk stb q qb valid vcm vb vddc 0 ash_comp
xlq lq q vddb 0 sg13g2_buf_2
xlqb lqb qb vddb 0 sg13g2_buf_2
xlv lv valid vddb 0 sg13g2_buf_2

* 10 GOhm bleeders: DC of floating nodes
rbl1 xdut.l1 vcm 10G noisy=0
rbl2 xdut.l2 vcm 10G noisy=0
rbg1 xdut.g1 vcm 10G noisy=0
rbg2 xdut.g2 vcm 10G noisy=0
* gate capacitance probes, off but for C_g
igp 0 xdut.g1 dc 0 ac 0
ign 0 xdut.g2 dc 0 ac 0 180

* voltage across each Coos
eco1 dco1 0 xdut.p1 xdut.l1 1
eco2 dco2 0 xdut.p2 xdut.l2 1

* latch alone, strobed at 1 ns
vll ll 0 {vcmv}
vstln stln 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xdstl stl stln vddb 0 sg13g2_inv_1
xlt ll ll stl qlt qblt vlt vddb 0 ash_latch

* rppd against ideal resistor
vrt rt 0 0 ac 1
xrpc rt rc vss_r rppd w=0.5u l=202u
vssr vss_r 0 0
crc rc 0 1p
rid rt ri 105k
cri ri 0 1p

.control
op
let vddv = v(vddc)
set vddvs = "$&vddv"
* gain to latch input, input load
ac lin 1 1e6 1e6
let gain_latch = mag(v(xdut.l1) - v(xdut.l2))
echo "gain_latch = $&gain_latch"
set gls = "$&gain_latch"
let c_in_pf = imag(i(vip) / v(ip)) / (2 * pi * 1e6) * 1e12
echo "c_in_pf = $&c_in_pf"
* preamp pole, gate to latch
ac dec 20 1e5 1e10
let hgl = mag((v(xdut.l1) - v(xdut.l2)) / (v(xdut.g1) - v(xdut.g2)))
let h3 = hgl[0] / sqrt(2)
let f3 = -1
meas ac f3 when hgl=$&h3 fall=1 > /dev/null
set tps = "-1"
if f3 gt 0
  let tau_pre_ns = 1e9 / (2 * pi * f3)
  set tps = "$&tau_pre_ns"
  echo "tau_pre_ns = $&tau_pre_ns"
end
* track: noise at the latch input
noise v(xdut.l1, xdut.l2) vdp dec 20 1e5 1e11
* integrated totals: the current plot
let vtr = onoise_total
set vtrs = "$&vtr"
* autozero: noise Coos stores
alter vazn dc = 0
alter vtrkn dc = $vddvs
op
noise v(dco1, dco2) vdp dec 20 1e5 1e11
let vaz = onoise_total
set vazs = "$&vaz"
* hold: gate capacitance C_g per side
alter vazn dc = $vddvs
op
alter @igp[acmag] = 1
alter @ign[acmag] = 1
ac lin 1 1e6 1e6
let c_gate_ff = 2 / (2 * pi * 1e6 * mag(v(xdut.g1) - v(xdut.g2))) * 1e15
set cgs = "$&c_gate_ff"
echo "c_gate_ff = $&c_gate_ff"
alter @igp[acmag] = 0
alter @ign[acmag] = 0
* rppd check; kT from kT/C
noise v(rc) vrt dec 20 1e3 1e12
let nrppd = onoise_total
set nrs = "$&nrppd"
noise v(ri) vrt dec 20 1e3 1e12
let rppd_noise_ratio = ($nrs / onoise_total)^2
echo "rppd_noise_ratio = $&rppd_noise_ratio"
let kt = onoise_total^2 * 1e-12
set kts = "$&kt"
* latch: integral of gm until regeneration
save v(stl) v(xlt.a) @n.xlt.xm1.nsg13_lv_nmos[gm] @n.xlt.xm5.nsg13_lv_pmos[vth]
tran 5p 6n
let vm = $vddvs / 2
let tst = -1
let tend = -1
meas tran tst when v(stl)=$&vm rise=1 > /dev/null
meas tran vtp find @n.xlt.xm5.nsg13_lv_pmos[vth] at=1n > /dev/null
let vend = $vddvs - vtp
meas tran tend when v(xlt.a)=$&vend fall=1 > /dev/null
let t_int = tend - tst
if (tst gt 0) and (tend gt 0) and (t_int gt 0)
  meas tran gmi integ @n.xlt.xm1.nsg13_lv_nmos[gm] from=$&tst to=$&tend > /dev/null
  let t_int_ns = t_int * 1e9
  echo "t_int_ns = $&t_int_ns"
  let noise_track_uv = $vtrs / $gls * 1e6
  let noise_az_uv = $vazs / $gls * 1e6
  let noise_latch_uv = sqrt(4 * $kts / gmi) / $gls * 1e6
  let noise_gate_uv = sqrt(2 * $kts / ($cgs * 1e-15)) * (1 - exp(-t_int_ns / $tps)) * 1e6
  echo "noise_track_uv = $&noise_track_uv"
  echo "noise_az_uv = $&noise_az_uv"
  echo "noise_latch_uv = $&noise_latch_uv"
  if $tps gt 0
    echo "noise_gate_uv = $&noise_gate_uv"
    let noise_uv = sqrt(noise_track_uv^2 + noise_az_uv^2 + noise_gate_uv^2 + noise_latch_uv^2)
    echo "noise_uv = $&noise_uv"
  end
end
.endc
.end
