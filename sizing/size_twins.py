#!/usr/bin/env python3
"""Top-plate twins of ash_core: each pad's load against the TG it stands in for.

C_rc's top carries a twin of sc_vin and C_sc's top a twin of rc_ref, so that both tops see the same
switch load. A twin is an NMOS and a PMOS held off, half the TG's width, drain and source on the plate.
An .ac at 1 MHz (ngspice) reads each plate-side load at 0.6 V against its TG
(far end 0.1 V above vcm) at tt, ss_cold, ss_hot and ff_cold; NG and KF are the finger count and width
factor ash_core uses.

Usage: python3 sizing/size_twins.py   (writes build/twins/, prints fF)
"""
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK}/ihp-sg13g2/libs.tech/ngspice"
CORNERS = {"tt": ("mos_tt", 27, 1.2), "ss_cold": ("mos_ss", 0, 1.14),
           "ss_hot": ("mos_ss", 105, 1.14), "ff_cold": ("mos_ff", 0, 1.26)}
# twin: (TG width um, TG fingers, pad fingers, width factor)
TWINS = {"sc_vin": (160, 28, 28, 0.99), "rc_ref": (11.5, 2, 4, 1.0)}

DECK = """* twin against its TG
.lib {models}/models/cornerMOSlv.lib {mos}
.temp {temp}
.param vdd={vdd}
.include {root}/cells/ash_tg.spice
vdd vdd 0 {vdd}
vfar far 0 {vfar}
v1 p1 0 dc {vcm} ac 1
v3 p3 0 dc {vcm} ac 1
x1 p1 far 0 vdd vdd 0 ash_tg wn={w}u wp={w2}u nf={nf}
x3n p3 0 p3 0 sg13_lv_nmos w={wh}u l=0.13u ng={ng} ad={adn}p pd={pdn}u as=0 ps=0
x3p p3 vdd p3 vdd sg13_lv_pmos w={wp}u l=0.13u ng={ng} ad={adp}p pd={pdp}u as=0 ps=0
.control
ac lin 1 1meg 1meg
let c1 = -imag(i(v1))/(2*pi*1e6)*1e15
let c3 = -imag(i(v3))/(2*pi*1e6)*1e15
echo "tg = $&c1"
echo "twin = $&c3"
.endc
.end
"""


def load(corner, w, nf, ng, kf):
    mos, temp, vdd = CORNERS[corner]
    d = os.path.join(ROOT, "build", "twins")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        for o in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            f.write(f"osdi {MODELS}/osdi/{o}.osdi\n")
        f.write("set ng_nomodcheck\n")
    deck = DECK.format(models=MODELS, mos=mos, temp=temp, vdd=vdd, root=ROOT, vcm=vdd / 2,
                       vfar=vdd / 2 + 0.1, w=w, w2=2 * w, nf=nf, ng=ng, wh=kf * w / 2, wp=kf * w,
                       adn=kf * w * 0.19, pdn=kf * (w + nf * 0.38), adp=kf * 2 * w * 0.19,
                       pdp=kf * (2 * w + nf * 0.38))
    path = os.path.join(d, f"twin_{corner}_{w}.sp")
    open(path, "w").write(deck)
    out = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True).stdout
    vals = dict(l.split(" = ") for l in out.splitlines() if l.startswith(("tg =", "twin =")))
    if set(vals) != {"tg", "twin"}:
        raise SystemExit(f"size_twins: ngspice printed no loads for {path}")
    return float(vals["tg"]), float(vals["twin"])


def main():
    for name, (w, nf, ng, kf) in TWINS.items():
        for corner in CORNERS:
            tg, tw = load(corner, w, nf, ng, kf)
            print(f"{name:7s} {corner:8s} TG {tg:8.2f} fF  twin {tw:8.2f} fF  diff {tw - tg:+.2f} fF")


if __name__ == "__main__":
    main()
