#!/usr/bin/env python3
"""Sizes of Ashledger's op-amp (cells/ash_ota.spice), its common-mode feedback (cells/ash_cmfb.spice)
and its bias (cells/ash_bias.spice), from the ngspice-swept gm/ID tables in sizing/tables/.

Each device is sized from a chosen current, length and gm/ID (or gate voltage, where it shares a gate
with another device); its width is the current over the table's ID/W at that point, rounded. The
script prints every device with its reason; the netlists carry the same numbers beside each device.

Usage: python3 sizing/size_ota.py            (prints the sizes, then the hand estimates)
"""
import csv
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")
Z1, Z2 = 0.34, 0.38          # kit finger geometry: outer diffusion strip, shared inner strip (um)


def _load(corner):
    path = os.path.join(TABLES, f"mos_{corner}.csv")
    with open(path) as f:
        rows = list(csv.DictReader(line for line in f if not line.startswith("#")))
    if not rows:
        raise RuntimeError(f"{path}: no rows")
    return rows


_CACHE = {}


def curve(corner, dev, l_um, vds):
    """One swept curve (against Vgs) of the table: dict of numpy arrays."""
    key = (corner, dev, l_um, vds)
    if key not in _CACHE:
        rows = [r for r in _load(corner) if r["dev"] == dev and abs(float(r["l_um"]) - l_um) < 1e-6
                and abs(float(r["vds"]) - vds) < 1e-6]
        if not rows:
            raise KeyError(f"no table curve for {dev} L={l_um} |Vds|={vds} at {corner}")
        _CACHE[key] = {k: np.array([float(r[k]) for r in rows])
                       for k in ("vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vdsat", "vth")}
    return _CACHE[key]


def at_gmid(corner, dev, l_um, vds, gm_id):
    """Table point at a given gm/ID (interpolated along Vgs; gm/ID falls as Vgs rises)."""
    c = curve(corner, dev, l_um, vds)
    order = np.argsort(c["gm_id"])
    g = c["gm_id"][order]
    if not g[0] <= gm_id <= g[-1]:
        raise ValueError(f"gm/ID {gm_id} outside the table for {dev} L={l_um}")
    return {k: float(np.interp(gm_id, g, v[order])) for k, v in c.items()}


def at_vgs(corner, dev, l_um, vds, vgs):
    c = curve(corner, dev, l_um, vds)
    return {k: float(np.interp(vgs, c["vgs"], v)) for k, v in c.items()}


def at_density(corner, dev, l_um, vds, id_per_um):
    """Table point at a given current density (A/um), interpolated in log(ID/W)."""
    c = curve(corner, dev, l_um, vds)
    x = np.log(c["id_per_um"])
    return {k: float(np.interp(math.log(id_per_um), x, v)) for k, v in c.items()}


