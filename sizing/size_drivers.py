#!/usr/bin/env python3
"""Switch drivers of Ashledger, cells/ash_swdrv.spice, sized from ngspice sweeps of kit cells and ash_tg.

A driver is the chain (NAND, s's inverter, sb's inverter fed from s) of least skew whose 10-90 % edges
are <= EDGE_MAX at ss_cold, where sb lags s by <= SKEW_MAX there; else the balanced form (sb from a
pre-driver). Groups of one break class whose bits agree in every setting share a driver. Stages, not
sizes, set adc_dc's run time: a kit inverter is two MOS at any size.

python3 sizing/size_drivers.py [--write]    --write: the cell, and its MOS count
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
ROUTE_F = 15e-15      # wire from the driver to the two TGs of a group (one a side)
EDGE_MAX = 0.5e-9     # 10-90 % at ss_cold
STRAP_R = 20         # ohm: strap from a shared driver to its second group (about 200 um of metal)
SKEW_MAX = 130e-12    # s to sb, 50 % crossings, at ss_cold: a chain's lag (edge bench: gaps hold with 123 ps)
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
        ".control\nset num_threads=1\ntran 1p 4n\n"
        "meas tran qen integ i(ven) from=0.5n to=4n\nmeas tran qenb integ i(venb) from=0.5n to=4n\n"
        ".endc\n.end\n")
    m = meas_values(run(deck, wd))
    return abs(m["qen"]) / v / wn, abs(m["qenb"]) / v / wn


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
    deck = head(corner) + "\n".join(lines) + "\n.control\nset num_threads=1\ntran 2p 10n\n" + "\n".join(meas) + "\n.endc\n.end\n"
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


def shared_drivers():
    """Groups that switch together share one driver: same break group, same column in every setting
    of ash_ctrl, and not steered by the comparator. [(driver name, [groups], bit)], in port order."""
    cls = dict(settings.GROUPS)
    bit_of = {}
    for b in settings.BITS:
        for g in settings.SPLIT.get(b, (b,)):
            bit_of[g] = b
    col = {g: tuple(bit_of[g] in settings.SETTINGS[k] for k in sorted(settings.SETTINGS)) for g in cls}
    out, seen = [], set()
    for g, _ in settings.GROUPS:
        if g in seen:
            continue
        mates = [h for h, _ in settings.GROUPS if h not in seen and cls[h] == cls[g] and col[h] == col[g]
                 and g not in DECIDED and h not in DECIDED]
        mates = mates or [g]
        seen.update(mates)
        out.append((g, mates, bit_of[g]))
    return out


CHAIN_SIZES = [(4, 8), (8, 16), (16, 16)]
# a chain's NAND is x1: its s then falls about 30 ps later at ff_cold, after the comparator's controls
# (edge_gap 0.306 ns with x2), and still makes 0.1 ns before the balanced drivers at ss_hot
NAND = {"chain": "1", "bal": "2"}
BAL_SIZES = [(4, 4, 8), (8, 8, 16), (16, 8, 16)]


def driver_table(corner, wd, loads):
    """Break and make of the two driver forms into each load (C_s, C_sb), after a nand2_2 gated by a
    buf_8's edge: chain (NAND -> inv_ns -> s -> inv_nsb -> sb) and balanced (NAND -> inv_ns -> s;
    NAND -> inv_pre -> inv_nsb -> sb). {(form, sizes, load): dict of delays and 10-90 % edges, s}."""
    c = CORNERS[corner]
    v, h = c["vdd"], c["vdd"] / 2
    lines = [f"vm m0 0 pulse(0 {v} 1n 100p 100p 15n 30n)", "xm men m0 vdd 0 sg13g2_buf_8", "cm men 0 100f",
             f"vb bit 0 {v}"]
    meas, keys = [], []
    for j, (cs, csb) in enumerate(loads):
        for sz in CHAIN_SIZES:
            k = len(keys)
            lines += [f"xn{k} n{k} bit men vdd 0 sg13g2_nand2_{NAND['chain']}",
                      f"xs{k} s{k} n{k} vdd 0 sg13g2_inv_{sz[0]}", f"xb{k} sb{k} s{k} vdd 0 sg13g2_inv_{sz[1]}"]
            keys.append(("chain", sz, (cs, csb)))
        for sz in BAL_SIZES:
            k = len(keys)
            lines += [f"xn{k} n{k} bit men vdd 0 sg13g2_nand2_{NAND['bal']}", f"xs{k} s{k} n{k} vdd 0 sg13g2_inv_{sz[0]}",
                      f"xp{k} p{k} n{k} vdd 0 sg13g2_inv_{sz[1]}", f"xb{k} sb{k} p{k} vdd 0 sg13g2_inv_{sz[2]}"]
            keys.append(("bal", sz, (cs, csb)))
    for k, (_f, _sz, (cs, csb)) in enumerate(keys):
        lines += [f"c1{k} s{k} 0 {cs:.4g}", f"c2{k} sb{k} 0 {csb:.4g}"]
        meas += [f"meas tran bs{k} trig v(men) val={h} fall=1 targ v(s{k}) val={h} fall=1",
                 f"meas tran bb{k} trig v(men) val={h} fall=1 targ v(sb{k}) val={h} rise=1",
                 f"meas tran ms{k} trig v(men) val={h} rise=2 targ v(s{k}) val={h} rise=2",
                 f"meas tran mb{k} trig v(men) val={h} rise=2 targ v(sb{k}) val={h} fall=2",
                 f"meas tran tsr{k} trig v(s{k}) val={0.1 * v} rise=2 targ v(s{k}) val={0.9 * v} rise=2",
                 f"meas tran tsf{k} trig v(s{k}) val={0.9 * v} fall=1 targ v(s{k}) val={0.1 * v} fall=1",
                 f"meas tran tbr{k} trig v(sb{k}) val={0.1 * v} rise=1 targ v(sb{k}) val={0.9 * v} rise=1",
                 f"meas tran tbf{k} trig v(sb{k}) val={0.9 * v} fall=2 targ v(sb{k}) val={0.1 * v} fall=2"]
    deck = head(corner) + "\n".join(lines) + "\n.control\nset num_threads=1\ntran 2p 45n\n" + "\n".join(meas) + "\n.endc\n.end\n"
    m = meas_values(run(deck, wd))
    out = {}
    for k, key in enumerate(keys):
        d = {n: m[f"{n}{k}"] for n in ("bs", "bb", "ms", "mb", "tsr", "tsf", "tbr", "tbf")}
        d["tr"] = max(d["tsr"], d["tsf"], d["tbr"], d["tbf"])
        d["skew"] = max(abs(d["bb"] - d["bs"]), abs(d["mb"] - d["ms"]))
        out[key] = d
    return out


def choose(drivers, loads, table):
    """Each driver's form and sizes: the chain (two inverters, s then sb) of least skew among those that
    meet the edge limit, where its sb lags s by <= SKEW_MAX at ss_cold; the balanced form otherwise."""
    out = {}
    for name, _groups, _bit in drivers:
        ld = loads[name]
        t = table["ss_cold"]
        ok = [sz for sz in CHAIN_SIZES if t[("chain", sz, ld)]["tr"] <= EDGE_MAX]
        best = min(ok, key=lambda z: t[("chain", z, ld)]["skew"]) if ok else None
        if best and t[("chain", best, ld)]["skew"] <= SKEW_MAX:
            form, sz = "chain", best
        else:
            ok = [sz for sz in BAL_SIZES if t[("bal", sz, ld)]["tr"] <= EDGE_MAX] or [BAL_SIZES[-1]]
            form, sz = "bal", min(ok[:2], key=lambda z: t[("bal", z, ld)]["skew"])
        out[name] = dict(form=form, sizes=sz, cs=ld[0], csb=ld[1],
                         fig={c: table[c][(form, sz, ld)] for c in CORNERS})
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true")
    args = ap.parse_args()
    w = core_widths()
    drivers = shared_drivers()
    with tempfile.TemporaryDirectory(prefix="core_drv_") as wd:
        os.symlink(SPICEINIT, os.path.join(wd, ".spiceinit"))
        cg = {c: gate_load(c, wd) for c in CORNERS}
        dly = {c: delay_cells(c, wd) for c in CORNERS}
        # a group's charge-injection dummies (half-width TGs, gates the other way round): s drives
        # their PMOS gates, sb their NMOS gates
        dm = core_dummies()
        en, enb = cg["ss_cold"]
        gl = {g: (2 * w[g] * 1e6 * en + dm.get(g, 0) * w[g] / 2 * 1e6 * enb + ROUTE_F,
                  2 * w[g] * 1e6 * enb + dm.get(g, 0) * w[g] / 2 * 1e6 * en + ROUTE_F) for g in w}
        def load(groups):
            cs, csb = sum(gl[g][0] for g in groups), sum(gl[g][1] for g in groups)
            return round(cs * 1e15) * 1e-15, round(csb * 1e15) * 1e-15
        alone = [(g, [g], b) for n, gs, b in drivers for g in gs]
        loads = {tuple(gs): load(gs) for _n, gs, _b in drivers + alone}
        uniq = sorted(set(loads.values()))
        table = {c: driver_table(c, wd, uniq) for c in CORNERS}
        timing = {c: decision_timing(c, wd) for c in DECISION_CORNERS}
        # a shared driver stays only where one form meets the edge limit on both groups' load
        t = table["ss_cold"]
        split = []
        for n, gs, b in drivers:
            if len(gs) > 1 and not any(t[k]["tr"] <= EDGE_MAX for k in t if k[2] == loads[tuple(gs)]):
                split += [(g, [g], b) for g in gs]
            else:
                split.append((n, gs, b))
        order = [g for g, _ in settings.GROUPS]
        drivers = sorted(split, key=lambda d: order.index(d[0]))
    print("ash_tg gate load per um of NMOS width (en: NMOS gates, enb: PMOS gates, 2x wide):")
    for c in CORNERS:
        print(f"  {c:8s} en {cg[c][0] * 1e15:.2f} fF/um   enb {cg[c][1] * 1e15:.2f} fF/um")
    print("delay cells into one inverter, ns (mean of rise and fall):")
    for c in CORNERS:
        print(f"  {c:8s} " + "  ".join(f"{k} {v * 1e9:.3f}" for k, v in dly[c].items()))
    print("drivers at ss_cold: break s/sb, make s/sb, worst 10-90 %, skew (ps); rows: load C_s/C_sb fF")
    for ld in uniq:
        print(f"  {ld[0] * 1e15:4.0f}/{ld[1] * 1e15:4.0f}")
        t = table["ss_cold"]
        for key in [k for k in t if k[2] == ld]:
            d = t[key]
            print(f"    {key[0]:5s} {'/'.join(str(x) for x in key[1]):8s} " +
                  " ".join(f"{d[n] * 1e12:5.0f}" for n in ("bs", "bb", "ms", "mb", "tr", "skew")))
    sel = choose(drivers, {n: loads[tuple(gs)] for n, gs, _b in drivers}, table)
    print(f"\ndrivers (10-90 % <= {EDGE_MAX * 1e9:g} ns and chain skew <= {SKEW_MAX * 1e12:g} ps at ss_cold)")
    print(f"{'driver':8s} {'groups':16s} {'C_s fF':>7s} {'C_sb fF':>7s} {'form':5s} {'sizes':8s} "
          f"{'make s tt/ss/ff ps':>19s} {'skew ss ps':>10s}")
    for name, groups, _bit in drivers:
        d = sel[name]
        print(f"{name:8s} {'+'.join(groups):16s} {d['cs'] * 1e15:7.0f} {d['csb'] * 1e15:7.0f} {d['form']:5s} "
              f"{'/'.join(str(x) for x in d['sizes']):8s} " +
              "/".join(f"{d['fig'][c]['ms'] * 1e12:.0f}" for c in CORNERS).rjust(19) +
              f" {d['fig']['ss_cold']['skew'] * 1e12:10.0f}")
    print(f"\ndecided pairs, CMP {CMP_AFTER_CMPV * 1e12:.0f} ps after CMPV: choice settled before phiN_valid rises "
          "(margin), an open group's a21oi output (least)")
    for c, (margin, dip) in timing.items():
        print(f"  {c:8s} margin {margin * 1e12:4.0f} ps   least {dip:.2f} vdd")
    late = [c for c, (margin, _d) in timing.items() if margin <= 0]
    if late:
        raise SystemExit(f"the choice settles after the held decision at {', '.join(late)}")
    if args.write:
        write_swdrv(drivers, sel, w, cg, dly)
    return sel


def mos_count(path):
    """MOS in a subcircuit of kit cells: each instance's cell counted from the kit's netlist."""
    per, cell = {}, None
    for line in open(STDCELL):
        t = line.split()
        if t and t[0].lower() == ".subckt":
            cell, per[t[1]] = t[1], 0
        elif t and cell and "sg13_lv_" in line and t[0][0] in "xXmM":
            per[cell] += 1
    n = 0
    for line in open(path):
        t = line.split()
        if t and t[0][0] in "xX" and t[-1].startswith("sg13g2_"):
            n += per[t[-1]]
    return n


# decided pairs: group -> (its phase's enable, choice or its inverse)
DECIDED_INPUTS = {"sp_bd": ("phi1_valid", "choice_n"), "sp_bx": ("phi1_valid", "choice"),
                  "sc_tv": ("phi3_valid", "choice"), "rc_tv": ("phi3_valid", "choice_n")}


def decision_lines(dly=None):
    """The held decision and the pair's choice, as ash_swdrv carries them; dly (ns by cell, per corner)
    labels the delay cells."""
    def ns(cell):
        if not dly:
            return ""
        return " (" + ", ".join(f"{dly[c][cell] * 1e9:.2f}" for c in ("ff_cold", "tt", "ss_cold")) + " ns ff_cold/tt/ss_cold)"
    return [
        "* CMP settled before valid rises" + ns("dlygate4sd1_1"),
        "xcmpv_late cmpv_late cmpv vdd vss sg13g2_dlygate4sd1_1",
        "* hold cleared one delay cell after MENB falls" + ns("dlygate4sd3_1"),
        "* (after the pairs' own break, before MEN rises)",
        "xmenb_late menb_late menb vdd vss sg13g2_dlygate4sd3_1",
        "xhold hold menb menb_late vdd vss sg13g2_nand2b_1",
        "* valid = (cmpv_late | valid) & hold",
        "xvalid_n valid_n cmpv_late valid hold vdd vss sg13g2_o21ai_1",
        "xvalid valid valid_n vdd vss sg13g2_inv_1",
        "xphi1_valid phi1_valid dsel0 valid vdd vss sg13g2_and2_1",
        "xphi3_valid phi3_valid dsel1 valid vdd vss sg13g2_and2_1",
        "* choice = cmp ? dsel3 : dsel2",
        "xchoice choice dsel2 dsel3 cmp vdd vss sg13g2_mux2_1",
        "xchoice_n choice_n choice vdd vss sg13g2_inv_1",
    ]


DECISION_CORNERS = {
    "tt": CORNERS["tt"],
    "ss_cold": CORNERS["ss_cold"],
    "ff_cold": CORNERS["ff_cold"],
    "ss_hot": dict(mos="mos_ss", vdd=1.14, temp=105),
}
CMP_AFTER_CMPV = 50e-12   # CMP may follow CMPV (the latch's SR stage; the edge bench's comparator)


def decision_timing(corner, wd):
    """The held decision against the choice: CMPV rises with DSEL = 1011 (d1, d2, choice = cmp) and CMP
    moves CMP_AFTER_CMPV later, each way. Returns the least margin (s) from choice and choice_n
    crossing 50 % to phi1_valid and phi3_valid doing so, and the deepest dip (fraction of vdd) of
    the a21oi output of a group that stays open (its NAND's input)."""
    c = DECISION_CORNERS[corner]
    v, h = c["vdd"], c["vdd"] / 2
    deck = (f"* decision timing {corner}\n.lib {MODELS}/cornerMOSlv.lib {c['mos']}\n.include {STDCELL}\n"
            f".temp {c['temp']}\nvdd vdd 0 {v}\n.subckt dec cmp cmpv menb dsel0 dsel1 dsel2 dsel3 vdd vss\n"
            + "\n".join(ln for ln in decision_lines() if not ln.startswith("*")) + "\n")
    for g, (a1, a2) in DECIDED_INPUTS.items():
        deck += f"xo_{g} close_{g}_n {a1} {a2} vss vdd vss sg13g2_a21oi_1\n"
        deck += f"xn_{g} nand_{g} close_{g}_n vdd vdd vss sg13g2_nand2b_1\n"
    deck += ".ends\n"
    # phase 1: MENB falls at 2 ns, CMPV rises at 5 ns, CMP 0 -> 1; phase 2: the same at 22 and 25 ns, 1 -> 0
    e = "100p"
    deck += (f"vmb menb_s 0 pwl(0 {v} 2n {v} 2.1n 0 10n 0 10.1n {v} 22n {v} 22.1n 0 30n 0 30.1n {v})\n"
             f"vcv cmpv_s 0 pwl(0 0 5n 0 5.1n {v} 12n {v} 12.1n 0 25n 0 25.1n {v} 32n {v} 32.1n 0)\n"
             f"vcp cmp_s 0 pwl(0 0 {5 + CMP_AFTER_CMPV * 1e9:.3f}n 0 {5.1 + CMP_AFTER_CMPV * 1e9:.3f}n {v}"
             f" {25 + CMP_AFTER_CMPV * 1e9:.3f}n {v} {25.1 + CMP_AFTER_CMPV * 1e9:.3f}n 0)\n"
             "xbmb menb menb_s vdd 0 sg13g2_buf_4\nxbcv cmpv cmpv_s vdd 0 sg13g2_buf_1\n"
             "xbcp cmp cmp_s vdd 0 sg13g2_buf_1\ncw1 cmp 0 30f\ncw2 cmpv 0 30f\ncw3 menb 0 40f\n"
             f"vd0 dsel0 0 {v}\nvd1 dsel1 0 {v}\nvd2 dsel2 0 0\nvd3 dsel3 0 {v}\n"
             "x1 cmp cmpv menb dsel0 dsel1 dsel2 dsel3 vdd 0 dec\n"
             ".control\nset num_threads=1\ntran 2p 40n\n")
    meas = []
    for k, (a, b) in enumerate(((4e-9, 12e-9), (24e-9, 32e-9))):
        rf = ("rise", "fall") if k == 0 else ("fall", "rise")
        for n, d in (("choice", rf[0]), ("choice_n", rf[1])):
            meas.append(f"meas tran t{n}{k} when v(x1.{n})={h} {d}=1 from={a:g} to={b:g}")
        for n in ("phi1_valid", "phi3_valid"):
            meas.append(f"meas tran t{n}{k} when v(x1.{n})={h} rise=1 from={a:g} to={b:g}")
        # groups that stay open: cmp = 1 closes sp_bx and sc_tv, cmp = 0 sp_bd and rc_tv
        for g in (("sp_bd", "rc_tv") if k == 0 else ("sp_bx", "sc_tv")):
            meas.append(f"meas tran dip_{g}{k} min v(x1.close_{g}_n) from={a:g} to={b:g}")
    deck += "\n".join(meas) + "\n.endc\n.end\n"
    m = meas_values(run(deck, wd))
    margin = min(m[f"t{p}{k}"] - m[f"t{n}{k}"] for k in (0, 1) for n in ("choice", "choice_n")
                 for p in ("phi1_valid", "phi3_valid"))
    dip = min(val for key, val in m.items() if key.startswith("dip_")) / v
    return margin, dip


def write_swdrv(drivers, sel, w, cg, dly):
    groups = [g for g, _ in settings.GROUPS]
    cls = dict(settings.GROUPS)
    ports = " ".join(f"sw{k}" for k in range(30))
    pairs = " ".join(f"s_{g} s_{g}b" for g in groups)
    shared = [(n, gs) for n, gs, _b in drivers if len(gs) > 1]
    L = []
    L.append("* ash_swdrv: switch drivers of ash_core's groups; written by sizing/size_drivers.py --write")
    L.append("* group closed: its bit & MENA (class A) or MENB (class B)")
    L.append("* decided pairs, choice = cmp ? dsel3 : dsel2:")
    L.append("*   sp_bd = MENA & (sw9 | dsel0 & valid & !choice), sp_bx = MENA & (sw10 | dsel0 & valid & choice)")
    L.append("*   sc_tv = MENB & (sw20 | dsel1 & valid & choice), rc_tv = MENB & (sw14 | dsel1 & valid & !choice)")
    L.append("* shared drivers: " + "; ".join(" and ".join(gs) for _n, gs in shared))
    L.append("* kit cells only: @MOS@ MOS expanded")
    L.append("* supply ports first (design notes, 'The whole converter')")
    L.append(f".subckt ash_swdrv vdd vss {ports} dsel0 dsel1 dsel2 dsel3 cmp cmpv mena menb men az trk")
    L.append(f"+ {pairs}")
    L.append("+ aze trke")
    L.append("* comparator controls: x2, x4, open before the first chain's s")
    L.append("xaze_n aze_n az men vdd vss sg13g2_nand2_2")
    L.append("xaze aze aze_n vdd vss sg13g2_inv_4")
    L.append("xtrke_n trke_n trk men vdd vss sg13g2_nand2_2")
    L.append("xtrke trke trke_n vdd vss sg13g2_inv_4")
    L += decision_lines(dly)
    L.append("* drivers, in ash_core's port order")
    L.append(f"* TG gates at ss_cold: {cg['ss_cold'][0] * 1e15:.2f} fF/um on s, {cg['ss_cold'][1] * 1e15:.2f} on sb, "
             f"+ {ROUTE_F * 1e15:.0f} fF route")
    L.append(f"* chain where 10-90 % <= {EDGE_MAX * 1e9:g} ns, skew <= {SKEW_MAX * 1e12:.0f} ps at ss_cold; else balanced")
    for name, gs, bit in drivers:
        d = sel[name]
        n = settings.BITS[bit]
        brk = "mena" if cls[name] == "A" else "menb"
        f = d["fig"]["ss_cold"]
        what = " and ".join(gs)
        L.append(f"* {what}: {cls[name]}, sw{n}, Wn {'+'.join(f'{w[g] * 1e6:g}' for g in gs)} um, "
                 f"{d['cs'] * 1e15:.0f}/{d['csb'] * 1e15:.0f} fF; {d['form']}, "
                 f"{f['tr'] * 1e9:.2f} ns, {f['skew'] * 1e12:.0f} ps")
        g = name
        if g in DECIDED_INPUTS:
            a1, a2 = DECIDED_INPUTS[g]
            L.append(f"xo_{g} close_{g}_n {a1} {a2} sw{n} vdd vss sg13g2_a21oi_1")
            L.append(f"xn_{g} nand_{g} close_{g}_n {brk} vdd vss sg13g2_nand2b_{NAND[d['form']]}")
        else:
            L.append(f"xn_{g} nand_{g} sw{n} {brk} vdd vss sg13g2_nand2_{NAND[d['form']]}")
        if d["form"] == "chain":
            ns, nsb = d["sizes"]
            L.append(f"xs_{g} s_{g} nand_{g} vdd vss sg13g2_inv_{ns}")
            L.append(f"xsb_{g} s_{g}b s_{g} vdd vss sg13g2_inv_{nsb}")
        else:
            ns, pre, nsb = d["sizes"]
            L.append(f"xs_{g} s_{g} nand_{g} vdd vss sg13g2_inv_{ns}")
            L.append(f"xp_{g} pre_{g} nand_{g} vdd vss sg13g2_inv_{pre}")
            L.append(f"xsb_{g} s_{g}b pre_{g} vdd vss sg13g2_inv_{nsb}")
        for h in gs[1:]:
            L.append(f"rj_{h} s_{g} s_{h} {STRAP_R:g}")
            L.append(f"rj_{h}b s_{g}b s_{h}b {STRAP_R:g}")
        for h in gs:
            L.append(f"xw_{h} s_{h} vss cparasitic c={ROUTE_F * 1e15:.0f}f")
            L.append(f"xw_{h}b s_{h}b vss cparasitic c={ROUTE_F * 1e15:.0f}f")
    L.append(".ends ash_swdrv")
    with open(SWDRV, "w") as f:
        f.write("\n".join(L) + "\n")
    n = mos_count(SWDRV)
    with open(SWDRV, "w") as f:
        f.write("\n".join(L).replace("@MOS@", str(n)) + "\n")
    print(f"written {SWDRV}: {n} MOS")


if __name__ == "__main__":
    main()
