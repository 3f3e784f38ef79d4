#!/usr/bin/env python3
"""Switch drivers of Ashledger (cells/ash_swdrv.spice) and the taps of its clock edge (ash_clkgen),
sized from ngspice sweeps of the kit's standard cells and of ash_tg.

Sweeps, each at tt, ss_cold and ff_cold (kit cells on transistors, kit models):
  gate load   charge drawn by ash_tg's en (NMOS gates) and enb (PMOS gates) pins over a full
              complementary swing, per um of NMOS width, with both TG nodes at vcm
  inverters   delay (50 %) and 10-90 % transition of sg13g2_inv_1/2/4/8/16 into 20 fF .. 1.6 pF
  delay cells sg13g2_dlygate4sd1/2/3_1 and buf_1 into one inverter

Each group drives two TGs (one a side): s carries 2 x w_<g> of NMOS gate, sb 2 x 2 w_<g> of PMOS gate,
plus ROUTE_F of wire each. The final inverter of each is the smallest kit inverter whose transition
on that load is <= EDGE_MAX at ss_cold (about 0.3 ns at tt): edges short against the 0.5 ns gaps of
the phase edge, and not so fast that they couple more than needed into the plates. s is one inverter
after the gate's NAND, sb two (a pre-driver a quarter of the final's size), and the s inverter is
the pre-driver works at fan-out 2, so sb's extra inversion costs about 30 ps.

Usage: python3 sizing/size_drivers.py [--write]
  --write writes cells/ash_swdrv.spice from the chosen sizes and cells/ash_core.spice's widths.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import settings  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
STDCELL = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
CORE = os.path.join(ROOT, "cells", "ash_core.spice")
TG = os.path.join(ROOT, "cells", "ash_tg.spice")
SWDRV = os.path.join(ROOT, "cells", "ash_swdrv.spice")

CORNERS = {
    "tt": dict(mos="mos_tt", vdd=1.2, temp=27),
    "ss_cold": dict(mos="mos_ss", vdd=1.14, temp=0),
    "ff_cold": dict(mos="mos_ff", vdd=1.26, temp=0),
}
SIZES = [1, 2, 4, 8, 16]
LOADS_F = [20e-15, 50e-15, 100e-15, 200e-15, 400e-15, 800e-15, 1600e-15]
ROUTE_F = 15e-15      # wire from the driver to the two TGs of a group (one a side)
EDGE_MAX = 0.5e-9     # 10-90 % at ss_cold
CIN_F = 3e-15         # input capacitance of sg13g2_inv_1 (larger inverters in proportion), estimate
DECIDED = ("sp_bd", "sp_bx", "sc_tv", "rc_tv")


def run(deck, wd):
    path = os.path.join(wd, "d.sp")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    res = subprocess.run(["ngspice", "-b", path], cwd=wd, env=env, capture_output=True, text=True, timeout=600)
    out = res.stdout + res.stderr
    if res.returncode != 0 or re.search(r"^\s*error", out, re.I | re.M):
        sys.stderr.write(out[-3000:])
        raise RuntimeError("ngspice failed on a driver sweep")
    return out


def head(corner):
    c = CORNERS[corner]
    return (f"* driver sweep {corner}\n.lib {MODELS}/cornerMOSlv.lib {c['mos']}\n.include {STDCELL}\n"
            f".include {TG}\n.temp {c['temp']}\nvdd vdd 0 {c['vdd']}\n")


def meas_values(out):
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def gate_load(corner, wd, wn=10.0):
    """Capacitance of ash_tg's en and enb pins per um of NMOS width (charge over swing)."""
    c = CORNERS[corner]
    v, h = c["vdd"], c["vdd"] / 2
    deck = head(corner) + (
        f"vv x 0 {h}\n"
        f"ven en 0 pwl(0 0 1n 0 1.2n {v} 4n {v})\nvenb enb 0 pwl(0 {v} 1n {v} 1.2n 0 4n 0)\n"
        f"x1 x x en enb vdd 0 ash_tg wn={wn}u wp={2 * wn}u nf=2\n"
        ".control\ntran 1p 4n\n"
        "meas tran qen integ i(ven) from=0.5n to=4n\nmeas tran qenb integ i(venb) from=0.5n to=4n\n"
        ".endc\n.end\n")
    m = meas_values(run(deck, wd))
    return abs(m["qen"]) / v / wn, abs(m["qenb"]) / v / wn


