* comp_noise: Ashledger's comparator, input-referred noise estimate from .noise (an estimate: ngspice's
* devices are silent in transient, and it has no periodic noise analysis)
*
* The comparator's noise at a decision has two parts, each frozen at a switch edge:
*   track: the latch-side plates l1/l2 float in a convert phase, so the latch sees the preamp's output
*          noise (through Coos) at the strobe: v(l1,l2) with trk high, integrated
*   autozero: when the clamps open, the noise across the two Coos, v(p1,l1) - v(p2,l2) with az high,
*          is stored (read through two noiseless bench-only probes that load nothing)
* Both are referred to the input by the low-frequency gain from the comparator's input to v(l1,l2) in
* the convert configuration. The integral runs from 100 kHz: the autozero cancels what is slower than
* one or two phases. Not included (estimated in the report): the latch's own noise and the kT/C that
* trk freezes on the gates, which reaches the latch only in part before it decides.
*
* Figures: gain_latch (comparator input to latch input), noise_track_uv, noise_az_uv, noise_uv (their
* root sum), and rppd_noise_ratio: the integrated noise of a kit rppd resistor (the preamp's own
* geometry) on 1 pF against an ideal resistor of the same value on 1 pF (1 when the poly resistor makes
* its thermal noise; both are kT/C).

.param vcmv={vdd/2}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vcms cms 0 {vcmv}
rvcm cms vcm 100
ibias vddb vb 10u
xmbias vb vb 0 0 sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* op-amp-like sources at VCM, differential AC drive for the gain; their 1 kOhm is the op-amp's output
* impedance, whose noise is the op-amp's (counted in its own budget), so it is noiseless here
vdp sp cms dc 0 ac 0.5
vdn sn cms dc 0 ac 0.5 180
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
csp inp 0 4p
csn inn 0 4p

* static controls through kit inverters: convert configuration first (trk high, az low, stb low)
vazn azn 0 {vdd}
vtrkn trkn 0 0
vstbn stbn 0 {vdd}
xdaz az azn vddb 0 sg13g2_inv_1
xdtrk trk trkn vddb 0 sg13g2_inv_1
xdstb stb stbn vddb 0 sg13g2_inv_1

xdut inp inn az trk stb q qb valid vcm vb vddc 0 ash_comp
xlq lq q vddb 0 sg13g2_buf_2
xlqb lqb qb vddb 0 sg13g2_buf_2
xlv lv valid vddb 0 sg13g2_buf_2

* bench-only bleeders give the floating latch-side plates their DC level, VCM, against the latch's
* gate leakage (a 1 TOhm bleeder leaves them near 0.86 V at tt). Noiseless, and with Coos their pole
* is below 100 Hz, far under the 100 kHz where the integral starts and the 1 MHz of the gain
rbl1 xdut.l1 vcm 10G noisy=0
rbl2 xdut.l2 vcm 10G noisy=0


* probes of the voltage across each Coos (bench only: noiseless, infinite input impedance)
eco1 dco1 0 xdut.p1 xdut.l1 1
eco2 dco2 0 xdut.p2 xdut.l2 1

* resistor noise check: the preamp's rppd and an ideal resistor of the same value, each on 1 pF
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
* gain to the latch input, convert configuration
ac lin 1 1e6 1e6
let gain_latch = mag(v(xdut.l1) - v(xdut.l2))
echo "gain_latch = $&gain_latch"
set gls = "$&gain_latch"
* track: the latch input's noise
noise v(xdut.l1, xdut.l2) vdp dec 20 1e5 1e11
setplot noise2
let vtr = onoise_total
set vtrs = "$&vtr"
* autozero configuration
alter vazn dc = 0
alter vtrkn dc = $vddvs
op
noise v(dco1, dco2) vdp dec 20 1e5 1e11
setplot noise4
let vaz = onoise_total
let noise_track_uv = $vtrs / $gls * 1e6
let noise_az_uv = vaz / $gls * 1e6
let noise_uv = sqrt(noise_track_uv^2 + noise_az_uv^2)
echo "noise_track_uv = $&noise_track_uv"
echo "noise_az_uv = $&noise_az_uv"
echo "noise_uv = $&noise_uv"
* poly resistor noise check
noise v(rc) vrt dec 20 1e3 1e12
setplot noise6
let nrppd = onoise_total
set nrs = "$&nrppd"
noise v(ri) vrt dec 20 1e3 1e12
setplot noise8
let rppd_noise_ratio = ($nrs / onoise_total)^2
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
