"""The switch settings of Ashledger, read from the one place that holds them: rtl/ash_ctrl.sv.

ash_ctrl's settings table names each of the thirty controller bits (localparam int B_<NAME> = n) and
each setting as an OR of those names (localparam ... SET_<N> = A | B | ...;). This module reads both
and maps controller bits onto the capacitor core's 35 switch groups (cells/ash_core.spice), since a
few bits drive two groups: one at the summing node or ground (group A, which opens first) and one
on the signal side (group B).
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "ash_ctrl.sv")

# controller bit -> core switch groups it closes (bits not listed drive the group of their own name)
SPLIT = {
    "rp_dst": ("rp_tn", "rp_bo"),
    "ip_fb": ("ip_tn", "ip_bo"),
    "ip_clr": ("ip_tv", "ip_bv"),
    "ic_fb": ("ic_tc", "ic_bo"),
    "ic_clr": ("ic_tv", "ic_bv"),
}

# core switch groups in the order of ash_core's ports, with their break group (A first, then B)
GROUPS = [
    ("rp_ref", "B"), ("rp_tv", "B"), ("p_join", "B"), ("rp_tn", "A"), ("rp_bo", "B"), ("rp_bv", "A"),
    ("sp_vin", "B"), ("sp_tv", "B"), ("sp_tn", "A"), ("sp_bv", "A"), ("sp_bd", "A"), ("sp_bx", "A"),
    ("ip_tn", "A"), ("ip_bo", "B"), ("ip_tv", "B"), ("ip_bv", "A"),
    ("rc_ref", "B"), ("rc_tv", "B"), ("c_join", "B"), ("rc_tc", "A"), ("rc_bv", "A"), ("rc_bo", "B"),
    ("sc_vin", "B"), ("sc_tv", "B"), ("sc_tc", "A"), ("sc_bv", "A"), ("sc_bd", "A"), ("sc_bx", "A"),
    ("sc_bo", "B"), ("ic_tc", "A"), ("ic_bo", "B"), ("ic_tv", "B"), ("ic_bv", "A"),
    ("cn_v", "A"), ("rst", "A"),
]


def _read(path=RTL):
    with open(path) as f:
        text = f.read()
    # join continuation lines of each localparam up to its semicolon, dropping comments
    text = re.sub(r"//[^\n]*", "", text)
    bits = {m.group(1).lower(): int(m.group(2))
            for m in re.finditer(r"localparam\s+int\s+B_(\w+)\s*=\s*(\d+)\s*;", text)}
    sets = {}
    for m in re.finditer(r"localparam\s+logic\s*\[[^\]]*\]\s*SET_(\w+)\s*=\s*([^;]*);", text):
        names = [t.strip() for t in m.group(2).split("|")]
        for n in names:
            if not re.fullmatch(r"[A-Z_]+", n) or n.lower() not in bits:
                raise ValueError(f"setting SET_{m.group(1)}: '{n}' is not a switch bit of ash_ctrl")
        sets[m.group(1).lower()] = frozenset(n.lower() for n in names)
    if len(bits) != 30 or len(set(bits.values())) != 30:
        raise ValueError(f"expected 30 distinct switch bits in {path}, found {len(bits)}")
    for n in [str(k) for k in range(1, 15)] + ["lsbclr", "reset"]:
        if n not in sets:
            raise ValueError(f"setting SET_{n.upper()} missing from {path}")
    return bits, sets


BITS, SETTINGS = _read()


def groups(bitnames):
    """Core switch groups closed by a set of controller bits."""
    out = set()
    for b in bitnames:
        out.update(SPLIT.get(b, (b,)))
    known = {g for g, _ in GROUPS}
    unknown = out - known
    if unknown:
        raise ValueError(f"controller bits map to unknown core groups: {sorted(unknown)}")
    return out


def setting_groups(name):
    """Core switch groups closed in setting name ('1'..'14', 'reset', 'lsbclr')."""
    return groups(SETTINGS[str(name).lower()])


def sw_word(bitnames):
    """The controller's 30-bit sw value for a set of bit names."""
    return sum(1 << BITS[b] for b in bitnames)
