#!/usr/bin/env python3
"""Switch widths of Ashledger's capacitor core, branch by branch at ss_cold (design review R3).

Each of ash_core's 35 switch groups is one ash_tg a side (NMOS width w_<group>, PMOS twice, L 0.13 um).
The rule (architecture, Switches), for each switch in every setting where it is closed, at ss_cold and
at the worst voltage it passes:

  * in the op-amp loop (its part of the network reaches a summing node sn): Ron * C_series gives a
    pole >= RATIO x the loop's unity-gain frequency F_U (atan(1/6) = 9.5 deg of phase at 6x);
  * outside the loop: Ron * C <= TAU / 2 (6 ns / 2: every branch there has a top-plate and a
    bottom-plate switch in series, so the branch settles with tau <= 6 ns: 10 bits in 46 ns).

C_series is the capacitance the switch sees between its two nodes with the setting's other closed
switches ideal: core capacitors (1 pF a cap_cmim unit), the core's wire loads, the TGs' own terminal
capacitance (overlap and junction, from the sweep below; on-channel capacitance of closed ones); vcm,
refp/refn, vinp/vinn (bench source impedances left out: the rule is on the switches) and the op-amp
outputs (low impedance above crossover) held; the op-amp inputs sn1/sn2 float with C_OTA_IN, so a
switch in series with C_i sees C_i in series with the rest of the summing node.

Passed voltage: every node swings within vcm +- 0.2 V (inputs, plate tops, op-amp outputs) or sits at
vcm (summing nodes, plates at ground), so a TG's worst Ron is the peak of Ron(V) over vcm +- 0.2 V,
at mid-rail; only the reference switches pass a fixed refp = vcm + 0.2 V or refn = vcm - 0.2 V.

Tables come from ngspice sweeps of cells/ash_tg.spice itself (Wp = 2 Wn, its finger geometry), since
sizing/tables/tg_*.csv hold Wn = Wp gates: Ron*Wn against the passed voltage (ss_cold sizes; tt and
ff_cold printed), per-um terminal capacitance (ss_cold), and the channel charge a closed TG holds at
ff_cold (integral of the intrinsic cgs + cgd over the gate swing) with its overlap feedthrough.

A group is as wide as its most demanding setting asks, up to WMAX. The rule asks for 45 to 140 um
at mid-rail in the loop at 35 MHz; past about 40 to 50 um each um adds 2.0 fF to both nodes (which
lowers the loop's feedback factor) and 0.4 fC of feedthrough at ff_cold, so such groups stay at
WMAX and the pole ratio each reaches is printed as unmet: the rule is not eased. The whole loop of
each setting is printed as a check: the feedback factor's phase lag at F_U as an equivalent pole.

Usage: python3 sizing/size_switches.py [--fu 35e6] [--ratio 6] [--wmax 48] [--write]
  --write puts the widths and finger counts into cells/ash_core.spice.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import core_netlist, settings  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
CORE = os.path.join(ROOT, "cells", "ash_core.spice")
TG = os.path.join(ROOT, "cells", "ash_tg.spice")

CORNERS = {
    "tt": dict(mos="mos_tt", vdd=1.2, temp=27),
    "ss_cold": dict(mos="mos_ss", vdd=1.14, temp=0),
    "ff_cold": dict(mos="mos_ff", vdd=1.26, temp=0),
}
SWING = 0.2          # V: every signal node within vcm +- SWING
C_UNIT = 1.0e-12     # F: one cap_cmim unit of ash_core (25.8 um square)
# switches on C_r's top plate and their twins on C_s's top plate (equal widths: matched parasitics).
# rc_ref stays at its own width (a wider one leaves more charge on C_rc's top when it opens); ash_core
# carries twins instead: on C_rc's top, a MOS pair held off with sc_vin's plate-side load; on C_sc's top,
# rc_ref's, and a copy of rc_ref's dummy.
MATCHED = [("rc_tv", "sc_tv"), ("rc_tc", "sc_tc"),
           ("rp_ref", "sp_vin"), ("rp_tv", "sp_tv"), ("rp_tn", "sp_tn")]
JOINS = ("p_join", "c_join")
# the input's sampling branches (setting 1): top and bottom switch together add at most TAU_IN to the
# input's time constant (N2), so each Ron * C <= TAU_IN / 2 at ss_cold
INPUT = ("sp_vin", "sc_vin", "sc_bv")
TAU_IN = 2e-9
# in-loop switches at the summing and c nodes: their channel charge, mismatched between the sides by
# the kit's length draw, is frozen into the residue 10 to 13 times a conversion (N9), so they stop at
# WNODE rather than WMAX (design notes, 'Switch charge at the summing and c nodes')
NODE = ("sc_bd", "sc_bx", "ic_tc", "cn_v", "rc_tc", "sc_tc", "sp_bd", "sp_bx", "ip_tn", "rp_tn", "sp_tn")
C_OTA_IN = 0.15e-12  # F: op-amp input capacitance a side (NMOS pair and its routing), estimate
# C_sc's top to vcm in the transfer (and its twin on C_rc): in series with the whole transfer loop;
# at 48 um ota_settle's convert step kept a 9 ns tail at ss_cold (design notes, 'Op-amp, second cut')
TRANSFER = ("sc_tv", "rc_tv")
FINGER_UM = 6.0      # um: NMOS finger width aimed at (PMOS fingers twice): gate resistance, layout
GROUND = {"vcm", "refp", "refn", "vinp", "vinn", "out1", "out2", "vdd", "vss", "0"}
SUMMING = {"sn1", "sn2"}


# ngspice sweeps of ash_tg


def run_ngspice(deck, wd):
    path = os.path.join(wd, "sweep.sp")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    res = subprocess.run(["ngspice", "-b", path], cwd=wd, env=env, capture_output=True, text=True,
                         timeout=300)
    if res.returncode != 0 or re.search(r"^\s*error", res.stdout + res.stderr, re.I | re.M):
        sys.stderr.write(res.stdout[-2000:] + res.stderr[-2000:])
        raise RuntimeError("ngspice failed on a switch sweep")


def read_wrdata(path, ncols):
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * ncols:
        raise RuntimeError(f"{path}: expected {2 * ncols} columns, got {d.shape}")
    return d[:, 0], d[:, 1::2]


def header(corner):
    c = CORNERS[corner]
    return (f".lib {MODELS}/cornerMOSlv.lib {c['mos']}\n.include {TG}\n.temp {c['temp']}\n"
            f"vdd vdd 0 {c['vdd']}\n")


def sweep_ron(corner, wd, wn=10.0):
    """Ron*Wn (ohm*um) of ash_tg (Wp = 2 Wn, nf = 2) against the passed voltage: 1 mV across it."""
    c = CORNERS[corner]
    deck = (f"* ash_tg on-resistance {corner}\n" + header(corner) +
            f"va a 0 0\nvb b a 1m\nx1 a b vdd 0 vdd 0 ash_tg wn={wn}u wp={2 * wn}u nf=2\n"
            f".control\ndc va 0 {c['vdd']} 0.005\nlet r = 1m / abs(vb#branch)\nwrdata ron.txt r\n"
            ".endc\n.end\n")
    run_ngspice(deck, wd)
    v, r = read_wrdata(os.path.join(wd, "ron.txt"), 1)
    return v, r[:, 0] * wn


def sweep_charge(corner, wd, vpass, wn=10.0):
    """Per um of Wn at the passed voltage vpass: channel charge of the NMOS and of the PMOS when closed
    (integral of intrinsic cgs + cgd over the gate swing), overlap capacitance of each (gate to one
    terminal) and junction capacitance at one terminal."""
    c = CORNERS[corner]
    dn, dp = "@n.x1.xmn.nsg13_lv_nmos", "@n.x2.xmp.nsg13_lv_pmos"
    vecs = [f"{dn}[cgs]", f"{dn}[cgd]", f"{dp}[cgs]", f"{dp}[cgd]", f"{dn}[cgsol]", f"{dn}[cgdol]",
            f"{dp}[cgsol]", f"{dp}[cgdol]", f"{dn}[cjs]", f"{dn}[cjd]", f"{dp}[cjs]", f"{dp}[cjd]"]
    deck = (f"* ash_tg channel charge {corner} at {vpass} V\n" + header(corner) +
            f"vv v 0 {vpass}\nvg g 0 0\ne2 gb 0 vdd g 1\n"
            f"x1 v v g vdd vdd 0 ash_tg wn={wn}u wp={2 * wn}u nf=2\n"      # NMOS swept on, PMOS off
            f"x2 v v 0 gb vdd 0 ash_tg wn={wn}u wp={2 * wn}u nf=2\n"       # PMOS swept on, NMOS off
            ".control\nsave " + " ".join(vecs) + f"\ndc vg 0 {c['vdd']} 0.005\n"
            "wrdata q.txt " + " ".join(vecs) + "\n.endc\n.end\n")
    run_ngspice(deck, wd)
    vg, y = read_wrdata(os.path.join(wd, "q.txt"), len(vecs))
    qn = np.trapezoid(y[:, 0] + y[:, 1], vg) / wn
    qp = np.trapezoid(y[:, 2] + y[:, 3], vg) / wn
    off = 0                      # gate swing start: NMOS off (vg = 0), PMOS off (gb = vdd)
    on = len(vg) - 1
    return dict(
        qn=qn, qp=qp,
        cov_n=0.5 * (y[off, 4] + y[off, 5]) / wn, cov_p=0.5 * (y[off, 6] + y[off, 7]) / wn,
        cj=0.5 * (y[off, 8] + y[off, 9] + y[off, 10] + y[off, 11]) / wn,
        cch_on=0.5 * (y[on, 0] + y[on, 1] + y[on, 2] + y[on, 3]) / wn,
    )


# the core's switches and capacitors


def parse_core(path=CORE):
    """Switches, capacitors and fixed loads of ash_core, read through model.core_netlist; wire loads
    (xw_*) by node; dummies and load pads as (node, NMOS width expression, sides): a dummy holds both
    channel ends on its node, a pad one drain (the twin's open end)."""
    _, switches, units = core_netlist.read(path)
    sw = [dict(inst=f"x{g}{a[-1]}", a=a, b=b, group=g, side=a[-1]) for g, a, b in switches]
    caps = {}
    for top, bot, n in units.values():
        caps[(top, bot)] = caps.get((top, bot), 0.0) + n * C_UNIT
    text = re.sub(r"\n\+", " ", open(path).read())
    loads, extra = {}, []
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        name = tok[0].lower()
        if "cparasitic" in tok:
            m = re.search(r"c=([\d.]+)f", line)
            loads[tok[1]] = loads.get(tok[1], 0.0) + float(m.group(1)) * 1e-15
        elif name.startswith(("xdm_", "xpad_")):
            extra.append((tok[1], re.search(r"wn=\{([^}]*)\}", line).group(1), 2))
    groups = [g for g, _ in settings.GROUPS]
    seen = {s["group"] for s in sw}
    if seen != set(groups) or len(sw) != 2 * len(groups):
        raise ValueError("ash_core's switches do not match settings.GROUPS")
    return sw, caps, loads, extra


def load_width(expr, widths):
    """NMOS width (um) of a dummy or pad, from its expression in the groups' widths (w_<group>)."""
    env = {f"w_{g}": w * 1e6 for g, w in widths.items()}
    if not re.fullmatch(r"[\w\s/*.+-]+", expr):
        raise ValueError(f"unreadable width expression {expr!r}")
    return float(eval(expr, {"__builtins__": {}}, env))


def setting_list():
    """Every switch setting that ash_ctrl drives, as sets of core groups."""
    out = {}
    for n in [str(k) for k in range(1, 15)] + ["reset"]:
        out[n] = settings.setting_groups(n)
    for n in ("8", "10"):     # the LSB convert (phase 27) adds the p-set clear
        out[n + "+lsbclr"] = settings.setting_groups(n) | settings.setting_groups("lsbclr")
    return out


# the network of one setting


class Core:
    """ash_core as a linear network: capacitors, wire loads, TG terminal capacitance, closed TGs as
    resistors at their worst passed voltage."""

    def __init__(self, ron_table, term):
        self.sw, self.caps, self.loads, self.extra = parse_core()
        self.groups = [g for g, _ in settings.GROUPS]
        self.v_ron, self.ronw = ron_table
        self.term = term
        nodes = set()
        for s in self.sw:
            nodes.update((s["a"], s["b"]))
        for a, b in self.caps:
            nodes.update((a, b))
        self.nodes = sorted(nodes - GROUND)
        self.idx = {n: k for k, n in enumerate(self.nodes)}
        self.coupling = {g: (lambda closed, widths, vcm, ideal, f, g=g:
                             self.source_vector(g, closed, widths, vcm, ideal, f)) for g in ("out1", "out2")}

    def worst_ron_w(self, s, vcm):
        """Worst Ron*Wn over the voltages this TG passes, and the voltage where it is."""
        ends = {s["a"], s["b"]}
        if "refp" in ends:
            lo = hi = vcm + SWING
        elif "refn" in ends:
            lo = hi = vcm - SWING
        else:
            lo, hi = vcm - SWING, vcm + SWING
        m = (self.v_ron >= lo - 3e-3) & (self.v_ron <= hi + 3e-3)
        k = np.argmax(self.ronw[m])
        return self.ronw[m][k], self.v_ron[m][k]

    def elements(self, closed, widths, vcm, ideal=False):
        """(a, b, conductance, capacitance) of every two-terminal element."""
        out = [(a, b, 0.0, c) for (a, b), c in self.caps.items()]
        out += [(n, "vss", 0.0, c) for n, c in self.loads.items()]
        out += [(n, "vss", 0.0, C_OTA_IN) for n in SUMMING]
        t = self.term
        for n, expr, ends in self.extra:
            w = load_width(expr, widths)
            out.append((n, "vss", 0.0, ends * w * (t["cov_n"] + t["cov_p"] + t["cj"])))
        for s in self.sw:
            w = widths[s["group"]] * 1e6
            cterm = w * (t["cov_n"] + t["cov_p"] + t["cj"])
            on = s["group"] in closed
            if on:
                cterm += w * t["cch_on"]
            out.append((s["a"], "vss", 0.0, cterm))
            out.append((s["b"], "vss", 0.0, cterm))
            if on:
                r = 1e-3 if ideal else self.worst_ron_w(s, vcm)[0] / w
                out.append((s["a"], s["b"], 1.0 / r, 0.0))
        return out

    def matrices(self, closed, widths, vcm, ideal=False):
        n = len(self.nodes)
        G, C = np.zeros((n, n)), np.zeros((n, n))
        for a, b, g, c in self.elements(closed, widths, vcm, ideal):
            ia, ib = self.idx.get(a), self.idx.get(b)
            for M, y in ((G, g), (C, c)):
                if y == 0.0:
                    continue
                if ia is not None:
                    M[ia, ia] += y
                if ib is not None:
                    M[ib, ib] += y
                if ia is not None and ib is not None:
                    M[ia, ib] -= y
                    M[ib, ia] -= y
        return G, C, None

    def source_vector(self, node, closed, widths, vcm, ideal, f):
        """Current into each floating node per volt on the held node."""
        v = np.zeros(len(self.nodes), complex)
        for a, b, g, c in self.elements(closed, widths, vcm, ideal):
            y = g + 2j * math.pi * f * c
            if a == node and b in self.idx:
                v[self.idx[b]] += y
            elif b == node and a in self.idx:
                v[self.idx[a]] += y
        return v

    def parts(self, closed, widths, vcm):
        """Connected parts of the floating nodes (through capacitors and closed switches)."""
        adj = {k: set() for k in range(len(self.nodes))}
        for a, b, g, c in self.elements(closed, widths, vcm):
            if a in self.idx and b in self.idx:
                adj[self.idx[a]].add(self.idx[b])
                adj[self.idx[b]].add(self.idx[a])
        left, parts = set(range(len(self.nodes))), []
        while left:
            stack = [left.pop()]
            part = set(stack)
            while stack:
                k = stack.pop()
                for j in adj[k]:
                    if j in left:
                        left.remove(j)
                        part.add(j)
                        stack.append(j)
            parts.append(sorted(part))
        return parts

    def in_loop_part(self, closed, s):
        """Whether switch s lies in a part of the network that reaches a summing node."""
        for part in self.parts(closed, {g: 1e-6 for g in self.groups}, 0.6):
            names = {self.nodes[k] for k in part}
            if names & SUMMING and (s["a"] in names or s["b"] in names):
                return True
        return False

    def tau(self, closed, widths, vcm):
        """Slowest time constant of each connected part: list of (tau, in_loop, nodes)."""
        G, C, _ = self.matrices(closed, widths, vcm)
        out = []
        for part in self.parts(closed, widths, vcm):
            Gp, Cp = G[np.ix_(part, part)], C[np.ix_(part, part)]
            if not Gp.any():
                continue
            lam = np.linalg.eigvals(np.linalg.solve(Cp, Gp)).real
            lam = lam[lam > 1e3]                     # zero modes: charge held on floating nodes
            if lam.size == 0:
                continue
            names = [self.nodes[k] for k in part]
            out.append((1.0 / lam.min(), bool(set(names) & SUMMING), names))
        return out


def beta_lag(core, closed, widths, vcm, f):
    """Phase lag (rad) that the closed switches' on-resistance adds to the differential feedback
    factor (sn1 - sn2) / (out1 - out2) of one setting at frequency f; nan if no feedback path."""
    def beta(ideal):
        G, C, _ = core.matrices(closed, widths, vcm, ideal)
        n = len(core.nodes)
        rhs = np.zeros(n, complex)
        Y = G + 2j * math.pi * f * C
        # out1 = +1/2, out2 = -1/2: their currents into the floating nodes
        for node, vo in (("out1", 0.5), ("out2", -0.5)):
            rhs += vo * core.coupling[node](closed, widths, vcm, ideal, f)
        v = np.linalg.solve(Y, rhs)
        return v[core.idx["sn1"]] - v[core.idx["sn2"]]
    b0, b1 = beta(True), beta(False)
    if abs(b0) < 1e-3:
        return float("nan"), abs(b0)
    return float(np.angle(b0 / b1)), abs(b0)


def margins(core, widths, sets, vcm, fu, ratio, tau_out):
    """log(limit / figure) of every constraint (>= 0 where the rule holds): in the loop the feedback
    factor's phase lag at f_u against atan(1 / ratio) (a single pole at ratio x f_u), outside it
    each network part's slowest tau against tau_out."""
    out = []
    lag_max = math.atan(1.0 / ratio)
    for name, closed in sets.items():
        lag, _ = beta_lag(core, closed, widths, vcm, fu)
        if lag == lag:
            out.append((math.log(lag_max / max(lag, 1e-9)), name, True, lag, ["sn1", "sn2"]))
        for tau, in_loop, part in core.tau(closed, widths, vcm):
            if not in_loop:
                out.append((math.log(tau_out / tau), name, False, tau, part))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fu", type=float, default=35e6, help="loop unity-gain frequency at ss_cold, Hz")
    ap.add_argument("--ratio", type=float, default=6.0, help="switch pole / loop unity-gain frequency")
    ap.add_argument("--tau", type=float, default=6e-9, help="largest tau outside the loop, s")
    ap.add_argument("--wmax", type=float, default=48.0, help="largest NMOS width of a group, um")
    ap.add_argument("--wnode", type=float, default=32.0, help="largest width of a group at sn or c, um")
    ap.add_argument("--wtransfer", type=float, default=96.0, help="largest width of sc_tv and rc_tv, um")
    ap.add_argument("--winput", type=float, default=160.0, help="largest width of an input group, um")
    ap.add_argument("--write", action="store_true", help="write widths into cells/ash_core.spice")
    args = ap.parse_args()

    with tempfile.TemporaryDirectory(prefix="core_sw_") as wd:
        os.symlink(SPICEINIT, os.path.join(wd, ".spiceinit"))
        ron = {c: sweep_ron(c, wd) for c in CORNERS}
        vcm_ss = CORNERS["ss_cold"]["vdd"] / 2
        term = sweep_charge("ss_cold", wd, vcm_ss)
        vcm_ff = CORNERS["ff_cold"]["vdd"] / 2
        q_ff = {v: sweep_charge("ff_cold", wd, round(v, 3))
                for v in (vcm_ff - SWING, vcm_ff, vcm_ff + SWING)}

    v, r = ron["ss_cold"]
    print("ash_tg (Wp = 2 Wn, nf = 2) Ron*Wn at ss_cold, kOhm*um:  " +
          "  ".join(f"{x:.2f} V {np.interp(x, v, r) / 1e3:.2f}" for x in (0.2, 0.37, 0.5, 0.57, 0.65, 0.77, 0.94)))
    kpk = np.argmax(r[(v > 0.3) & (v < 0.9)])
    ronpk = r[(v > 0.3) & (v < 0.9)][kpk]
    print(f"  peak {r[(v > 0.3) & (v < 0.9)][kpk] / 1e3:.1f} kOhm*um at "
          f"{v[(v > 0.3) & (v < 0.9)][kpk]:.3f} V (mid-rail: both devices near threshold)")
    print(f"terminal capacitance per um of Wn at ss_cold: overlap NMOS {term['cov_n'] * 1e15:.2f} fF, "
          f"PMOS (2 Wn) {term['cov_p'] * 1e15:.2f} fF, junctions {term['cj'] * 1e15:.2f} fF, "
          f"closed-channel {term['cch_on'] * 1e15:.2f} fF")

    core = Core(ron["ss_cold"], term)
    sets = setting_list()
    groups = core.groups

    # each switch against the capacitance in series with it (its branch), iterated since the TGs'
    # own capacitance moves with the widths
    w = {g: 5e-6 for g in groups}
    for _ in range(40):
        req = required_widths(core, sets, w, vcm_ss, args)
        new = {g: min(max(math.ceil(req[g][0] * 2e6 - 1e-6) / 2, 0.5), cap_of(g, args)) * 1e-6 for g in groups}
        if new == w:
            break
        w = new
    else:
        print("note: the width iteration did not settle in 40 steps")
    # matched top plates: in a share, C_r's and C_s's tops are joined and the charge they hold divides
    # over both capacitors and both top nodes' parasitics; with those parasitics equal the halving is
    # exact, with them unequal each share loses (P_r - P_s) / (2 C) and the tracked sequences do not
    # cancel it (model/charge.py with per-node parasitics; design notes, 'The whole converter'). So every switch on
    # C_r's top has a twin of equal width on C_s's top, and the joining switch has an odd finger
    # count (equal source and drain diffusions).
    for a, b in MATCHED:
        w[a] = w[b] = max(w[a], w[b])
    capped = [g for g in groups if req[g][0] * 1e6 > cap_of(g, args) + 0.5]
    if capped:
        print(f"\nUNMET: the rule asks for {len(capped)} groups wider than their cap ({args.wmax:g} um, {args.wnode:g} um at sn and c, {args.winput:g} um at the input; NMOS; "
              "PMOS twice):")
        print("  " + ", ".join(f"{g} {req[g][0] * 1e6:.0f} um" for g in capped))
        print(f"  Mid-rail TGs at ss_cold give {ronpk / 1e3:.1f} kOhm*um: a switch in series with 4 pF at "
              f"{args.ratio:g} x {args.fu / 1e6:g} MHz needs {ronpk * 2 * math.pi * args.ratio * args.fu * 4e-12:.0f} um,"
              f" and each um adds {(term['cov_n'] + term['cov_p'] + term['cj']) * 1e15:.1f} fF to both its nodes and"
              f" {(q_ff[vcm_ff]['cov_p'] - q_ff[vcm_ff]['cov_n']) * CORNERS['ff_cold']['vdd'] * 1e15:.2f} fC of feedthrough"
              " at ff_cold.")
        print("  Those groups are held at their cap; the pole ratio each reaches is in the table.")
    uses = {g: (None, req[g][1], req[g][2], None) for g in groups}

    print(f"\nrule at ss_cold, vcm = {vcm_ss:.2f} V: in loop Ron * C_series <= {1e9 / (2 * math.pi * args.ratio * args.fu):.3f} ns "
          f"(pole >= {args.ratio:g} x f_u = {args.ratio * args.fu / 1e6:.0f} MHz); outside Ron * C <= {args.tau * 0.5e9:g} ns "
          f"(two in series: tau <= {args.tau * 1e9:g} ns)")
    print("charge at ff_cold (vcm = %.2f V, worst of vcm +- 0.2 V): channel charge held by the closed TG "
          "(Qn, Qp);\n  ft = net overlap charge put on one terminal when s and sb swing together (PMOS gain)"
          % vcm_ff)
    print(f"{'group':8s} {'cls':3s} {'loop':4s} {'V pass':>10s} {'Ron ohm':>8s} {'C pF':>6s} "
          f"{'setting':>9s} {'tau ns':>7s} {'pole/fu':>7s} {'Wn um':>6s} {'nf':>3s} "
          f"{'Qn fC':>6s} {'Qp fC':>6s} {'ft fC':>6s}")
    rows = []
    for g, cls in settings.GROUPS:
        s1 = [s for s in core.sw if s["group"] == g]
        rws = [core.worst_ron_w(s, vcm_ss) for s in s1]
        rw = max(x[0] for x in rws)
        wum = w[g] * 1e6
        ron_g = rw / wum
        m, sname, in_loop, fig = uses.get(g, (float("nan"), "-", False, float("nan")))
        cbr = branch_c(core, sets[sname], w, vcm_ss, s1[0]) if sname in sets else float("nan")
        tau_s = ron_g * cbr
        pole = 1.0 / (2 * math.pi * tau_s) / args.fu if in_loop else float("nan")
        vq = [x[1] for x in rws]
        qs = [q_ff[min(q_ff, key=lambda x: abs(x - (vcm_ff + (v - vcm_ss))))] for v in vq]
        qn = max(q["qn"] for q in qs) * wum
        qp = max(q["qp"] for q in qs) * wum
        q = qs[0]
        ft = (q["cov_p"] - q["cov_n"]) * wum * CORNERS["ff_cold"]["vdd"]
        nf = max(2, 2 * math.ceil(wum / FINGER_UM / 2))
        if g in JOINS:
            nf += 1                    # odd: the same diffusion on both joined tops
        vtxt = "/".join(sorted({f"{v:.2f}" for v in vq}))
        rows.append((g, cls, in_loop, vtxt, ron_g, cbr, sname, tau_s, pole, wum, nf, qn, qp, ft))
        loop = "in" if in_loop else "out"
        print(f"{g:8s} {cls:3s} {loop:4s} {vtxt:>10s} {ron_g:8.0f} {cbr * 1e12:6.2f} {sname:>9s} "
              f"{tau_s * 1e9:7.3f} {pole:7.2f} {wum:6.1f} {nf:3d} {qn * 1e15:6.2f} {qp * 1e15:6.2f} {ft * 1e15:6.1f}")
    allm = margins(core, w, sets, vcm_ss, args.fu, args.ratio, args.tau)
    print("\nwhole networks, as a check of the per-switch rule:")
    print("in-loop settings: equivalent pole ratio (1/tan of the lag at f_u), |beta| at f_u")
    line = []
    for name, closed in sets.items():
        lag, b = beta_lag(core, closed, w, vcm_ss, args.fu)
        line.append(f"{name}: {1 / math.tan(lag):.1f} ({b:.2f})")
    print("  " + "; ".join(line))
    outm = [m for m in allm if not m[2]]
    wo = min(outm, key=lambda m: m[0])
    print(f"slowest part outside the loop: setting {wo[1]}, tau {wo[3] * 1e9:.2f} ns ({', '.join(wo[4][:4])})")
    inl = [m for m in allm if m[2]]
    wl = min(inl, key=lambda m: m[0])
    print(f"least equivalent pole ratio of a whole loop: {1 / math.tan(wl[3]):.2f} (setting {wl[1]}); "
          f"total NMOS width {sum(w.values()) * 1e6:.0f} um a side")
    slow_in = max((t for n, c in sets.items() for t in core.tau(c, w, vcm_ss) if t[1]), key=lambda t: t[0])
    print(f"slowest mode of a network in the loop (op-amp outputs held, summing nodes floating): "
          f"{slow_in[0] * 1e9:.2f} ns")
    print(f"closed-TG charge at ff_cold, all groups: Qn {sum(r[11] for r in rows) * 1e15:.0f} fC, "
          f"Qp {sum(r[12] for r in rows) * 1e15:.0f} fC a side")
    if args.write:
        write_core(rows)
    return rows


def cap_of(g, args):
    """Largest NMOS width (um) that group g may take."""
    if g in TRANSFER:
        return args.wtransfer
    return args.wnode if g in NODE else args.winput if g in INPUT else args.wmax


def required_widths(core, sets, widths, vcm, args):
    """Per group: (NMOS width the rule asks for, binding setting, in loop) at the present widths.
    In the loop Ron * C_series <= 1 / (2 pi ratio f_u); outside Ron * C <= tau / 2, since every
    branch outside the loop has two switches in series (a top and a bottom plate)."""
    tau_in = 1.0 / (2 * math.pi * args.ratio * args.fu)
    out = {}
    for g in core.groups:
        best = (0.0, "-", False)
        for name, closed in sets.items():
            if g not in closed:
                continue
            for s in (x for x in core.sw if x["group"] == g):
                c = branch_c(core, closed, widths, vcm, s)
                in_loop = core.in_loop_part(closed, s)
                lim = tau_in if in_loop else args.tau / 2
                if g in INPUT and name == "1":
                    lim = min(lim, TAU_IN / 2)
                wreq = core.worst_ron_w(s, vcm)[0] * c / lim * 1e-6
                if wreq > best[0]:
                    best = (wreq, name, in_loop)
        out[g] = best
    return out


def branch_c(core, closed, widths, vcm, s):
    """Capacitance a switch charges: seen between its terminals (held nodes at AC ground), with
    the other closed switches ideal and itself open."""
    f = 1e6
    others = {g for g in closed if g != s["group"]}
    G, C, _ = core.matrices(others, widths, vcm, ideal=True)
    Y = G + 2j * math.pi * f * C
    ia, ib = core.idx.get(s["a"]), core.idx.get(s["b"])
    rhs = np.zeros(len(core.nodes), complex)
    if ia is not None:
        rhs[ia] += 1.0
    if ib is not None:
        rhs[ib] -= 1.0
    v = np.linalg.solve(Y, rhs)
    z = (v[ia] if ia is not None else 0) - (v[ib] if ib is not None else 0)
    return float(1.0 / (2 * math.pi * f * abs(z)))


def write_core(rows):
    text = open(CORE).read()
    for g, *_rest in rows:
        wum, nf = _rest[8], _rest[9]
        text, n = re.subn(rf"(\+?[^\n]*\bw_{g}=)[\d.]+u", rf"\g<1>{wum:g}u", text, count=1)
        if n != 1:
            raise RuntimeError(f"w_{g} default not found in ash_core")
        text, n = re.subn(rf"(ash_tg wn=\{{w_{g}\}} wp=\{{2\*w_{g}\}} nf=)\d+", rf"\g<1>{nf}", text)
        if n != 2:
            raise RuntimeError(f"group {g}: expected two TG instances in ash_core, found {n}")
    with open(CORE, "w") as f:
        f.write(text)
    print(f"widths and finger counts written to {CORE}")


if __name__ == "__main__":
    main()
