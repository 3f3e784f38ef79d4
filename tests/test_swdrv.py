"""ash_swdrv against the settings it decodes: shared drivers, driven gate nets, kit cells."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "sizing"))
from model import settings  # noqa: E402
import size_drivers  # noqa: E402

SWDRV = os.path.join(ROOT, "cells", "ash_swdrv.spice")


def lines():
    out = []
    for ln in open(SWDRV):
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.startswith("*"):
            out.append(ln.strip())
    return out


def straps():
    """(driven group, strapped group) from the rj_ resistors of shared drivers."""
    out = set()
    for ln in lines():
        m = re.match(r"rj_(\w+?)(b?)\s+s_(\w+?)b?\s+s_(\w+?)b?\s", ln)
        if m:
            out.add((m.group(3), m.group(4)))
    return out


def test_shared_groups_switch_together():
    """A group strapped to another's driver must agree with it in every setting and break class:
    fails when ash_ctrl's table parts them, until size_drivers.py --write is rerun."""
    cls = dict(settings.GROUPS)
    bit_of = {g: b for b in settings.BITS for g in settings.SPLIT.get(b, (b,))}
    pairs = straps()
    assert pairs, "no shared driver found in ash_swdrv"
    for a, b in pairs:
        assert cls[a] == cls[b], f"{a} and {b} break at different edges"
        for name, bits in settings.SETTINGS.items():
            assert (bit_of[a] in bits) == (bit_of[b] in bits), f"setting {name} parts {a} and {b}"
    allowed = {(gs[0], h) for _n, gs, _b in size_drivers.shared_drivers() for h in gs[1:]}
    assert pairs <= allowed


def test_every_gate_net_driven_once():
    """Each s_<g> and s_<g>b is the output of exactly one kit cell, or strapped to one that is."""
    drv = {}
    for ln in lines():
        t = ln.split()
        if t[0][0] in "xX" and t[-1].startswith("sg13g2_"):
            drv[t[1]] = drv.get(t[1], 0) + 1
    strapped = {f"s_{b}" for _a, b in straps()} | {f"s_{b}b" for _a, b in straps()}
    for g, _c in settings.GROUPS:
        for n in (f"s_{g}", f"s_{g}b"):
            assert drv.get(n, 0) + (n in strapped) == 1, n


def test_ports_unchanged():
    head = next(ln for ln in lines() if ln.lower().startswith(".subckt"))
    ports = head.split()[2:]
    want = (["vdd", "vss"] + [f"sw{k}" for k in range(30)]
            + ["dsel0", "dsel1", "dsel2", "dsel3", "cmp", "cmpv", "mena", "menb", "men", "az", "trk"]
            + [n for g, _c in settings.GROUPS for n in (f"s_{g}", f"s_{g}b")] + ["aze", "trke"])
    assert ports == want


def test_mos_count():
    """The count the header states is the netlist's (kit cells expanded)."""
    n = size_drivers.mos_count(SWDRV)
    m = re.search(r"(\d+) MOS", open(SWDRV).read())
    assert m and int(m.group(1)) == n


CELL_LOGIC = {
    "inv": lambda a: not a,
    "and2": lambda a, b: a and b,
    "nand2": lambda a, b: not (a and b),
    "nand2b": lambda a_n, b: not ((not a_n) and b),
    "a21oi": lambda a1, a2, b1: not ((a1 and a2) or b1),
    "mux2": lambda a0, a1, s: a1 if s else a0,
}


def evaluate(net, given, cells):
    """Logic level of net from the kit cells that drive it, with the given nets as inputs."""
    if net in given:
        return given[net]
    kind, ins = cells[net]
    return CELL_LOGIC[kind](*(evaluate(n, given, cells) for n in ins))


def test_decided_groups_logic():
    """The decided pairs as the controller's DSEL means them, {sel1, sel0, d2, d1}, with x = cmp ? sel1 :
    sel0: sp_bd = MENA & (sw9 | d1 & valid & !x), sp_bx = MENA & (sw10 | d1 & valid & x),
    sc_tv = MENB & (sw20 | d2 & valid & x), rc_tv = MENB & (sw14 | d2 & valid & !x); valid is the
    held decision's net."""
    cells = {}
    for ln in lines():
        t = ln.split()
        m = re.match(r"sg13g2_(\w+?)_\d+$", t[-1])
        if t[0][0] in "xX" and m and m.group(1) in CELL_LOGIC:
            cells[t[1]] = (m.group(1), t[2:-3])
    want = {"sp_bd": ("mena", 9, "d1", False), "sp_bx": ("mena", 10, "d1", True),
            "sc_tv": ("menb", 20, "d2", True), "rc_tv": ("menb", 14, "d2", False)}
    for k in range(256):
        d1, d2, sel0, sel1, cmp, valid, bit, men = ((k >> j) & 1 == 1 for j in range(8))
        x = sel1 if cmp else sel0
        for g, (brk, n, d, on_x) in want.items():
            given = {"dsel0": d1, "dsel1": d2, "dsel2": sel0, "dsel3": sel1, "cmp": cmp, "valid": valid,
                     f"sw{n}": bit, brk: men}
            expect = men and (bit or ((d1 if d == "d1" else d2) and valid and x == on_x))
            assert evaluate(f"s_{g}", given, cells) == expect, (g, given)
            assert evaluate(f"s_{g}b", given, cells) == (not expect), (g, given)
