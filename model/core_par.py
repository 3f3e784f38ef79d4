"""Each plate node's parasitic capacitance in the capacitor core, for the model's equation (1).

A small AC deck of ash_core alone, every switch open, every plate node held by a source at VCM: for
each capacitor X, a 1 V AC drive on both of its plates together moves no charge through X itself, so
the current into one plate is its parasitic alone (TG junctions and overlaps, wire loads, the MIM's
own plate capacitance), and a drive on that plate alone adds X:

    C_par,plate = |I_both| / (2 pi f),      C_X = |I_alone| / (2 pi f) - C_par,plate

The model takes C_par of every plate in units of its own capacitor's C_X, and each C_X in units of
their mean (a unit left off shows as 7/8).
"""
import math
import os
import re
import subprocess

from . import core_netlist, run_noise

F = 1e6


def deck(header, netlist):
    ports, switches, caps = core_netlist.read()
    groups = sorted({g for g, _, _ in switches})
    plates = sorted({n for t, b, _ in caps.values() for n in (t, b)})
    ext = set(ports)
    name = lambda n: n if n in ext else f"xcore.{n}"
    lines = ["* core_par: the core's plate parasitics (model/core_par.py)",
             f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}"]
    for s in ("vinp", "vinn", "refp", "refn", "vcm"):
        lines.append(f"v{s} {s} 0 {{vdd/2}}")
    gates = []
    for g in groups:
        gates += [f"s_{g}", f"s_{g}b"]
        lines += [f"vg_{g} s_{g} 0 0", f"vgb_{g} s_{g}b 0 {{vdd}}"]
    for n in plates:
        if n in ("vinp", "vinn", "refp", "refn", "vcm"):
            continue
        lines.append(f"vp_{n} {name(n)} 0 dc {{vdd/2}} ac 0")
    if set(gates) - set(ports):
        raise ValueError(f"ash_core has no ports {sorted(set(gates) - set(ports))}")
    lines.append("xcore " + " ".join("0" if p == "vss" else p for p in ports) + " ash_core")
    lines += [".control", "set noaskquit"]
    for cap, (t, b, _) in caps.items():
        for plate, other in ((t, b), (b, t)):
            for mode, both in (("both", True), ("alone", False)):
                lines.append(f"alter vp_{plate} ac = 1")
                if both:
                    lines.append(f"alter vp_{other} ac = 1")
                lines.append(f"ac lin 1 {F:g} {F:g}")
                lines.append(f"let c = abs(i(vp_{plate})) / {2 * math.pi * F:.10g}")
                lines.append(f'echo "i_{cap}_{plate}_{mode} = $&c"')
                lines.append(f"alter vp_{plate} ac = 0")
                if both:
                    lines.append(f"alter vp_{other} ac = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(header, netlist, where):
    """{plate node: C_par / C_X} for every plate of every capacitor, and {capacitor: C_X (F)}."""
    path = os.path.join(where, "core_par.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", path], cwd=where, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(where, "core_par.log"), "w") as f:
        f.write(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise RuntimeError("core_par: ngspice failed (see core_par.log)")
    figs = run_noise.figures(log)
    return parse(figs)


def parse(figs):
    """From the deck's i_<cap>_<plate>_<both|alone> figures (F)."""
    _, _, caps = core_netlist.read()
    par, cx = {}, {}
    for cap, (t, b, _) in caps.items():
        vals = []
        for plate in (t, b):
            both = figs[f"i_{cap}_{plate}_both"]
            alone = figs[f"i_{cap}_{plate}_alone"]
            if not (0 <= both < alone):
                raise ValueError(f"core_par: {cap} at {plate}: {both:.3g} F with both plates, "
                                 f"{alone:.3g} F alone")
            vals.append(alone - both)
            par[plate] = both
        cx[cap] = sum(vals) / 2
        if abs(vals[0] - vals[1]) > 0.01 * cx[cap]:
            raise ValueError(f"core_par: {cap} reads {vals[0]:.4g} F from one plate, {vals[1]:.4g} F "
                             "from the other")
    rel = {}
    for cap, (t, b, _) in caps.items():
        for plate in (t, b):
            rel[plate] = par[plate] / cx[cap]
    return rel, cx


def relative(cx):
    """{capacitor: C_X / mean C_X}"""
    if not cx:
        raise ValueError("core_par: no capacitor measured")
    mean = sum(cx.values()) / len(cx)
    return {k: v / mean for k, v in cx.items()}
