#!/usr/bin/env python3
"""Switch drivers of Ashledger (cells/ash_swdrv.spice) and the taps of its clock edge (ash_clkgen),
sized from ngspice sweeps of the kit's standard cells and of ash_tg.

Sweeps, each at tt, ss_cold and ff_cold (kit cells on transistors, kit models):
  gate load   charge drawn by ash_tg's en (NMOS gates) and enb (PMOS gates) pins over a full
              complementary swing, per um of NMOS width, with both TG nodes at vcm
  drivers     break and make (50 %), 10-90 % edges and s-to-sb skew of a nand2_2 gated by MEN and
              either form of driver, on each group's load: the chain (NAND -> inv -> s -> inv -> sb,
              eight MOS) and the balanced form (s one inverter after the NAND, sb a pre-driver and
              an inverter, ten MOS)
  delay cells sg13g2_dlygate4sd1/2/3_1 and buf_1 into one inverter

Each group drives two TGs (one a side): s carries 2 x w_<g> of NMOS gate, sb 2 x 2 w_<g> of PMOS gate,
plus ROUTE_F of wire each. Groups of one break class whose bits agree in every setting of ash_ctrl
share one driver and add their loads. A driver is the chain of least skew whose edges are <= EDGE_MAX at
ss_cold (short against the 0.3 ns gaps of the phase edge, not so fast that they couple more than
needed into the plates), where its sb lags s by <= SKEW_MAX there; where no chain does, the balanced
form. MOS count alone sets adc_dc's run time (each kit inverter is two MOS at any size), so sizes are
free and stages are not.

Usage: python3 sizing/size_drivers.py [--write]
  --write writes cells/ash_swdrv.spice from the chosen sizes and cells/ash_core.spice's widths,
          and prints its MOS count.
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
    if args.write:
        write_swdrv(drivers, sel, w, cg)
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


def write_swdrv(drivers, sel, w, cg):
    groups = [g for g, _ in settings.GROUPS]
    cls = dict(settings.GROUPS)
    ports = " ".join(f"sw{k}" for k in range(30))
    pairs = " ".join(f"s_{g} s_{g}b" for g in groups)
    shared = [(n, gs) for n, gs, _b in drivers if len(gs) > 1]
    L = []
    L.append("* ash_swdrv: Ashledger's switch drivers: each of ash_core's 35 switch groups is closed when its")
    L.append("* controller bit is set and its break signal is high (MENA for group A, the summing nodes and")
    L.append("* bottom plates at analog ground; MENB for group B, the signal side), so every group opens at the")
    L.append("* phase edge, A before B, and the new setting makes when MEN, MENA and MENB rise together")
    L.append("* (design review R4). Bits that drive two groups (model/settings.py SPLIT): rp_dst -> rp_tn, rp_bo;")
    L.append("* ip_fb -> ip_tn, ip_bo; ip_clr -> ip_tv, ip_bv; ic_fb -> ic_tc, ic_bo; ic_clr -> ic_tv, ic_bv.")
    L.append("* Groups of one break class whose bits agree in every setting of ash_ctrl share a driver, strapped")
    L.append("* to both groups' gate lines: " + "; ".join(" and ".join(gs) for _n, gs in shared) + ".")
    L.append("* Their other bits are left unused (tests/test_swdrv.py fails if the settings ever part them).")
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
    L.append(f"* per um of NMOS width, plus {ROUTE_F * 1e15:.0f} fF of route a net) and sweeps both driver forms on each load:")
    L.append("* a chain, NAND x1 -> s -> sb (two inverters, s's inverter the pre-driver of sb's), where one meets")
    L.append(f"* a 10-90 % edge <= {EDGE_MAX * 1e9:g} ns with sb within {SKEW_MAX * 1e12:.0f} ps of s at ss_cold; else the balanced form,")
    L.append("* s one inverter after the NAND and sb a pre-driver and an inverter (the large TGs).")
    L.append("* Kit standard cells only (ports output first): @MOS@ MOS with the cells expanded.")
    L.append("* Supply ports first: ngspice 45 took a node of this 114-port instance, past about the")
    L.append("* hundredth, for a parameter where it was named like one (vdd), and made it a net '{vdd}' of its")
    L.append("* own, cut off from the supply, once any .param followed the instances (design notes, 'The whole converter').")
    L.append(f".subckt ash_swdrv vdd vss {ports} dsel0 dsel1 dsel2 cmp cmpv mena menb men az trk")
    L.append(f"+ {pairs}")
    L.append("+ aze trke")
    L.append("* comparator controls, opened at the edge; x2 and x4, so they open before the first chain's s")
    L.append("xaze azex az men vdd vss sg13g2_nand2_2")
    L.append("xbaze aze azex vdd vss sg13g2_inv_4")
    L.append("xtrke trkex trk men vdd vss sg13g2_nand2_2")
    L.append("xbtrke trke trkex vdd vss sg13g2_inv_4")
    L.append("* the decision, held until the next edge")
    L.append("xcvd cvd cmpv vdd vss sg13g2_dlygate4sd1_1")
    L.append("xmbd menbd menb vdd vss sg13g2_dlygate4sd3_1")
    L.append("xclr cvm menb menbd vdd vss sg13g2_nand2b_1")
    L.append("xcvh cvn cvd cv cvm vdd vss sg13g2_o21ai_1")
    L.append("xcvi cv cvn vdd vss sg13g2_inv_1")
    L.append("xcmpb cmpb cmp vdd vss sg13g2_inv_1")
    L.append("xd1 dec1 dsel0 cv vdd vss sg13g2_and2_1")
    L.append("xd2 dec2 dsel1 cv vdd vss sg13g2_and2_1")
    L.append("* x2n after x2: the held decision comes a delay cell after CMP")
    L.append("xsel2 x2 cmp dsel2 vdd vss sg13g2_xor2_1")
    L.append("xsel2n x2n x2 vdd vss sg13g2_inv_1")
    L.append("* drivers, in ash_core's port order; each gate net with its estimated route")
    dec = {"sp_bd": ("dec1", "cmpb"), "sp_bx": ("dec1", "cmp"), "sc_tv": ("dec2", "x2"), "rc_tv": ("dec2", "x2n")}
    for name, gs, bit in drivers:
        d = sel[name]
        n = settings.BITS[bit]
        brk = "mena" if cls[name] == "A" else "menb"
        f = d["fig"]["ss_cold"]
        what = " and ".join(gs) + (" (shared)" if len(gs) > 1 else "")
        L.append(f"* {what}: class {cls[name]}, bit {bit} (sw{n}), Wn {'+'.join(f'{w[g] * 1e6:g}' for g in gs)} um; "
                 f"s {d['cs'] * 1e15:.0f} fF, sb {d['csb'] * 1e15:.0f} fF; {d['form']}, "
                 f"10-90 % {f['tr'] * 1e9:.2f} ns, skew {f['skew'] * 1e12:.0f} ps at ss_cold")
        g = name
        if g in dec:
            a1, a2 = dec[g]
            L.append(f"xy_{g} y_{g} {a1} {a2} sw{n} vdd vss sg13g2_a21oi_1")
            L.append(f"xn_{g} n_{g} y_{g} {brk} vdd vss sg13g2_nand2b_{NAND[d['form']]}")
        else:
            L.append(f"xn_{g} n_{g} sw{n} {brk} vdd vss sg13g2_nand2_{NAND[d['form']]}")
        if d["form"] == "chain":
            ns, nsb = d["sizes"]
            L.append(f"xs_{g} s_{g} n_{g} vdd vss sg13g2_inv_{ns}")
            L.append(f"xsb_{g} s_{g}b s_{g} vdd vss sg13g2_inv_{nsb}")
        else:
            ns, pre, nsb = d["sizes"]
            L.append(f"xs_{g} s_{g} n_{g} vdd vss sg13g2_inv_{ns}")
            L.append(f"xp_{g} p_{g} n_{g} vdd vss sg13g2_inv_{pre}")
            L.append(f"xsb_{g} s_{g}b p_{g} vdd vss sg13g2_inv_{nsb}")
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