def geometry(w_um, nf):
    """ad, as (um^2), pd, ps (um) of a device of total width w_um in nf fingers (kit finger rule:
    outer strips Z1, inner strips Z2, drains on inner strips for even nf), as cells/ash_tg.spice."""
    wf = w_um / nf
    if nf % 2:
        a = wf * (Z1 + (nf - 1) / 2 * Z2)
        p = 2 * (wf * ((nf - 1) / 2 + 1) + Z1 + (nf - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (nf - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * nf
    ps = 2 * (wf * (2 + max(nf - 2, 0) / 2) + 2 * Z1 + max(nf - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * nf
    return ad, as_, pd, ps


def rnd(w, step=0.5):
    return max(step, round(w / step) * step)


# design choices (currents, lengths, inversion levels); everything below follows from them
# Mirrored and replica devices share one finger width and differ only in finger count: an NMOS
# finger of 4 um carries 30% less per um than the tables' 10 um finger at the same Vgs (narrow-width
# effect, seen in simulation), so ratios are set by counting fingers, never by width alone, and the
# tables' ID/W is a first estimate that the benches confirm.
IBIAS = 10e-6        # bench current into ash_bias: 2 fingers of the tail's finger, 5 uA each
I_TAIL = 920e-6      # first-stage tail: 184 fingers of 5 uA (noise: gm1 and Cc 4 times the first cut's)
N_K = 4              # keep-alive fingers a side (R7: the first cut's one finger failed to start at ss, 0 C, bcs)
I_R = 10e-6          # cascode-gate generator current, returned into the tail node (part of I_TAIL)
I_A = 5e-6           # one sink finger: the current of each M3 finger, and of M3R in ash_bias
I_2 = 460e-6         # each second-stage branch: 92 fingers of M3's finger (mirror, N6)
N_2 = 92
VDS1 = 0.20          # input-pair Vds at tt = Vgs(MC) - Vgs(M2) (R2, N5: >= vdsat + 50 mV)
W_MC = 0.45         # MC, one narrow finger at M2's length: see design()
CC = 8.4e-12         # Miller capacitor, each side: kT/(beta Cc); 8.4 pF (the largest MIM) for 60 deg in reset once M5 doubled (N5)
RZ_SQ = 1.25         # nulling resistor, squares of rppd (w 4 um, l 5 um: about 0.33 kOhm), swept with CC
R_CM = 300e3         # first-stage common-mode-defining resistors (rhigh), each side: R_CM * (C_CM + Cgs3) as the first cut's
C_CM = 0.64e-12      # and their bypass capacitors: sized at ff 105 C with bcs passives (N4), doubled with Cgs3 (N5)
I_VBC = 10e-6        # bias: comparator tail reference, two M3 fingers
J_VBC = 2e-6         # its diode at 2 uA/um, L = 1 um: Vgs - Vdsat 48 mV at 1 uA/um at ff 105 C 1.14 V bcs
R_B = 35e3           # bias: IBIAS * RB lifts the sink cascodes' gate above the reference diode
CS = 0.2e-12         # CMFB sense capacitors
CR = 0.3e-12         # CMFB refresh capacitors: against M6's gate load on vctrl, the CM converges in reset (R7)
TG_WN, TG_WP = 2.0, 4.0   # CMFB switches

L1, GMID1 = 0.5, 20.0       # input pair
L2, GMID2 = 0.25, 22.0      # NMOS cascodes
L3, GMID3 = 0.35, 17.5      # PMOS loads (and the vbp replica), M5's length (N6); N5's headroom at 105 C
L0, WF0 = 0.5, 4.0          # tail, reference diode and sinks: 5 uA per 4 um finger
L5 = L3                     # PMOS second stage: fingers of M3, a mirror of the loads (N6)
L6, GMID6 = 1.0, 10.0       # NMOS second-stage loads on vctrl (and the vcmref replica)


def design(corner="tt"):
    """Device list: (cell, name, dev, nf, wf_um, l_um, reason), and the table points used."""
    i1 = (I_TAIL - I_R) / 2
    p1 = at_gmid(corner, "nmos", L1, 0.3, GMID1)
    nf1 = 36
    wf1 = rnd(i1 / p1["id_per_um"] / nf1, 0.2)
    p2 = at_gmid(corner, "nmos", L2, 0.3, GMID2)
    nf2 = round(i1 / I_R)                                  # 45 fingers of 7.5 um
    wf2 = rnd(i1 / p2["id_per_um"] / nf2, 0.5)
    p3 = at_gmid(corner, "pmos", L3, 0.6, GMID3)
    nf3 = round(i1 / I_A)                                  # M3R is one finger of M3
    wf3 = rnd(i1 / p3["id_per_um"] / nf3, 0.5)
    p5 = at_vgs(corner, "pmos", L5, 0.6, p3["vgs"])
    wf5 = wf3
    p6 = at_gmid(corner, "nmos", L6, 0.6, GMID6)
    wf6 = rnd(I_2 / N_2 / p6["id_per_um"], 0.05)
    p0 = at_gmid(corner, "nmos", L0, 0.3, 20.0)
    n0 = round(I_TAIL / I_A)
    d = []
    a = d.append
    a(("ash_ota", "XM1A/B", "nmos", nf1, wf1, L1,
       f"input pair, {i1*1e6:.0f} uA at gm/ID {GMID1:g} (table: {p1['id_per_um']*1e6:.2f} uA/um, Vgs "
       f"{p1['vgs']:.3f} V at tt): the low Vgs of a long, weakly inverted pair leaves the simple tail its "
       f"headroom at ss_cold (R2)"))
    a(("ash_ota", "XM2A/B", "nmos", nf2, wf2, L2,
       f"NMOS cascodes at gm/ID {GMID2:g} (vdsat {p2['vdsat']:.3f} V, Vgs {p2['vgs']:.3f} V): multiply the "
       f"pair's poor ro (NMOS gm/gds {p2['gm_gds']:.0f}); weak inversion keeps vcasn low enough for XMR at "
       f"ss_hot; {nf2} fingers"))
    a(("ash_ota", "XM3A/B", "pmos", nf3, wf3, L3,
       f"PMOS loads at gm/ID {GMID3:g} (Vsg {p3['vgs']:.3f} V, gm/gds {p3['gm_gds']:.0f}): set the first "
       f"stage's output CM at vdd - Vsg; {nf3} fingers so that XM3R in ash_bias is one of them; L {L3:g} as "
       f"M5, which mirrors them (N6)"))
    a(("ash_ota", "XM0", "nmos", n0, WF0, L0,
       f"tail, {I_TAIL*1e6:.0f} uA: {n0} fingers of the reference diode's ({IBIAS*1e6:g} uA in 2); "
       f"gm/ID about 20 for the lowest vdsat ({p0['vdsat']:.3f} V)"))
    a(("ash_ota", "XM5A/B", "pmos", N_2, wf5, L5,
       f"second stage, {I_2*1e6:.0f} uA at the loads' Vsg ({p5['id_per_um']*1e6:.2f} uA/um, gm/ID "
       f"{p5['gm_id']:.1f}, fT {p5['ft_hz']/1e9:.1f} GHz): {N_2} fingers of M3's finger, a mirror of the "
       f"loads over the corners (N6)"))
    a(("ash_ota", "XM6A/B", "nmos", N_2, wf6, L6,
       f"second-stage loads on vctrl at gm/ID {GMID6:g} (gm/gds {p6['gm_gds']:.0f}, long for gain): "
       f"{N_2} fingers of XM6R, so vctrl = vcmref balances the branch"))
    a(("ash_ota", "XM5R", "pmos", 1, wf5, L5,
       "one finger of M5 on the first stage's CM node (cm1): the output branch's current per finger"))
    a(("ash_ota", "XM6R", "nmos", 1, wf6, L6,
       "one finger of M6, diode: vcmref = the vctrl that balances the output branch (CMFB reference)"))
    a(("ash_ota", "XMKA/B", "nmos", N_K, WF0, L0,
       f"keep-alive: {N_K} tail fingers ({N_K*I_A*1e6:g} uA) from each cascode's source, so the cascodes, the "
       f"loads and the second stage keep conducting when the pair is cut off (reset at power-up, the "
       f"input CM following the output CM to ground), and the output stage pulls the CM back up (R7)"))
    a(("ash_ota", "XMR", "pmos", round(I_R / I_A), wf3, L3,
       f"cascode-gate generator, {I_R*1e6:g} uA: two fingers of M3 on vbp"))
    # MC: vcasn = s + Vgs(MC), so Vds1 = Vgs(MC) - Vgs(M2) at the same length: the thresholds cancel,
    # and MC's overdrive (strong inversion) rises with temperature as the pair's Vdsat does. The
    # tables' 10 um finger gives MC's density for Vgs(M2) + VDS1 (plus M2's body effect at VDS1);
    # a 0.45 um finger carries several times less per um (narrow-width effect), so W_MC is set on
    # the op-amp's operating point at the seven corners and crossings, not from that density.
    vgs_mc = p2["vgs"] + VDS1 * 1.3
    pmc = at_vgs(corner, "nmos", L2, 0.6, vgs_mc)
    a(("ash_ota", "XMC", "nmos", 1, W_MC, L2,
       f"cascode-gate diode on the tail node at M2's length: Vgs(MC) - Vgs(M2) = the pair's Vds, "
       f"{VDS1} V at tt; the table asks {pmc['id_per_um']*1e6:.0f} uA/um for Vgs {vgs_mc:.3f} V, the narrow "
       f"finger gives it at {I_R/W_MC*1e6:.0f} uA/um (N5)"))
    a(("ash_bias", "XMB1", "nmos", 2, WF0, L0, f"reference diode: the bench's {IBIAS*1e6:g} uA in 2 tail fingers"))
    a(("ash_bias", "XMS1/XMS2", "nmos", 1, WF0, L0,
       f"cascoded sink, one tail finger ({I_A*1e6:g} uA) for XM3R; cascode gate = the ibias node"))
    a(("ash_bias", "XM3R", "pmos", 1, wf3, L3, "one finger of M3 at M3's current per finger: vbp = the first stage's output CM"))
    a(("ash_bias", "XMPV", "pmos", round(I_VBC / I_A), wf3, L3,
       f"{round(I_VBC / I_A)} fingers of M3 on vbp: {I_VBC*1e6:g} uA for the comparator's reference"))
    v1, v2 = (at_density(corner, "nmos", 1.0, 0.3, j) for j in (1e-6, J_VBC))
    a(("ash_bias", "XMNV", "nmos", 1, I_VBC / J_VBC, 1.0,
       f"comparator tail reference (vbc): diode at {J_VBC*1e6:g} uA/um, L = 1 um, one finger; Vgs - Vdsat "
       f"{(v2['vgs'] - v2['vdsat'])*1e3:.0f} mV at {corner}, {(v2['vgs'] - v2['vdsat'] - v1['vgs'] + v1['vdsat'])*1e3:.0f} mV "
       f"more than at 1 uA/um (R2, N5)"))
    info = dict(p1=p1, p2=p2, p3=p3, p5=p5, p6=p6, p0=p0, i1=i1)
    return d, info


def passives():
    """Resistors and capacitors: (cell, name, kind, value, geometry, reason)."""
    r1_l = R_CM / 1360.0 * 0.46        # rhigh 1360 Ohm/sq, w - 0.04 um effective
    rb_l = R_B / 260.0 * 0.506
    side = lambda c: math.sqrt(c / 1.5e-15)          # um, at 1.5 fF/um2
    return [
        ("ash_ota", "XR1A/B", "rhigh", R_CM, f"w=0.5u l={r1_l:.1f}u",
         "averages the first stage's outputs onto the loads' gates: CM gain low, DM load well above ro"),
        ("ash_ota", "XCMA/B", "cap_cmim", C_CM, f"w=l={side(C_CM):.2f}u",
         "bypass R1 so that the first stage's CM stays defined above R1's pole (else the tail's "
         "output conductance closes a positive CM loop through the inputs in reset)"),
        ("ash_ota", "XCCA/B", "cap_cmim", CC, f"w=l={side(CC):.2f}u",
         "Miller capacitor: ft = gm1 / (2 pi Cc)"),
        ("ash_ota", "XRZA/B", "rppd", 260.0 * RZ_SQ, f"w=4u l={RZ_SQ*4:.0f}u",
         "nulling resistor: its zero near the output pole; swept with Cc in reset at ff_cold (N5)"),
        ("ash_bias", "XRB", "rppd", R_B, f"w=0.5u l={rb_l:.0f}u",
         "IBIAS * RB = 0.35 V lifts the sinks' cascode gate so that their lower device sits near the reference diode's Vds"),
        ("ash_cmfb", "XCSP/N", "cap_cmim", CS, f"w=l={side(CS):.2f}u", "CM sense from each output to vctrl"),
        ("ash_cmfb", "XCRP/N", "cap_cmim", CR, f"w=l={side(CR):.2f}u",
         "refresh: vcm - vcmref in ck1, in parallel with the sense capacitors in ck2"),
        ("ash_cmfb", "XS*", "ash_tg", 0, f"wn={TG_WN:g}u wp={TG_WP:g}u",
         "CMFB switches: Ron * C_R well under 1 ns at ss_cold"),
    ]


def main():
    devs, info = design("tt")
    print("device sizes (nf fingers of wf um, L um; W = nf * wf; ad as in um^2, pd ps in um):")
    for cell, name, dev, nf, wf, l, why in devs:
        w = nf * wf
        ad, as_, pd, ps = geometry(w, nf)
        print(f"{cell:8s} {name:9s} {dev} nf={nf} wf={wf:g} W={w:.4g} L={l:g}  ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")
        print(f"         {why}")
    print("\nresistors and capacitors:")
    for cell, name, kind, val, geo, why in passives():
        print(f"{cell:8s} {name:9s} {kind} {val:.4g} {geo}")
        print(f"         {why}")
    p5 = info["p5"]
    gm1 = info["i1"] * GMID1
    gm5 = I_2 * p5["gm_id"]
    print(f"\nestimates at tt: gm1 = {gm1*1e3:.2f} mS, ft = gm1/(2 pi Cc) = {gm1/(2*math.pi*CC)/1e6:.0f} MHz, "
          f"gm5 = {gm5*1e3:.2f} mS; supply {(I_TAIL + 2*I_2)*1e6:.0f} uA in the op-amp, "
          f"{(IBIAS + I_A + I_VBC)*1e6:.0f} uA in the bias (with the bench's own)")


if __name__ == "__main__":
    main()
