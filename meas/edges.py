"""Figures of Ashledger's phase edge at the switch gates (design review R4), from the edge bench.

The bench (benches/edge.sp) writes the gate nets of ash_core's 35 switch groups (s_<g>, s_<g>b), the
clock generator's outputs and the controller's (sw0..sw29, dsel0..3, trk, az, with CMP) to edge.raw;
benches/edge_seq.json says when each phase starts. Each phase's groups are the controller's outputs
2 ns before the phase ends, decoded as ash_swdrv decodes them (model/settings.py): the groups of the
set bits, and a decided group of each pair that dsel names when CMPV rose in the phase, chosen by
x = dsel3 if CMP else dsel2 (dsel0: sp_bx if x else sp_bd; dsel1: sc_tv if x else rc_tv). A sequence may list
its phases instead (phases, initial). Figures, in ns:

  gap_min_ns     smallest gap between successive edges of the phase edge, at 50 % of vdd: the
                 comparator's (STB rising, TRKE and AZE falling) -> group A opening (s falling,
                 sb rising) -> group B opening -> CKSW rising -> the first make (s rising, sb
                 falling, AZE/TRKE rising); from the last crossing of one edge to the first of the next
  sw_gap_min_ns  smallest off-to-on gap between two switches that share a node whose switches change
                 between the two settings (held nodes vcm, vin, ref left out): a switch counts as
                 open once s is below 0.3 vdd and sb above 0.7 vdd (Vgs <= 0 for any voltage within
                 vcm +- 0.2 V), and as closing as soon as s rises above 0.3 vdd or sb falls below 0.7 vdd
  make_max_ns    latest make (s at 50 %) after CLK rising, over every phase, decided groups included
  ctrl_window_min_ns  MEN rising less CKSW rising: the time ash_ctrl has to move SW after its clock
                 (clock to output and route) before the new groups make
  make_edge_max_ns  latest make after CLK rising of the groups that MEN makes (the plan: before 4 ns)
  make_men_max_ns, make_cmpv_max_ns   latest make after MEN rising (groups made by MEN) and after
                 CMPV rising (decided groups whose decision came after MEN), each <= 2 ns by the plan
  ck_gap_min_ns  smallest non-overlap of the CMFB clocks CK1 and CK2: from one falling through 0.3 vdd
                 to the other rising through 0.3 vdd (printed when the waveforms hold them)
  skew_max_ps    largest distance between the s and sb crossings (50 %) of one group's edge
  trk_open_after_clk_max_ns  latest of TRKE falling and STB rising after CLK rising, over the phases
                 that follow a convert phase (TRK high): both must act at CLK rising although TRK
                 moves only after CKSW
  wrong_states   groups whose state 2 ns before a phase ends differs from the setting, and phases
                 whose STB rises where TRK was low in the phase before, or not where it was high
                 (0 when right)
  glitches       groups not in a phase's setting whose s rose past 0.3 vdd during it (0 when right)

Usage: python3 -m meas.edges SEQ.json [RAW] (RAW defaults to $SIGNOFF_DIR/edge.raw). Prints
"name = value" lines; exits non-zero, printing no figure, on a missing or garbled input.
"""
import json
import os
import re
import sys

import numpy as np

OFF_N, OFF_P = 0.3, 0.7      # gate levels, fractions of vdd, past which a TG is open
HALF = 0.5


def read_raw(path):
    """ngspice rawfile (binary or ascii, real) -> (names, 2-D array points x variables)."""
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.find(b"Binary:\n")
    binary = head_end >= 0
    if not binary:
        head_end = data.find(b"Values:\n")
        if head_end < 0:
            raise ValueError(f"{path}: not an ngspice rawfile")
    head = data[:head_end].decode("latin-1")
    m = re.search(r"No\. Variables:\s*(\d+)", head)
    p = re.search(r"No\. Points:\s*(\d+)", head)
    if not m or not p or "complex" in head.split("Flags:")[-1].split("\n")[0]:
        raise ValueError(f"{path}: rawfile header unreadable or not real")
    nv, npts = int(m.group(1)), int(p.group(1))
    var_txt = head.split("Variables:")[-1].strip().splitlines()
    names = [ln.split()[1].lower() for ln in var_txt[:nv]]
    if len(names) != nv:
        raise ValueError(f"{path}: {nv} variables announced, {len(names)} listed")
    if binary:
        body = data[head_end + len(b"Binary:\n"):]
        if len(body) < nv * npts * 8:
            raise ValueError(f"{path}: {len(body)} bytes of data, {nv * npts * 8} announced")
        arr = np.frombuffer(body[:nv * npts * 8], dtype="<f8").reshape(npts, nv)
    else:
        nums = data[head_end + len(b"Values:\n"):].decode("latin-1").split()
        vals = [float(x) for k, x in enumerate(nums) if k % (nv + 1) != 0]
        if len(vals) != nv * npts:
            raise ValueError(f"{path}: {len(vals)} values, {nv * npts} announced")
        arr = np.array(vals).reshape(npts, nv)
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{path}: data not finite")
    return names, arr


