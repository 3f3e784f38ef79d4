#!/usr/bin/env python3
"""Writes benches/ota_noise.sp: .noise of the op-amp in the core's networks, for the noise sum.

In every setting that model.noise.needed names, the deck prints the rms differential voltage across
each weighted capacitor, n<S>_<X>_uv, and across each pair summed, n<S>_<X>_<Y>_uv (their
covariance); en_white_nv is the op-amp's input-referred density at 10 MHz. DC feeds and switch
settings as benches/gen_ota_loop.py's.

Band 1 MHz to 100 GHz: the predictive CDS cancels what is slower than a phase or two, and the
switches' kT/C reaches past 1 GHz.

    python3 benches/gen_ota_noise.py          (writes benches/ota_noise.sp)
    python3 benches/gen_ota_noise.py --check  (exits 1 if the committed deck is stale)
"""
import argparse
import itertools
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import core_netlist, noise, settings  # noqa: E402
import gen_ota_loop as loop  # noqa: E402

OUT = os.path.join(ROOT, "benches", "ota_noise.sp")
PORTS = {"out1": "ap", "out2": "an"}
BAND = "dec 10 1meg 100g"
RSRC = 100


def node(n):
    if n in PORTS:
        return PORTS[n]
    return n if n in loop.CORE_PORTS else f"xcore.{n}"


def across(cap, caps):
    """Differential voltage across capacitor type cap: side 1 minus side 2."""
    (t1, b1, _), (t2, b2, _) = caps[cap + "1"], caps[cap + "2"]
    return f"v({node(t1)})-v({node(b1)})-v({node(t2)})+v({node(b2)})"


def deck(need):
    switches = loop.core_switches()
    _, _, caps = core_netlist.read()
    groups = [g for g, _ in settings.GROUPS]
    nets = sorted(need, key=int)
    L = []
    w = L.append
    w("* ota_noise: .noise of the op-amp in the core's networks")
    w("* written by benches/gen_ota_noise.py: edit that")
    w(".param " + " ".join(f"c_{g}=0" for g in groups))
    w(f".param rsrc={RSRC}")
    w("vdd vdd 0 {vdd}")
    w("ibias vdd ibias dc 10u")
    w("vcms vcms 0 {vdd/2}")
    w("rcm vcms vcm 100")
    w("vrp vrp 0 {vdd/2+0.2}")
    w("rrp vrp refp 100")
    w("vrn vrn 0 {vdd/2-0.2}")
    w("rrn vrn refn 100")
    w("vip vip 0 dc {vdd/2} ac 1")
    w("rip vip vinp {rsrc}")
    w("vin vin 0 {vdd/2}")
    w("rin vin vinn {rsrc}")
    w("xbias ibias vbn vbp vbc vdd 0 ash_bias")
    w("xota sn2 sn1 ap an vctrl vcmref vbn vbp vdd 0 ash_ota")
    w("xcmfb ap an vcm vctrl vcmref ck1 ck2 vdd 0 ash_cmfb")
    w("* CMFB held in ck2")
    w("vck ckh 0 0")
    w("xck1 ck1 ckl vdd 0 sg13g2_inv_1")
    w("xckl ckl ckh vdd 0 sg13g2_inv_1")
    w("xck2 ck2 ckh vdd 0 sg13g2_inv_1")
    w("* comparator load, 0.7 pF")
    w("xclp ap 0 cparasitic c=700f")
    w("xcln an 0 cparasitic c=700f")
    pins = " ".join(f"s_{g} s_{g}b" for g in groups)
    w("xcore vinp vinn refp refn vcm sn1 sn2 ap an")
    w(f"+ {pins}")
    w("+ vdd 0 ash_core")
    for g in groups:
        w(f"vc_{g} i_{g} 0 {{vdd*(1-c_{g})}}")
        w(f"xs_{g} s_{g} i_{g} vdd 0 sg13g2_inv_1")
        w(f"xsb_{g} s_{g}b s_{g} vdd 0 sg13g2_inv_1")
    w("* DC feeds, 1 GH, noiseless")
    w("vdc vdc 0 {vdd/2}")
    w("lfop ap vdc 1e9")
    w("lfon an vdc 1e9")
    w("lfctl vctrl vcmref 1e9")
    fl = sorted({n for net in nets for isl in loop.islands(settings.setting_groups(net), switches) for n in isl})
    w(".param " + " ".join(f"d_{n}=0" for n in fl))
    for n in fl:
        w(f"vf_{n} fs_{n} 0 {{vdd/2+0.2*d_{n}}}")
        w(f"lf_{n} {node(n)} fs_{n} 1e9")
    w("* probes across each capacitor, pair sums")
    probes = sorted({x for c in need.values() for x in c})
    for x in probes:
        w(f"bq_{x} q_{x} 0 v={across(x, caps)}")
    pairs = sorted({p for c in need.values() for p in itertools.combinations(c, 2)})
    for x, y in pairs:
        w(f"bq_{x}_{y} q_{x}_{y} 0 v=v(q_{x})+v(q_{y})")
    w("* input-referred density: op-amp at unity")
    w("xbias2 ibias2 vbn2 vbp2 vbc2 vdd 0 ash_bias")
    w("ibias2 vdd ibias2 dc 10u")
    w("xota2 an2 ap2 ap2 an2 vctrl2 vcmref2 vbn2 vbp2 vdd 0 ash_ota")
    w("xcmfb2 ap2 an2 vcm vctrl2 vcmref2 ck1 ck2 vdd 0 ash_cmfb")
    w("lfctl2 vctrl2 vcmref2 1e9")
    w("xclp2 ap2 0 cparasitic c=700f")
    w("xcln2 an2 0 cparasitic c=700f")
    w(".control")
    w("set wr_singlescale")
    for net in nets:
        closed = settings.setting_groups(net)
        for g in groups:
            w(f"alterparam c_{g} = {1 if g in closed else 0}")
        for n in fl:
            w(f"alterparam d_{n} = {loop.level(n, closed, switches)}")
        w("reset")
        outs = [(x, f"q_{x}") for x in need[net]]
        outs += [(f"{x}_{y}", f"q_{x}_{y}") for x, y in itertools.combinations(need[net], 2)]
        for name, q in outs:
            w(f"noise v({q}) vip {BAND}")
            w("let uv = 1e6*onoise_total")
            w(f'echo "n{net}_{name}_uv = $&uv"')
            w("destroy all")
    w("noise v(ap2,an2) vip lin 2 10meg 11meg")
    w("setplot noise1")
    w("let nv = 1e9*onoise_spectrum[0]")
    w('echo "en_white_nv = $&nv"')
    w(".endc")
    w(".end")
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="fail if benches/ota_noise.sp is stale")
    a = ap.parse_args()
    text = deck(noise.needed())
    if a.check:
        with open(OUT) as f:
            if f.read() != text:
                print("benches/ota_noise.sp is stale: run python3 benches/gen_ota_noise.py", file=sys.stderr)
                return 1
        return 0
    with open(OUT, "w") as f:
        f.write(text)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
