"""Ashledger's op-amp drawn: ash_ota and ash_cmfb from their netlists' sizes, in a fixed floorplan."""
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
STDCELLS = KIT + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# kit PCells (layout/pcells.py); per row, Metal1 down (sources, drains) and up (gates) to Metal2
# tracks, one a net; Metal3 channels right of each column; a Metal4 band above with the ports
# layers (sg13g2.map)
ACTIV, GATPOLY, PSD, CONT, NWELL = (1, 0), (5, 0), (14, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)

PITCH = 0.6          # Metal2 tracks: 0.3 wide, 0.3 apart
CH_PITCH = 0.9       # Metal3 and Metal4 tracks, the long ones: 0.6 apart
SUPPLIES = ("vdd", "vss")
UNIT_MAX = 25.0      # widest unit of fingers (um)
GAP = 1.2            # between units in a row
RES_SEG = 20.0       # longest resistor segment (um)
TAP_RUN = 16.0       # widest run of devices between ties (um)

# floorplan by name: columns, left to right, of groups of rows (n: ptap ring, p: n-well and ntap ring,
# r: neither), bottom to top, names or patterns of names; the input pair by role
PLAN = {
    "ash_ota": [
        [("n", [["XM0"], ["pair", "ABBA"], ["pair", "BAAB"], ["XM6A"], ["XM6B"], ["XM6R"]]),
         ("r", [["XCCA", "XCCB"]])],
        # every device on o1a, o1b in one column: those nets stay out of the long Metal4 band
        [("n", [["XMKA", "XM2A", "XMC", "XM2B", "XMKB"]]),
         ("p", [["XM3A", "XM3B"], ["XM5A", "XM5B"], ["XMR", "XM5R"]]),
         ("r", [["XCMA", "XCMB"], ["XRZA", "XRZB"], ["XR1A", "XR1B"]])],
    ],
    # the clocks' inverters in rows of their own: ck1b, ck2b off the switches' tracks
    "ash_cmfb": [[("n", [["XS*.XMN"], ["XI*"]])], [("p", [["XS*.XMP"], ["XI*"]])],
                 [("r", [["XCSP", "XCSN"], ["XCRP", "XCRN"]])]],
}
PAIR = ("XM1A", "XM1B")


# netlists
def si(text):
    """'2u' -> 2e-6"""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", text.strip().lower())
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2)]