def inverter_table(corner, wd):
    """{(size, load): (delay, transition)} of sg13g2_inv_<size>, worst of rise and fall."""
    c = CORNERS[corner]
    v = c["vdd"]
    lines, meas = [], []
    lines.append(f"vin in0 0 pulse(0 {v} 1n 60p 60p 15n 30n)")
    k = 0
    keys = []
    for n in SIZES:
        for cl in LOADS_F:
            # a real edge: each inverter under test is driven by one a quarter its size
            pre = max(1, n // 4)
            pre = pre if pre in SIZES else 1
            lines.append(f"xp{k} a{k} in0 vdd 0 sg13g2_inv_{pre}")
            lines.append(f"xu{k} y{k} a{k} vdd 0 sg13g2_inv_{n}")
            lines.append(f"cl{k} y{k} 0 {cl:.4g}")
            for e, tr in (("r", "rise"), ("f", "fall")):
                other = "fall" if tr == "rise" else "rise"
                meas.append(f"meas tran d{e}{k} trig v(a{k}) val={v / 2} {other}=1 targ v(y{k}) val={v / 2} {tr}=1")
                lo, hi = (0.1 * v, 0.9 * v) if tr == "rise" else (0.9 * v, 0.1 * v)
                meas.append(f"meas tran t{e}{k} trig v(y{k}) val={lo} {tr}=1 targ v(y{k}) val={hi} {tr}=1")
            keys.append((n, cl))
            k += 1
    deck = head(corner) + "\n".join(lines) + "\n.control\ntran 2p 32n\n" + "\n".join(meas) + "\n.endc\n.end\n"
    m = meas_values(run(deck, wd))
    return {key: (max(m[f"dr{j}"], m[f"df{j}"]), max(m[f"tr{j}"], m[f"tf{j}"])) for j, key in enumerate(keys)}


def delay_cells(corner, wd):
    c = CORNERS[corner]
    v = c["vdd"]
    cells = ["dlygate4sd1_1", "dlygate4sd2_1", "dlygate4sd3_1", "buf_1"]
    lines = [f"vin in0 0 pulse(0 {v} 1n 60p 60p 4n 8n)", "xa a in0 vdd 0 sg13g2_inv_1"]
    meas = []
    for k, cell in enumerate(cells):
        lines += [f"xc{k} y{k} a vdd 0 sg13g2_{cell}", f"xl{k} o{k} y{k} vdd 0 sg13g2_inv_1"]
        meas.append(f"meas tran r{k} trig v(a) val={v / 2} rise=1 targ v(y{k}) val={v / 2} rise=1")
        meas.append(f"meas tran f{k} trig v(a) val={v / 2} fall=1 targ v(y{k}) val={v / 2} fall=1")
    deck = head(corner) + "\n".join(lines) + "\n.control\ntran 2p 10n\n" + "\n".join(meas) + "\n.endc\n.end\n"
    m = meas_values(run(deck, wd))
    return {cell: 0.5 * (m[f"r{k}"] + m[f"f{k}"]) for k, cell in enumerate(cells)}


def core_widths():
    text = open(CORE).read()
    w = {g: float(x) * 1e-6 for g, x in re.findall(r"\bw_(\w+)=([\d.]+)u", text)}
    missing = [g for g, _ in settings.GROUPS if g not in w]
    if missing:
        raise ValueError(f"ash_core has no default width for {missing}")
    return w


def core_dummies():
    """Half-width dummies in ash_core a group drives: xdm_... n n s_<g>b s_<g> ... wn={w_<g>/2}."""
    out = {}
    for line in open(CORE):
        m = re.match(r"xdm_\S+\s+(\S+)\s+\1\s+s_(\w+)b\s+s_\2\s.*wn=\{w_\2/2\}", line)
        if m:
            out[m.group(2)] = out.get(m.group(2), 0) + 1
        elif line.startswith("xdm_"):
            raise ValueError(f"ash_core dummy not understood: {line.strip()}")
    return out


def interp_tr(table, n, cl):
    xs = np.log(LOADS_F)
    ys = [table[(n, c)][1] for c in LOADS_F]
    return float(np.interp(np.log(cl), xs, ys))


def interp_d(table, n, cl):
    xs = np.log(LOADS_F)
    ys = [table[(n, c)][0] for c in LOADS_F]
    return float(np.interp(np.log(cl), xs, ys))


def choose(loads, inv):
    """Final inverter sizes of s and sb for each group, and the s/sb crossing skew at tt."""
    out = {}
    for g, (cs, csb) in loads.items():
        def final(c):
            for n in SIZES:
                if interp_tr(inv["ss_cold"], n, c) <= EDGE_MAX:
                    return n
            return SIZES[-1]
        ns = final(cs)

        def skew(ns_, nsb_):
            # s: NAND -> inv_ns ; sb: NAND -> inv_pre -> inv_nsb (the NAND's own delay is common);
            # the pre-driver works at fan-out 2 (about 30 ps)
            pre_ = max(1, nsb_ // 2)
            ts = interp_d(inv["tt"], ns_, cs)
            tsb = interp_d(inv["tt"], pre_, CIN_F * nsb_ + 5e-15) + interp_d(inv["tt"], nsb_, csb)
            return tsb - ts
        # sb: the size that meets the edge limit, or one larger if that brings the crossings closer
        cands = [n for n in SIZES if n >= final(csb)][:2]
        nsb = min(cands, key=lambda n: abs(skew(ns, n)))
        pre = max(1, nsb // 2)
        best = ns
        out[g] = dict(ns=best, nsb=nsb, pre=pre, skew=skew(best, nsb), cs=cs, csb=csb,
                      tr_s={c: interp_tr(inv[c], best, cs) for c in CORNERS},
                      tr_sb={c: interp_tr(inv[c], nsb, csb) for c in CORNERS})
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true")
    args = ap.parse_args()
    with tempfile.TemporaryDirectory(prefix="core_drv_") as wd:
        os.symlink(SPICEINIT, os.path.join(wd, ".spiceinit"))
        cg = {c: gate_load(c, wd) for c in CORNERS}
        inv = {c: inverter_table(c, wd) for c in CORNERS}
        dly = {c: delay_cells(c, wd) for c in CORNERS}
    print("ash_tg gate load per um of NMOS width (en: NMOS gates, enb: PMOS gates, 2x wide):")
    for c in CORNERS:
        print(f"  {c:8s} en {cg[c][0] * 1e15:.2f} fF/um   enb {cg[c][1] * 1e15:.2f} fF/um")
    print("delay cells into one inverter, ns (mean of rise and fall):")
    for c in CORNERS:
        print(f"  {c:8s} " + "  ".join(f"{k} {v * 1e9:.3f}" for k, v in dly[c].items()))
    print("inverter 10-90% transition, ns, at ss_cold (rows: size; columns: load fF)")
    print("        " + " ".join(f"{c * 1e15:7.0f}" for c in LOADS_F))
    for n in SIZES:
        print(f"  inv_{n:<3d}" + " ".join(f"{inv['ss_cold'][(n, c)][1] * 1e9:7.3f}" for c in LOADS_F))
    w = core_widths()
    loads = {g: (2 * w[g] * 1e6 * cg["ss_cold"][0] + ROUTE_F, 2 * w[g] * 1e6 * cg["ss_cold"][1] + ROUTE_F)
             for g, _ in settings.GROUPS}
    # charge-injection dummies (half-width TGs with gates the other way round): s drives their PMOS
    # gates, sb their NMOS gates
    for g, n in core_dummies().items():
        cs, csb = loads[g]
        loads[g] = (cs + n * w[g] / 2 * 1e6 * cg["ss_cold"][1], csb + n * w[g] / 2 * 1e6 * cg["ss_cold"][0])
        print(f"{g}: {n} half-width dummies add their gates to s and sb")
    sel = choose(loads, inv)
    print(f"\ndrivers (final inverter: 10-90% <= {EDGE_MAX * 1e9:g} ns at ss_cold; s one inverter after the NAND,"
          " sb a pre-driver and an inverter)")
    print(f"{'group':8s} {'Wn um':>6s} {'C_s fF':>7s} {'C_sb fF':>7s} {'s':>6s} {'pre':>6s} {'sb':>6s} "
          f"{'tr_s tt/ss/ff ns':>17s} {'tr_sb tt/ss/ff ns':>18s} {'skew ps':>7s}")
    for g, _ in settings.GROUPS:
        d = sel[g]
        print(f"{g:8s} {w[g] * 1e6:6.1f} {d['cs'] * 1e15:7.0f} {d['csb'] * 1e15:7.0f} inv_{d['ns']:<2d} inv_{d['pre']:<2d} "
              f"inv_{d['nsb']:<2d} " + "/".join(f"{d['tr_s'][c] * 1e9:.2f}" for c in CORNERS).rjust(17) + " " +
              "/".join(f"{d['tr_sb'][c] * 1e9:.2f}" for c in CORNERS).rjust(18) + f" {d['skew'] * 1e12:7.0f}")
    if args.write:
        write_swdrv(sel, w, cg)
    return sel


def write_swdrv(sel, w, cg):
    groups = [g for g, _ in settings.GROUPS]
    cls = dict(settings.GROUPS)
    bit_of = {}
    for b, n in settings.BITS.items():
        for g in settings.SPLIT.get(b, (b,)):
            bit_of[g] = (b, n)
    ports = " ".join(f"sw{k}" for k in range(30))
    pairs = " ".join(f"s_{g} s_{g}b" for g in groups)
    L = []
    L.append("* ash_swdrv: Ashledger's switch drivers: each of ash_core's 35 switch groups is closed when its")
    L.append("* controller bit is set and its break signal is high (MENA for group A, the summing nodes and")
    L.append("* bottom plates at analog ground; MENB for group B, the signal side), so every group opens at the")
    L.append("* phase edge, A 0.5 ns before B, and the new setting makes when MEN, MENA and MENB rise at 3 ns")
    L.append("* (design review R4). Bits that drive two groups (model/settings.py SPLIT): rp_dst -> rp_tn, rp_bo;")
    L.append("* ip_fb -> ip_tn, ip_bo; ip_clr -> ip_tv, ip_bv; ic_fb -> ic_tc, ic_bo; ic_clr -> ic_tv, ic_bv.")
    L.append("*")
    L.append("* Decided groups (phi1 and phi3 wait on the comparator), dsel0 = d1, dsel1 = d2, dsel2 = d2inv:")
    L.append("*   sp_bd = MENA & (sw9  | d1 & cv & !cmp)          sp_bx = MENA & (sw10 | d1 & cv & cmp)")
    L.append("*   sc_tv = MENB & (sw20 | d2 & cv & (cmp ^ d2inv))  rc_tv = MENB & (sw14 | d2 & cv & !(cmp ^ d2inv))")
    L.append("* cv is CMPV held for the rest of the phase, so a decided group stays closed if the comparator's valid")
    L.append("* falls when its strobe ends: cv = (cmpv_d | cv) & m, cleared by m = menb | !menb_d, low for one")
    L.append("* delay cell (about 0.36 ns) after MENB falls: after the decided groups' own break (so they open with")
    L.append("* their class) and before MEN rises (so an early decision is ready at the make and the decided")
    L.append("* groups make as fast as the others); CMPV must be low again by then (1.5 ns after CLK rises).")
    L.append("* cmpv_d is CMPV after a delay cell (about 0.13 ns), so CMP has settled when cv rises and the other")
    L.append("* group of the pair never closes for a moment. The comparator's track and autozero open at the edge:")
    L.append("* aze = az & men, trke = trk & men.")
    L.append("*")
    L.append("* Drive: s carries the NMOS gates of the group's two TGs (2 x w_<g>), sb the PMOS gates (2 x 2 w_<g>).")
    L.append("* sizing/size_drivers.py measures the TG gate load (ss_cold: "
             f"{cg['ss_cold'][0] * 1e15:.2f} fF/um on en, {cg['ss_cold'][1] * 1e15:.2f} fF/um on enb,")
    L.append(f"* per um of NMOS width, plus {ROUTE_F * 1e15:.0f} fF of route) and picks the smallest final inverter with a 10-90 %")
    L.append(f"* edge <= {EDGE_MAX * 1e9:g} ns at ss_cold (about 0.3 ns at tt); s is one inverter after the NAND, sb a")
    L.append("* pre-driver at fan-out 2 and an inverter, so the two cross within a few tens of ps.")
    L.append("* Kit standard cells only (ports output first).")
    L.append("* Supply ports first: ngspice 45 took a node of this 114-port instance, past about the")
    L.append("* hundredth, for a parameter where it was named like one (vdd), and made it a net '{vdd}' of its")
    L.append("* own, cut off from the supply, once any .param followed the instances (design notes, 'The whole converter').")
    L.append(f".subckt ash_swdrv vdd vss {ports} dsel0 dsel1 dsel2 cmp cmpv mena menb men az trk")
    L.append(f"+ {pairs}")
    L.append("+ aze trke")
    L.append("* -- comparator controls, opened at the edge (MEN low from CLK rising to the make): a NAND and")
    L.append("* an inverter, two stages where an AND and a buffer took four, so group A may break sooner")
    L.append("xaze azex az men vdd vss sg13g2_nand2_1")
    L.append("xbaze aze azex vdd vss sg13g2_inv_2")
    L.append("xtrke trkex trk men vdd vss sg13g2_nand2_1")
    L.append("xbtrke trke trkex vdd vss sg13g2_inv_2")
    L.append("* -- the decision: CMPV delayed so CMP settles first, then held until the next edge")
    L.append("xcvd cvd cmpv vdd vss sg13g2_dlygate4sd1_1")
    L.append("xmbd menbd menb vdd vss sg13g2_dlygate4sd3_1")
    L.append("xclr cvm menb menbd vdd vss sg13g2_nand2b_1")
    L.append("xcvh cvn cvd cv cvm vdd vss sg13g2_o21ai_1")
    L.append("xcvi cv cvn vdd vss sg13g2_inv_1")
    L.append("xcmpb cmpb cmp vdd vss sg13g2_inv_1")
    L.append("xd1 dec1 dsel0 cv vdd vss sg13g2_and2_1")
    L.append("xd2 dec2 dsel1 cv vdd vss sg13g2_and2_1")
    L.append("xsel2 x2 cmp dsel2 vdd vss sg13g2_xor2_1")
    L.append("xsel2n x2n cmp dsel2 vdd vss sg13g2_xnor2_1")
    L.append("* -- groups, in ash_core's port order; each s and sb with its estimated route to the two TGs")
    dec = {"sp_bd": ("dec1", "cmpb"), "sp_bx": ("dec1", "cmp"), "sc_tv": ("dec2", "x2"), "rc_tv": ("dec2", "x2n")}
    for g in groups:
        d = sel[g]
        b, n = bit_of[g]
        brk = "mena" if cls[g] == "A" else "menb"
        L.append(f"* {g}: class {cls[g]}, bit {b} (sw{n}), Wn {w[g] * 1e6:g} um; s {d['cs'] * 1e15:.0f} fF, "
                 f"sb {d['csb'] * 1e15:.0f} fF; 10-90 % {d['tr_s']['ss_cold'] * 1e9:.2f}/"
                 f"{d['tr_sb']['ss_cold'] * 1e9:.2f} ns at ss_cold")
        if g in dec:
            a1, a2 = dec[g]
            L.append(f"xy_{g} y_{g} {a1} {a2} sw{n} vdd vss sg13g2_a21oi_1")
            L.append(f"xn_{g} n_{g} y_{g} {brk} vdd vss sg13g2_nand2b_2")
        else:
            L.append(f"xn_{g} n_{g} sw{n} {brk} vdd vss sg13g2_nand2_2")
        L.append(f"xs_{g} s_{g} n_{g} vdd vss sg13g2_inv_{d['ns']}")
        L.append(f"xp_{g} p_{g} n_{g} vdd vss sg13g2_inv_{d['pre']}")
        L.append(f"xsb_{g} s_{g}b p_{g} vdd vss sg13g2_inv_{d['nsb']}")
        L.append(f"xw_{g} s_{g} vss cparasitic c={ROUTE_F * 1e15:.0f}f")
        L.append(f"xw_{g}b s_{g}b vss cparasitic c={ROUTE_F * 1e15:.0f}f")
    L.append(".ends ash_swdrv")
    with open(SWDRV, "w") as f:
        f.write("\n".join(L) + "\n")
    print(f"written {SWDRV}")


if __name__ == "__main__":
    main()