def waves(path):
    names, arr = read_raw(path)
    out = {}
    for k, n in enumerate(names):
        n = re.sub(r"^v\((.*)\)$", r"\1", n)
        out[n] = arr[:, k]
    if "time" not in out:
        raise ValueError(f"{path}: no time vector")
    t = out["time"]
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time not increasing")
    return out


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (+1) or falling (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if direction > 0 else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def first(t, v, level, direction, t_from, t_to):
    c = crossings(t, v, level, direction)
    c = c[(c >= t_from) & (c <= t_to)]
    return float(c[0]) if c.size else None


def controller_phases(w, seq):
    """Phases (closed groups, decided groups, comparator controls) from the controller's outputs."""
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from model import settings
    t = w["time"]
    vdd = float(np.max(w["clk"]))
    need = [f"sw{k}" for k in range(30)] + ["dsel0", "dsel1", "dsel2", "dsel3", "trk", "az", "cmp", "cmpv"]
    for n in need:
        if n not in w:
            raise ValueError(f"controller net {n} missing from the waveforms")
    t0, per = seq["t0_ns"] * 1e-9, seq["period_ns"] * 1e-9

    def high(n, at):
        if at < t[0] or at > t[-1]:
            raise ValueError(f"{n} sampled at {at * 1e9:.1f} ns, outside the waveforms")
        return bool(np.interp(at, t, w[n]) > HALF * vdd)

    def state(at):
        bits = {b for b, i in settings.BITS.items() if high(f"sw{i}", at)}
        return bits, [high(f"dsel{j}", at) for j in range(4)]

    phases = []
    for k in range(int(seq["n_phases"])):
        tc = t0 + k * per
        late = min(tc + per - 2e-9, t[-1] - 1e-9)
        bits, (d1, d2, sel0, sel1) = state(late)
        closed = settings.groups(bits)
        m = (t > tc + 1.5e-9) & (t < late)
        cv = bool(np.any(w["cmpv"][m] > HALF * vdd))
        cmp = high("cmp", late)
        x = sel1 if cmp else sel0
        decided = []
        if d1:
            decided += ["sp_bd", "sp_bx"]
            if cv:
                closed.add("sp_bx" if x else "sp_bd")
        if d2:
            decided += ["sc_tv", "rc_tv"]
            if cv:
                closed.add("sc_tv" if x else "rc_tv")
        cmpv_ns = None
        if decided and cv:
            cmpv_ns = (first(t, w["cmpv"], HALF * vdd, 1, tc, late) - tc) * 1e9
        before = tc - 2e-9
        phases.append(dict(setting=f"ctrl{k}", closed=sorted(closed), decided=decided, cmpv_ns=cmpv_ns,
                           trk_before=int(high("trk", before)), az_before=int(high("az", before))))
    initial = sorted(settings.groups(state(t0 - 2e-9)[0]))
    return phases, initial


def analyse(w, seq, switches):
    """All figures (dict) from waves w, the sequence seq and the core's switches."""
    t = w["time"]
    vdd = float(np.max(w["clk"]))
    if vdd < 0.9 or vdd > 1.5:
        raise ValueError(f"clk swings to {vdd:.3f} V: not a supply level")
    groups = [g for g, _ in seq["groups"]]
    cls = dict(seq["groups"])
    for g in groups:
        for n in (f"s_{g}", f"s_{g}b"):
            if n not in w:
                raise ValueError(f"gate net {n} missing from the waveforms")
    t0, per = seq["t0_ns"] * 1e-9, seq["period_ns"] * 1e-9
    if seq.get("phases_from") == "controller":
        phases, initial = controller_phases(w, seq)
    else:
        phases, initial = seq["phases"], seq["initial"]
    held = set(seq["held"])
    prev = set(initial)
    res = dict(window=[], gap=[], sw_gap=[], make=[], make_edge=[], make_men=[], make_cmpv=[], skew=[],
               trk_open=[], wrong=0, glitch=0)
    for k, ph in enumerate(phases):
        tc = t0 + k * per
        if tc + 12e-9 > t[-1]:
            raise ValueError(f"waveforms end before phase {k} is over")
        clk_r = first(t, w["clk"], HALF * vdd, 1, tc - 1e-9, tc + 1e-9)
        if clk_r is None:
            raise ValueError(f"no CLK rising edge near {tc * 1e9:.1f} ns")
        win = (clk_r - 0.2e-9, clk_r + 12e-9)
        closed = set(ph["closed"])
        # phase edge at 50 %
        e0 = []
        stb = first(t, w["stb"], HALF * vdd, 1, clk_r - 0.2e-9, clk_r + 1.5e-9)
        if stb is not None:
            e0.append(stb)
        # STBEN is unknown until the first CLK falling samples TRK
        if k > 0 and (stb is not None) != bool(ph["trk_before"]):
            res["wrong"] += 1
        for n, before in (("trke", ph["trk_before"]), ("aze", ph["az_before"])):
            if before:
                x = first(t, w[n], HALF * vdd, -1, *win)
                if x is None:
                    raise ValueError(f"phase {k}: {n} did not open")
                e0.append(x)
                if n == "trke":
                    res["trk_open"].append(x - clk_r)
        if ph["trk_before"] and stb is not None:
            res["trk_open"].append(stb - clk_r)
        brk = {"A": [], "B": []}
        for g in prev:
            s = first(t, w[f"s_{g}"], HALF * vdd, -1, *win)
            sb = first(t, w[f"s_{g}b"], HALF * vdd, 1, *win)
            if s is None or sb is None:
                raise ValueError(f"phase {k}: group {g} did not open at the edge")
            brk[cls[g]] += [s, sb]
            res["skew"].append(abs(s - sb))
        cksw = first(t, w["cksw"], HALF * vdd, 1, *win)
        if cksw is None:
            raise ValueError(f"phase {k}: no CKSW rising edge")
        men_r = first(t, w["men"], HALF * vdd, 1, *win)
        if men_r is None:
            raise ValueError(f"phase {k}: MEN did not rise")
        res["window"].append(men_r - cksw)
        cmpv_r = None
        if ph["cmpv_ns"] is not None:
            cmpv_r = first(t, w["cmpv"], HALF * vdd, 1, clk_r, clk_r + 12e-9)
            if cmpv_r is None:
                raise ValueError(f"phase {k}: CMPV did not rise")
        makes, make_t = [], {}
        for g in closed:
            s = first(t, w[f"s_{g}"], HALF * vdd, 1, *win)
            sb = first(t, w[f"s_{g}b"], HALF * vdd, -1, *win)
            if s is None or sb is None:
                raise ValueError(f"phase {k}: group {g} did not make")
            make_t[g] = s
            res["skew"].append(abs(s - sb))
            res["make"].append(s - clk_r)
            if g in ph["decided"] and cmpv_r is not None and cmpv_r > men_r:
                res["make_cmpv"].append(s - cmpv_r)
            else:
                res["make_men"].append(s - men_r)
                res["make_edge"].append(s - clk_r)
                makes += [s, sb]
        for n in ("trke", "aze"):
            x = first(t, w[n], HALF * vdd, 1, men_r - 0.5e-9, win[1])
            if x is not None:
                makes.append(x)
        edges = [e0, brk["A"], brk["B"], [cksw], makes]
        edges = [e for e in edges if e]
        for a, b in zip(edges[:-1], edges[1:]):
            res["gap"].append(min(b) - max(a))
        # off-to-on gaps on changing nodes
        t_off, t_on = {}, {}
        for g in prev:
            s = first(t, w[f"s_{g}"], OFF_N * vdd, -1, *win)
            sb = first(t, w[f"s_{g}b"], OFF_P * vdd, 1, *win)
            t_off[g] = max(s, sb)
        for g in closed:
            s = first(t, w[f"s_{g}"], OFF_N * vdd, 1, *win)
            sb = first(t, w[f"s_{g}b"], OFF_P * vdd, -1, *win)
            cand = [x for x in (s, sb) if x is not None]
            if not cand:
                raise ValueError(f"phase {k}: group {g} never reached its on level")
            t_on[g] = min(cand)
        nodes = {}
        for g, a, b in switches:
            for n in (a, b):
                if n not in held:
                    nodes.setdefault(n, set()).add(g)
        for n, gs in nodes.items():
            if (gs & prev) == (gs & closed):
                continue
            for i in gs & prev:
                for j in gs & closed:
                    if i != j:
                        res["sw_gap"].append(t_on[j] - t_off[i])
        # late states, glitches
        t_end = t0 + (k + 1) * per - 2e-9 if k + 1 < len(phases) else t[-1] - 1e-9
        j = int(np.searchsorted(t, t_end))
        for g in groups:
            on = w[f"s_{g}"][j] > HALF * vdd and w[f"s_{g}b"][j] < HALF * vdd
            if on != (g in closed):
                res["wrong"] += 1
            if g not in closed:
                start = t_off[g] + 0.1e-9 if g in prev else clk_r - 0.2e-9
                m = (t > start) & (t < t_end)
                if np.any(w[f"s_{g}"][m] > OFF_N * vdd) or np.any(w[f"s_{g}b"][m] < OFF_P * vdd):
                    res["glitch"] += 1
        prev = closed
    ck_gaps = []
    if "ck1" in w and "ck2" in w:
        lo = OFF_N * vdd
        t_start, t_stop = t0 - 0.5e-9, t0 + (len(phases) - 1) * per + 12e-9
        for a, b in (("ck1", "ck2"), ("ck2", "ck1")):
            falls = crossings(t, w[a], lo, -1)
            rises = crossings(t, w[b], lo, 1)
            for tf in falls[(falls > t_start) & (falls < t_stop)]:
                nxt = rises[rises > tf - per / 2]
                if nxt.size == 0 or nxt[0] > tf + per / 2:
                    raise ValueError(f"{b} does not rise after {a} falls at {tf * 1e9:.1f} ns")
                ck_gaps.append(nxt[0] - tf)
        if not ck_gaps:
            raise ValueError("no CMFB clock edge found")
    if not res["gap"] or not res["sw_gap"] or not res["make"]:
        raise ValueError("no edge found to measure")
    out = dict(gap_min_ns=min(res["gap"]) * 1e9, sw_gap_min_ns=min(res["sw_gap"]) * 1e9,
               ctrl_window_min_ns=min(res["window"]) * 1e9,
               make_max_ns=max(res["make"]) * 1e9, make_edge_max_ns=max(res["make_edge"]) * 1e9,
               make_men_max_ns=max(res["make_men"]) * 1e9,
               skew_max_ps=max(res["skew"]) * 1e12, wrong_states=res["wrong"], glitches=res["glitch"])
    if ck_gaps:
        out["ck_gap_min_ns"] = min(ck_gaps) * 1e9
    if res["trk_open"]:
        out["trk_open_after_clk_max_ns"] = max(res["trk_open"]) * 1e9
    if res["make_cmpv"]:
        out["make_cmpv_max_ns"] = max(res["make_cmpv"]) * 1e9
    return out


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m meas.edges SEQ.json [RAW]")
    with open(argv[1]) as f:
        seq = json.load(f)
    keys = ("n_phases",) if seq.get("phases_from") == "controller" else ("phases", "initial")
    for key in ("t0_ns", "period_ns", "groups", "held", "core") + keys:
        if key not in seq:
            raise ValueError(f"{argv[1]}: no '{key}'")
    raw = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "edge.raw")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sys.path.insert(0, root)
    from model import core_netlist
    _ports, switches, _caps = core_netlist.read(os.path.join(root, seq["core"]))
    figs = analyse(waves(raw), seq, switches)
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main(sys.argv)
