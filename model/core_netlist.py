"""Connectivity of the capacitor core, read from cells/ash_core.spice.

The ideal charge model and the controller bench's core model take the core's switches and capacitors
from the netlist itself, so a wrong wire there shows up as a wrong charge. Each switch is an ash_tg
instance 'x<group><side> a b s_<group> s_<group>b vdd vss ash_tg ...'; each capacitor unit an instance
'xc<cap><side>_<unit> top bottom cap_cmim ...'. Charge-injection dummies 'xdm_...' (an ash_tg with both channel
ends on one node) and load pads 'xpad_...' (a TG held open, both ends on one node) connect
nothing and are left out.
"""
import os
import re
from collections import OrderedDict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "cells", "ash_core.spice")


def _logical_lines(path):
    lines = []
    with open(path) as f:
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("*") or not raw.strip():
                continue
            if raw.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation line with nothing before it")
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    return lines


def read(path=CORE):
    """Return (ports, switches, caps) of subckt ash_core.

    switches: list of (group, node_a, node_b); caps: OrderedDict name -> (top, bottom, units), where
    name is '<cap><side>' (e.g. 'rc1', 'e2') and units counts the 1 pF unit instances.
    """
    lines = _logical_lines(path)
    start = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt ash_core ")]
    if len(start) != 1:
        raise ValueError(f"{path}: expected one '.subckt ash_core'")
    ports = [t for t in lines[start[0]].split()[2:] if "=" not in t]
    switches, caps = [], OrderedDict()
    for l in lines[start[0] + 1:]:
        if l.lower().startswith(".ends"):
            break
        tok = l.split()
        if tok[0].lower().startswith("xw"):
            continue                                  # estimated wire loads
        m = re.fullmatch(r"xc(\w+?)([12])_(\d+)", tok[0], re.I)
        if m and "cap_cmim" in (t.lower() for t in tok):
            name = m.group(1).lower() + m.group(2)
            top, bot = tok[1], tok[2]
            if name in caps and caps[name][:2] != (top, bot):
                raise ValueError(f"{path}: unit {tok[0]} of {name} is wired differently")
            units = caps[name][2] + 1 if name in caps else 1
            caps[name] = (top, bot, units)
            continue
        if tok[0].lower().startswith("xdm_") and "ash_tg" in (t.lower() for t in tok):
            # a dummy: both channel ends on one node, no connection
            if tok[1] != tok[2]:
                raise ValueError(f"{path}: dummy {tok[0]} has its channel ends on two nodes")
            continue
        if tok[0].lower().startswith("xpad_"):
            # a load pad: a TG held open (en at vss, enb at vdd), both channel ends on one node
            if len(tok) < 7 or "ash_tg" not in (t.lower() for t in tok) or tok[1] != tok[2] \
                    or tok[3].lower() != "vss" or tok[4].lower() != "vdd":
                raise ValueError(f"{path}: pad {tok[0]} is not a TG held open on one node")
            continue
        if "ash_tg" in (t.lower() for t in tok):
            m = re.fullmatch(r"x(\w+?)([12])", tok[0], re.I)
            if not m:
                raise ValueError(f"{path}: switch instance name {tok[0]} is not x<group><side>")
            group = m.group(1).lower()
            if tok[3] != f"s_{group}" or tok[4] != f"s_{group}b":
                raise ValueError(f"{path}: {tok[0]} is not driven by s_{group}/s_{group}b")
            switches.append((group, tok[1], tok[2]))
            continue
        raise ValueError(f"{path}: unrecognised line in ash_core: {l[:60]}")
    return ports, switches, caps