def subckts(path):
    """{name: (ports, defaults, [(instance, nodes, model, params)])} of a SPICE file"""
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    found, cur = {}, None
    for line in lines:
        line = re.sub(r"\{[^}]*\}", lambda m: m.group(0).replace(" ", ""), line)
        tok = re.sub(r"\s*=\s*", "=", line).split()
        if tok[0].lower() == ".subckt":
            pos = [t.lower() for t in tok[2:] if "=" not in t]
            cur = found[tok[1]] = (pos, dict(t.lower().split("=", 1) for t in tok[2:] if "=" in t), [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0] in "xX":
            bare = [t.lower() for t in tok[1:] if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
            cur[2].append((tok[0], bare[:-1], bare[-1], params))
    return found


def value(text, env):
    return eval(text[1:-1], {"floor": math.floor, "max": max, "min": min}, env) if text.startswith("{") \
        else si(text)


def devices(cell):
    """the cell's devices, flattened: (name, model, nets, {w, l in um, ng})"""
    lib = subckts(STDCELLS)
    for name in ("ash_tg", cell):
        lib.update(subckts(os.path.join(ROOT, "cells", name + ".spice")))

    def walk(sub, prefix, nets, env):
        ports, _, insts = lib[sub]
        out = []
        for inst, nodes, model, params in insts:
            mapped = [nets.get(n, prefix + n) for n in nodes]
            if model in lib:
                inner = {k: value(v, env) for k, v in lib[model][1].items()}
                inner.update({k: value(v, env) for k, v in params.items()})
                out += walk(model, prefix + inst + ".", dict(zip(lib[model][0], mapped)), inner)
            else:
                size = {k: value(params[k], env) * (1e6 if k in "wl" else 1)
                        for k in ("w", "l", "ng") if k in params}
                size["ng"] = int(round(size.get("ng", 1)))
                out.append((prefix + inst, model, mapped, size))
        return out

    return lib[cell][0], walk(cell, "", {p: p for p in lib[cell][0]}, {})


# drawing helpers
def snap(v):
    """on the kit's 5 nm grid"""
    return round(v / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=0.19):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, top):
    """vias from a Metal2 track at (x, y) up to Metal`top` (5) or TopMetal1 (6)"""
    via(cell, V2, x, y)
    for n, (v, m) in enumerate([(V3, M3), (V4, M4)], start=3):
        if top > n:
            rect(cell, m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            via(cell, v, x, y)
    if top == 6:
        rect(cell, M5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        via(cell, TV1, x, y, 0.42)


class Unit:
    """one PCell in a row: its connections are (net, x, y_from, kind) with kind sd, g or a stack"""

    def __init__(self, kind, pcell, params, nets, **geo):
        self.kind, self.pcell, self.params, self.nets = kind, pcell, params, nets
        self.__dict__.update(geo)


def mos_unit(model, nets, w, l, nf):
    d, g, s, b = nets
    pmos = model.endswith("pmos")
    if b != ("vdd" if pmos else "vss"):
        raise SystemExit(f"{model} with bulk {b}: only vss (NMOS) and vdd (PMOS) are drawn")
    wf = round(w / nf, 3)
    return Unit("mos", "pmos" if pmos else "nmos",
                {"w": f"{round(wf * nf, 3)}u", "l": f"{l}u", "ng": nf}, (d, g, s),
                wf=wf, l=l, nf=nf, width=nf * (l + 0.38) + 0.3, top=wf + 0.51, dx=0)


def split(name, model, nets, size):
    """a MOS in units of at most UNIT_MAX, fingers spread evenly"""
    ng, p = size["ng"], size["l"] + 0.38
    k = math.ceil(ng * p / UNIT_MAX)
    fingers = [ng // k + (i < ng % k) for i in range(k)]
    return [mos_unit(model, nets, size["w"] * f / ng, size["l"], f) for f in fingers]


def res_unit(model, nets, w, l):
    n = 2 * math.ceil(l / (2 * RES_SEG))
    seg = snap(l / n)
    return Unit("res", model, {"w": f"{w}u", "l": f"{seg:.3f}u", "b": 0}, nets[:2],
                w=w, seg=seg, n=n, pitch=w + 1.6, width=(n - 1) * (w + 1.6) + w + 0.4, top=l / n + 0.61,
                dx=0.2)


def cap_unit(nets, w, l):
    return Unit("cap", "cmim", {"w": f"{w}u", "l": f"{l}u"}, nets[:2], w=w, l=l, width=w + 1.2,
                top=l + 1.6, dx=0.6)  # TopMetal1 1.64 um from the next row's tabs


def unit_of(name, model, nets, size):
    if model.startswith("sg13_lv_"):
        return split(name, model, nets, size)
    if model in ("rppd", "rhigh", "rsil"):
        return [res_unit(model, nets, size["w"], size["l"])]
    if model == "cap_cmim":
        return [cap_unit(nets, size["w"], size["l"])]
    raise SystemExit(f"{name}: no drawing for {model}")


def rows_of(cell, devs):
    """the floorplan's columns of groups (well, rows of units)"""
    by_name = {d[0]: d for d in devs}
    placed, cols = set(), []
    for col in PLAN[cell]:
        cols.append([])
        for well, rows in col:
            group = (well, [])
            cols[-1].append(group)
            for row in rows:
                if row[0] == "pair":
                    if all(p in by_name for p in PAIR):
                        group[1].append(pair_row(by_name, row[1]))
                        placed.update(PAIR)
                    continue
                units = []
                for pattern in row:
                    for name in by_name:
                        model = by_name[name][1]
                        if fnmatch.fnmatchcase(name, pattern) and name not in placed and \
                                (well == "r") == (not model.startswith("sg13_lv_")) and \
                                (well != "p" or model.endswith("pmos")) and (well != "n" or model.endswith("nmos")):
                            units += unit_of(*by_name[name])
                            placed.add(name)
                if units:
                    group[1].append(units)
    # devices the plan does not name: rows of their own, in the last group of their kind
    for kind in "npr":
        units = []
        for name, model, nets, size in devs:
            if name not in placed and kind == ("n" if model.endswith("nmos") else "p" if model.endswith("pmos")
                                               else "r"):
                units += unit_of(name, model, nets, size)
        group = [g for c in cols for g in c if g[0] == kind][-1]
        row, width = [], 0
        for u in units:
            if row and width + u.width > 2 * UNIT_MAX:
                group[1].append(row)
                row, width = [], 0
            row.append(u)
            width += u.width + GAP
        if row:
            group[1].append(row)
    return [[g for g in c if g[1]] for c in cols if any(g[1] for g in c)]


def pair_row(by_name, order):
    """a row of the input pair: four units of each side, ABBA or BAAB, a dummy at each end"""
    halves = {}
    for key, p in zip("AB", PAIR):
        _, model, nets, size = by_name[p]
        k = size["ng"]
        fingers = [k // 4 + (i < k % 4) for i in range(4)]
        halves[key] = [mos_unit(model, nets, size["w"] * f / k, size["l"], f) for f in fingers]
    _, model, nets, size = by_name[PAIR[0]]
    dummy = [mos_unit(model, ["vss"] * 4, size["w"] / size["ng"], size["l"], 1) for _ in range(2)]
    start = 0 if order == "ABBA" else 2
    used = {"A": start, "B": start}
    units = [dummy[0]]
    for key in order:
        units.append(halves[key][used[key]])
        used[key] += 1
    return units + [dummy[1]]


def with_taps(units, well):
    """substrate or n-well ties between units: no diffusion farther than TAP_RUN from one (LU.a, LU.b)"""
    if well is None:
        return units
    out, run = [], 0.0
    for u in units:
        if run + u.width > TAP_RUN:
            out.append(Unit("tap", None, None, ("vss" if well == "n" else "vdd",), width=0.6, dx=0,
                            top=max(v.top for v in units), well=well))
            run = 0.0
        out.append(u)
        run += u.width + GAP
    return out


def half(net, metal):
    """half a track's width: supplies wider (Metal2 0.9 um, Metal3 and 4 0.6 um)"""
    return (0.45 if metal == 2 else 0.3) if net in SUPPLIES else 0.15


def stack_tracks(nets, edge, way):
    """Metal2 tracks' centres from an edge outwards (way -1 down, 1 up), 0.3 um apart"""
    out = {}
    for net in nets:
        out[net] = edge + way * half(net, 2)
        edge += way * (2 * half(net, 2) + 0.3)
    return out


def centre_out(used):
    """the nets most used in the middle, the others out to either side in turn"""
    out = []
    for i, net in enumerate(sorted(set(used), key=lambda n: (-used.count(n), n))):
        out.insert(len(out) if i % 2 == 0 else 0, net)
    return out


def row_order(used):
    """a row's tracks mirrored about the middle: the halves of each pair (outp, outn; o1a, o1b)
    at equal places from it, so that each half has the same neighbours; single nets in the middle"""
    other = {"p": "n", "a": "b"}
    left = sorted((n for n in set(used) if n[-1] in other and n[:-1] + other[n[-1]] in used),
                  key=lambda n: (used.count(n), n))
    right = [n[:-1] + other[n[-1]] for n in left]
    return left + centre_out([n for n in used if n not in left + right]) + right[::-1]


def draw_row(top, cells, units, x0, y0, well=None):
    """a row with its device bottoms at y0; returns ({(net, y): x_min} of its tracks, y_bottom, y_top)"""
    conns, x, y0 = [], snap(x0), snap(y0)
    for u in with_taps(units, well):
        xu, x = x, snap(x + u.dx)
        if u.kind == "tap":
            h = u.top - 0.51
            rect(top, ACTIV, x, y0, x + 0.6, y0 + h)
            rect(top, M1, x + 0.1, y0, x + 0.5, y0 + h)
            if u.well == "n":
                rect(top, PSD, x - 0.1, y0 - 0.1, x + 0.7, y0 + h + 0.1)
            for j in range(int((h - 0.3) / 0.5)):
                via(top, CONT, x + 0.3, y0 + 0.3 + j * 0.5, 0.16)
            conns.append((u.nets[0], x + 0.3, y0, "sd"))
            x = snap(xu + u.width + GAP)
            continue
        top.add(gdstk.Reference(cells[u.cellname], (x, y0)))
        if u.kind == "mos":
            d, g, s = u.nets
            p = u.l + 0.38
            for k in range(u.nf + 1):
                conns.append((s if k % 2 == 0 else d, x + 0.15 + k * p, y0, "sd"))
            gates = [x + 0.34 + k * p + u.l / 2 for k in range(u.nf)]
            yb = y0 + u.wf
            rect(top, GATPOLY, min(gates[0] - u.l / 2, gates[0] - 0.15), yb + 0.12,
                 max(gates[-1] + u.l / 2, gates[-1] + 0.15), yb + 0.51)
            for gx in gates:
                rect(top, GATPOLY, gx - u.l / 2, yb, gx + u.l / 2, yb + 0.3)
                via(top, CONT, gx, yb + 0.32, 0.16)
            rect(top, M1, gates[0] - 0.13, yb + 0.19, gates[-1] + 0.13, yb + 0.45)
            conns.append((g, (gates[0] + gates[-1]) / 2, yb + 0.3, "g"))
        elif u.kind == "res":
            heads = [snap(x + k * u.pitch) for k in range(u.n)]
            for hx in heads[1:]:
                top.add(gdstk.Reference(cells[u.cellname], (hx, y0)))
            for k in range(u.n - 1):
                yh = y0 + u.seg + 0.15 if k % 2 == 0 else y0 - 0.41
                rect(top, M1, heads[k] + 0.02, yh, heads[k + 1] + u.w - 0.02, yh + 0.26)
            conns.append((u.nets[0], heads[0] + u.w / 2, y0 - 0.2, "sd"))
            conns.append((u.nets[1], heads[-1] + u.w / 2, y0 - 0.2, "sd"))
        else:
            conns.append((u.nets[0], x + 0.5 + 0.82, y0 + 0.6, "tm1"))
            conns.append((u.nets[1], x + u.w - 1.0, y0 - 0.6, "m5"))
        x = snap(xu + u.width + GAP)
    below = 1.6 if any(u.kind == "cap" for u in units) else 1.0
    sd = row_order([c[0] for c in conns if c[3] != "g"])
    gn = row_order([c[0] for c in conns if c[3] == "g"])
    ytop = y0 + max(u.top for u in units)
    ysd, yg = stack_tracks(sd, y0 - below + 0.15, -1), stack_tracks(gn, ytop + 0.75, 1)
    tracks = {}
    for net, cx, yf, kind in conns:
        yt = (yg if kind == "g" else ysd)[net]
        if kind == "sd":
            rect(top, M1, cx - 0.08, yf, cx - 0.08 + 0.16, yt)
            rect(top, M1, cx - 0.105, yt - 0.145, cx + 0.105, yt + 0.145)
            via(top, V1, cx, yt)
        elif kind == "g":
            rect(top, M1, cx - 0.13, yf, cx + 0.13, yt + 0.145)
            via(top, V1, cx, yt)
        elif kind == "m5":
            rect(top, M5, cx - 0.5, yf + 0.5, cx + 0.5, yt - 0.3)
            stack(top, cx, yt, 5)
        else:
            rect(top, TM1, cx - 0.82, yf + 1.0, cx + 0.82, yt - 0.84)
            stack(top, cx, yt, 6)
        key = (net, yt)
        tracks[key] = min(tracks.get(key, cx), cx)
    ylo = min([y - half(n, 2) for n, y in ysd.items()] + [y0 - 0.6]) - 0.45
    yhi = max([y + half(n, 2) for n, y in yg.items()] + [ytop]) + 0.45
    return tracks, ylo, yhi


def ring(top, x0, y0, x1, y1, nwell):
    """guard ring of taps around (x0, y0, x1, y1): ptap, or ntap in an n-well"""
    w = 0.6
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for a, b, c, d in sides:
        rect(top, ACTIV, a, b, c, d)
        rect(top, M1, a + 0.1, b + 0.1 - (w if c - a == w else 0), c - 0.1, d - 0.1 + (w if c - a == w else 0))
        nx, ny = int((c - a - 0.36) / 0.5), int((d - b - 0.36) / 0.5)
        for i in range(max(nx, 1)):
            for j in range(max(ny, 1)):
                cx = a + (c - a) / 2 if nx <= 1 else a + 0.3 + i * 0.5 + 0.08
                cy = b + (d - b) / 2 if ny <= 1 else b + 0.3 + j * 0.5 + 0.08
                via(top, CONT, cx, cy, 0.16)
    if nwell:
        rect(top, NWELL, x0 - w - 0.5, y0 - w - 0.5, x1 + w + 0.5, y1 + w + 0.5)
    else:
        outer = gdstk.rectangle((x0 - w - 0.1, y0 - w - 0.1), (x1 + w + 0.1, y1 + w + 0.1))
        inner = gdstk.rectangle((x0 + 0.1, y0 + 0.1), (x1 - 0.1, y1 - 0.1))
        for poly in gdstk.boolean(outer, inner, "not", layer=PSD[0], datatype=PSD[1]):
            top.add(poly)
    return (x1 + w / 2, y0 - w / 2)


def track_order(nets):
    """a channel's or the band's tracks: clocks (ck*) at one end behind a supply, then the pairs
    mirrored about the middle, biases and references (v*) and single signals in the middle between
    the other supplies; None for an empty track"""
    nets = sorted(nets)
    clocks = [n for n in nets if n.startswith("ck")]
    supplies = [n for n in SUPPLIES if n in nets]
    head = clocks + supplies[:1] if clocks else []
    rest = supplies[1:] if clocks else supplies
    mirrored = row_order([n for n in nets if n not in clocks + supplies])
    left = mirrored[:len(mirrored) // 2]
    # the inputs outermost: beside the pair's drains, not the outputs that follow them (ota_loop)
    pairs = sorted((n for n in left if n[-1] in "pa"), key=lambda n: n != "inp")
    middle = [n for n in mirrored if n not in pairs and n not in [m[:-1] + {"p": "n", "a": "b"}[m[-1]]
                                                                  for m in pairs]]
    quiet = [n for n in middle if n.startswith("v")]
    middle = rest[:1] + quiet + [n for n in middle if n not in quiet] + rest[1:]
    gap = [None] if pairs and middle else []  # an empty track each side of the middle
    return head + pairs + gap + middle + gap + [m[:-1] + {"p": "n", "a": "b"}[m[-1]] for m in pairs][::-1]


def build(cell, gds_dir):
    ports, devs = devices(cell)
    cols = rows_of(cell, devs)
    # the PCells, each kind and size once
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    wanted = {}
    for col in cols:
        for _, rows in col:
            for row in rows:
                for u in row:
                    key = json.dumps([u.pcell, u.params], sort_keys=True)
                    u.cellname = wanted.setdefault(key, f"{cell}_{u.pcell}{len(wanted)}")
    with tempfile.TemporaryDirectory() as tmp:
        spec = [[name] + json.loads(key) for key, name in wanted.items()]
        json.dump(spec, open(f"{tmp}/devices.json", "w"))
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), f"{tmp}/devices.json",
                        f"{tmp}/pcells.gds"], check=True)
        cells = {c.name: c for c in gdstk.read_gds(f"{tmp}/pcells.gds").cells}
    top = gdstk.Cell(cell)
    for c in cells.values():
        lib.add(c)
    lib.add(top)

    x, channels, ytop = 0.0, [], 0.0
    for col in cols:
        y, taps, xright = 0.0, [], x
        for well, rows in col:
            y0, xmax = y + (2.2 if well != "r" else 0.0), x
            y = y0
            for row in rows:
                # rows stack upwards: drawn once to measure, then at their height
                w = well if well != "r" else None
                _, ylo, yhi = draw_row(gdstk.Cell("probe"), cells, row, x, 0.0, w)
                tracks, ylo, yhi = draw_row(top, cells, row, x, y - ylo, w)
                taps += [(net, yt, x0) for (net, yt), x0 in tracks.items()]
                y += yhi - ylo
                xmax = max(xmax, x + sum(u.width + GAP for u in with_taps(row, w)) - GAP)
            if well != "r":
                tx, ty = ring(top, x - 1.0, y0 - 1.0, xmax + 1.0, y + 1.0, nwell=(well == "p"))
                rect(top, M1, tx - 0.105, ty - 0.145, tx + 0.105, ty + 0.145)
                via(top, V1, tx, ty)
                taps.append(("vdd" if well == "p" else "vss", ty, tx))
                xmax += 1.6 + (0.5 if well == "p" else 0)
                y += 2.2
            y += 1.5
            xright = max(xright, xmax)
        nets = track_order({t[0] for t in taps})
        cx = {n: snap(xright + 1.2 + i * CH_PITCH) for i, n in enumerate(nets) if n}
        for net, yt, x0 in taps:
            h = half(net, 2)
            rect(top, M2, x0 - 0.15, yt - h, cx[net] + half(net, 3), yt + h)
            via(top, V2, cx[net], yt)
        channels.append((cx, taps))
        ytop = snap(max(ytop, y + 1.0))
        x = snap(xright + 1.2 + len(nets) * CH_PITCH + 3.0)

    # Metal4 band above every column: nets of two channels, and the ports
    users = {}
    for cx, taps in channels:
        for net in cx:
            users.setdefault(net, []).append(cx[net])
    band = track_order(n for n in users if len(users[n]) > 1 or n in ports)
    for i, net in enumerate(band):
        if net is None:
            continue
        y4 = ytop + i * CH_PITCH
        xs = users[net]
        h = half(net, 4)
        rect(top, M4, min(xs) - 1.5, y4 - h, max(xs) + h, y4 + h)
        for xc in xs:
            via(top, V3, xc, y4)
        if net in ports:
            rect(top, (50, 2), min(xs) - 1.5, y4 - 0.15, min(xs) - 0.5, y4 + 0.15)
            top.add(gdstk.Label(net, (min(xs) - 1.0, y4), layer=50, texttype=25))
    for cx, taps in channels:
        for net, xc in cx.items():
            ys = [yt for n, yt, _ in taps if n == net]
            if net in band:
                ys.append(ytop + band.index(net) * CH_PITCH)
            h = half(net, 3)
            rect(top, M3, xc - h, min(ys) - h, xc + h, max(ys) + h)
    os.makedirs(gds_dir, exist_ok=True)
    lib.write_gds(os.path.join(gds_dir, cell + ".gds"))
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds")
    for name in ("ash_ota", "ash_cmfb"):
        (x0, y0), (x1, y1) = build(name, out).bounding_box()
        print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
