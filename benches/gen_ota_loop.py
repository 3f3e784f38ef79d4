#!/usr/bin/env python3
"""Writes benches/ota_loop.sp: the op-amp's DM and CM loop gains in every setting of the core, the
test mode's 1T, 2S and U4 included.

Settings from model.settings (rtl/ash_ctrl.sv), switches from cells/ash_core.spice. Run from the
repository root:

    python3 benches/gen_ota_loop.py          (writes benches/ota_loop.sp)
    python3 benches/gen_ota_loop.py --check  (exits 1 if the committed deck is stale)

Floating islands get 1 GH feeds, not bleeders: the input pair's gate tunnelling (about 30 pA at tt)
would pull a 1 TOhm bleeder 30 V off; 1 GH is above 6 TOhm from 1 kHz up.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import core_netlist, settings  # noqa: E402

OUT = os.path.join(ROOT, "benches", "ota_loop.sp")
CORE = os.path.join(ROOT, "cells", "ash_core.spice")
NETS = [str(k) for k in range(1, 15)] + ["reset", "1t", "2s", "u4"]
DRIVEN = {"vcm", "refp", "refn", "vinp", "vinn", "out1", "out2"}
CORE_PORTS = {"vinp", "vinn", "refp", "refn", "vcm", "sn1", "sn2", "out1", "out2"}
SWEEP = "ac dec 20 1k 10g"


def core_switches(path=CORE):
    """(node a, node b, group) of every switch of the core, as model.core_netlist reads them."""
    _ports, switches, _caps = core_netlist.read(path)
    if {g for g, _, _ in switches} != {g for g, _ in settings.GROUPS}:
        raise ValueError(f"{path}: switch groups do not match model.settings.GROUPS")
    return [(a, b, g) for g, a, b in switches]


def islands(closed, switches):
    """Connected sets of core nodes through closed switches that reach no driven node."""
    nodes = {n for a, b, _ in switches for n in (a, b)}
    parent = {n: n for n in nodes}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for a, b, g in switches:
        if g in closed:
            parent[find(a)] = find(b)
    comp = {}
    for n in nodes:
        comp.setdefault(find(n), set()).add(n)
    return [sorted(c) for c in comp.values() if not c & DRIVEN]


def level(n, closed, switches):
    """DC level of core node n in a setting, in steps of 0.2 V from vcm: +1 where a closed switch
    reaches refp, -1 for refn, 0 otherwise (vcm, the inputs at vcm, the outputs, or floating)."""
    seen, todo = {n}, [n]
    while todo:
        m = todo.pop()
        for a, b, g in switches:
            if g in closed and m in (a, b):
                o = b if m == a else a
                if o not in seen:
                    seen.add(o)
                    todo.append(o)
    if "refp" in seen and "refn" in seen:
        raise ValueError(f"node {n} reaches both references")
    return 1 if "refp" in seen else -1 if "refn" in seen else 0


def node(n):
    """Top-level name of a core node."""
    return {"out1": "bp", "out2": "bn"}.get(n, n) if n in CORE_PORTS else f"xcore.{n}"


def deck():
    switches = core_switches()
    groups = [g for g, _ in settings.GROUPS]
    L = []
    w = L.append
    w("* ota_loop: op-amp loop gains, DM and CM, in every core setting")
    w("* written by benches/gen_ota_loop.py: edit that")
    w("* margins: meas/loop.py")
    w(".param vzp=0 vzn=0 izp=0 izn=0")
    w(".param " + " ".join(f"c_{g}=0" for g in groups))
    w("* supply, bias, references")
    w("vdd vdd 0 {vdd}")
    w("ibias vdd ibias dc 10u")
    w("vcms vcms 0 {vdd/2}")
    w("rcm vcms vcm 100")
    w("vrp vrp 0 {vdd/2+0.2}")
    w("rrp vrp refp 100")
    w("vrn vrn 0 {vdd/2-0.2}")
    w("rrn vrn refn 100")
    w("vip vip 0 {vdd/2}")
    w("rip vip vinp 1k")
    w("vin vin 0 {vdd/2}")
    w("rin vin vinn 1k")
    w("* the block and its neighbours")
    w("xbias ibias vbn vbp vbc vdd 0 ash_bias")
    w("xota sn2 sn1 ap an vctrl vcmref vbn vbp vdd 0 ash_ota")
    w("xcmfb bp bn vcm vctrl vcmref ck1 ck2 vdd 0 ash_cmfb")
    w("* CMFB held in ck2, the heavier phase")
    w("vck ckh 0 0")
    w("xck1 ck1 ckl vdd 0 sg13g2_inv_1")
    w("xckl ckl ckh vdd 0 sg13g2_inv_1")
    w("xck2 ck2 ckh vdd 0 sg13g2_inv_1")
    w("* comparator load, 0.7 pF")
    w("xclp bp 0 cparasitic c=700f")
    w("xcln bn 0 cparasitic c=700f")
    w("* Tian probe in each output line")
    w("vprp bp ap dc 0 ac {vzp}")
    w("vprn bn an dc 0 ac {vzn}")
    w("iprp 0 ap dc 0 ac {izp}")
    w("iprn 0 an dc 0 ac {izn}")
    w("* the core; sn1 = op-amp inn")
    pins = " ".join(f"s_{g} s_{g}b" for g in groups)
    w("xcore vinp vinn refp refn vcm sn1 sn2 bp bn")
    w(f"+ {pins}")
    w("+ vdd 0 ash_core")
    w("* switch controls, c_<group> = 1 closed")
    for g in groups:
        w(f"vc_{g} i_{g} 0 {{vdd*(1-c_{g})}}")
        w(f"xs_{g} s_{g} i_{g} vdd 0 sg13g2_inv_1")
        w(f"xsb_{g} s_{g}b s_{g} vdd 0 sg13g2_inv_1")
    w("* DC feeds, 1 GH")
    w("vdc vdc 0 {vdd/2}")
    w("lfop bp vdc 1e9")
    w("lfon bn vdc 1e9")
    w("lfctl vctrl vcmref 1e9")
    w("* floating nodes: feeds per network")
    fl = sorted({n for net in NETS for isl in islands(settings.setting_groups(net), switches) for n in isl})
    w(".param " + " ".join(f"d_{n}=0" for n in fl))
    for n in fl:
        w(f"vf_{n} fs_{n} 0 {{vdd/2+0.2*d_{n}}}")
        w(f"lf_{n} {node(n)} fs_{n} 1e9")
    w(".control")
    w("set wr_singlescale")
    w("set wr_vecnames")
    vecs = "v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn)"
    runs = [("dmv", 1, -1, 0, 0), ("dmi", 0, 0, 1, -1), ("cmv", 1, 1, 0, 0), ("cmi", 0, 0, 1, 1)]
    for net in NETS:
        closed = settings.setting_groups(net)
        w(f"* network {net}")
        for g in groups:
            w(f"alterparam c_{g} = {1 if g in closed else 0}")
        for n in fl:
            w(f"alterparam d_{n} = {level(n, closed, switches)}")
        for name, vzp, vzn, izp, izn in runs:
            w(f"alterparam vzp = {vzp}")
            w(f"alterparam vzn = {vzn}")
            w(f"alterparam izp = {izp}")
            w(f"alterparam izn = {izn}")
            w("reset")
            w(SWEEP)
            w(f"wrdata loop_{net}_{name}.txt {vecs}")
            w("destroy all")
    w(".endc")
    w(".end")
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="fail if benches/ota_loop.sp is stale")
    a = ap.parse_args()
    text = deck()
    if a.check:
        with open(OUT) as f:
            if f.read() != text:
                print("benches/ota_loop.sp is stale: run python3 benches/gen_ota_loop.py", file=sys.stderr)
                return 1
        return 0
    with open(OUT, "w") as f:
        f.write(text)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
