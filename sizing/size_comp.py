#!/usr/bin/env python3
"""Sizes of Ashledger's comparator (cells/ash_preamp.spice, ash_comp.spice, ash_latch.spice).

Reads the ngspice-swept tables in sizing/tables/ (made by sizing/tables.py) and prints every device
of the three cells with the reason for its size. The netlists carry the same numbers.

Kit figures typed in (from the kit's model files): rppd sheet resistance 260 Ohm/sq (cornerRES.lib,
typical), cap_cmim 1.5 fF/um2 (cornerCAP.lib), Vt mismatch 3.9 mV um per NMOS (sg13g2_moslv_mismatch.lib,
delvto_mm). The 20 kOhm um of a TG with Wp = 2 Wn at VCM at ss_cold is the design review's figure.

Usage: python3 sizing/size_comp.py [--tables sizing/tables]
"""
import argparse
import csv
import math
import os

K_B = 1.380649e-23
RSH_RPPD = 260.0          # Ohm/sq, typical
C_MIM = 1.5e-15           # F/um2
AVT_N = 3.9e-3            # V um, one NMOS
TG_RON_WN_SS = 20e3       # Ohm um, Wp = 2 Wn, at VCM, ss_cold
FINGER_MAX_UM = 10.0      # tables are swept at 10 um fingers

BUDGET = dict(i_tail=40e-6, tau_az=10e-9, gain=(10, 20), coos_max=0.3e-12)


def load(path):
    with open(path) as f:
        rows = list(csv.DictReader(line for line in f if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def at_density(rows, dev, l_um, vds, id_per_um):
    """Interpolate a MOS table row (dev, L, Vds) at a current density (A/um)."""
    pts = sorted((float(r["id_per_um"]), r) for r in rows
                 if r["dev"] == dev and abs(float(r["l_um"]) - l_um) < 1e-9 and abs(float(r["vds"]) - vds) < 1e-9)
    if not pts:
        raise SystemExit(f"no table rows for {dev} L={l_um} vds={vds}")
    for (j0, r0), (j1, r1) in zip(pts, pts[1:]):
        if j0 <= id_per_um <= j1:
            t = (math.log(id_per_um) - math.log(j0)) / (math.log(j1) - math.log(j0))
            return {k: float(r0[k]) + t * (float(r1[k]) - float(r0[k]))
                    for k in ("vgs", "gm_id", "gm_gds", "ft_hz", "vdsat", "vth")}
    raise SystemExit(f"{dev} L={l_um}: {id_per_um:.3g} A/um is outside the table")


def tg_ron_w(rows, v):
    r = min(rows, key=lambda r: abs(float(r["v_pass"]) - v))
    return float(r["ron_w_ohm_um"])


def fingers(w_um):
    return max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))


def line(name, what, reason):
    print(f"  {name:<10s} {what:<34s} {reason}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tables", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables"))
    a = ap.parse_args()
    tt = load(os.path.join(a.tables, "mos_tt.csv"))
    sc = load(os.path.join(a.tables, "mos_ss_cold.csv"))
    tg_ss = load(os.path.join(a.tables, "tg_ss_cold.csv"))
    tg_tt = load(os.path.join(a.tables, "tg_tt.csv"))
    inv = {int(r["fanout"]): float(r["t_mean_ps"]) for r in load(os.path.join(a.tables, "inv_tt.csv"))}
    vdd_tt, vdd_ss = 1.2, 1.14
    vcm_tt, vcm_ss = vdd_tt / 2, vdd_ss / 2
    kt = K_B * 300.15

    print("ash_preamp: NMOS pair, rppd differential load, PMOS pair biased from the resistors' midpoint")
    i_tail = BUDGET["i_tail"]
    w_tail = i_tail / 1e-6                      # ash_bias's rule: 1 uA per um at L = 1 um
    line("XMT", f"W={w_tail:.0f}u L=1u nf={fingers(w_tail)}",
         f"tail {i_tail*1e6:.0f} uA, the whole budget: gm sets the autozero tau and the noise")
    j_in = 0.5e-6
    w_in = i_tail / 2 / j_in
    n_tt = at_density(tt, "nmos", 1.0, 0.3, j_in)
    n_sc = at_density(sc, "nmos", 1.0, 0.3, j_in)
    gm = n_tt["gm_id"] * i_tail / 2
    line("XM1,XM2", f"W={w_in:.0f}u L=1u nf={fingers(w_in)}",
         f"0.5 uA/um, weak inversion: gm/ID {n_tt['gm_id']:.1f} (gm {gm*1e3:.3f} mS), "
         f"Vgs {n_tt['vgs']:.2f} V tt / {n_sc['vgs']:.2f} V ss_cold; L=1u: gm/gds {n_tt['gm_gds']:.1f}")
    j_p = 1e-6
    w_p = i_tail / 2 / j_p
    p_tt = at_density(tt, "pmos", 1.0, 0.6, j_p)
    p_sc = at_density(sc, "pmos", 1.0, 0.6, j_p)
    gm_p = p_tt["gm_id"] * i_tail / 2
    vcm_out_tt, vcm_out_sc = vdd_tt - p_tt["vgs"], vdd_ss - p_sc["vgs"]
    vds_in_sc = vcm_out_sc - (vcm_ss - n_sc["vgs"])
    line("XM3,XM4", f"W={w_p:.0f}u L=1u nf={fingers(w_p)}",
         f"1 uA/um: |Vgs| {p_tt['vgs']:.2f} V tt / {p_sc['vgs']:.2f} V ss_cold, outputs at "
         f"{vcm_out_tt:.2f} / {vcm_out_sc:.2f} V, pair Vds {vds_in_sc:.2f} V at ss_cold; "
         f"gm_p/gm_n {gm_p/gm:.2f}")
    if vds_in_sc < 0.2 or vcm_ss - n_sc["vgs"] < 0.2:
        raise SystemExit("headroom at ss_cold: the pair or the tail has under 0.2 V")
    gds_n = gm / n_tt["gm_gds"]
    gds_p = gm_p / p_tt["gm_gds"]
    a_target = 15.0
    r_load = 1 / (gm / a_target - gds_n - gds_p)
    r_load = 5e3 * round(r_load / 5e3)
    r_out = 1 / (1 / r_load + gds_n + gds_p)
    a_tt = gm * r_out
    l_r = r_load / RSH_RPPD * 0.5
    line("XR1,XR2", f"rppd w=0.5u l={l_r:.0f}u ({r_load/1e3:.0f}k)",
         f"A = gm (R||ro_n||ro_p) = {a_tt:.1f} at tt (table), R_out {r_out/1e3:.1f} kOhm; "
         f"in {BUDGET['gain']} over corners with gm/ID's fall at 105 C")
    if not BUDGET["gain"][0] <= a_tt <= BUDGET["gain"][1]:
        raise SystemExit("gain outside its budget")

    print("ash_comp: switches, hold, load and storage capacitors")
    c_par = 65e-15          # drains of XM1/XM3, resistor body, Coos bottom plate, wiring (estimate)
    tau_tt = 7.5e-9         # at tt, so that ss_cold (R up 10 %, tail current down 7 %) stays <= 10 ns
    c_az = tau_tt / r_out
    c_oos = 100e-15
    c_l = 10e-15 * math.ceil(max(0.0, c_az - c_par - c_oos) / 10e-15 - 1e-9)    # up to 10 fF steps
    side = lambda c: math.sqrt(c / C_MIM)
    line("xco1,xco2", f"cap_cmim {side(c_oos):.2f}u square ({c_oos*1e15:.0f} fF)",
         f"Coos: R5 allows {BUDGET['coos_max']*1e15:.0f} fF with parasitics; tau_az = R_out x C "
         f"= {r_out*(c_oos+c_l+c_par)*1e9:.1f} ns at tt")
    line("xcl1,xcl2", f"cap_cmim {side(c_l):.2f}u square ({c_l*1e15:.0f} fF)",
         "slows the preamp in the convert phase (noise bandwidth at the strobe) within tau_az")
    c_h = 100e-15
    c_gate = w_in * gm / w_in / (2 * math.pi * n_tt["ft_hz"])
    line("xch1,xch2", f"cap_cmim {side(c_h):.2f}u square ({c_h*1e15:.0f} fF)",
         f"hold with the pair's gate ({c_gate*1e15:.0f} fF): kT/C frozen by trk "
         f"{math.sqrt(kt/(c_h+c_gate))*1e6:.0f} uV a side, of which the latch sees about a tenth")
    ron_eq = tg_ron_w(tg_ss, vcm_ss)
    ron_tt = tg_ron_w(tg_tt, vcm_tt)
    for name, wn, why in (("xtt1,xtt2", 16, "track: in series with the input, Ron under the pair's gamma/gm"),
                          ("xta1,xta2", 8, "gates to vcm in autozero: its noise is stored, half the track's width"),
                          ("xtc1,xtc2", 4, "clamp: Ron x Coos adds to tau_az, small width for small injection")):
        ron = TG_RON_WN_SS / wn
        line(name, f"ash_tg wn={wn}u wp={2*wn}u",
             f"{why}: {ron/1e3:.2f} kOhm at ss_cold ({ron_eq/wn/1e3:.1f} kOhm with wp=wn, table), "
             f"{ron_tt/(2*wn)/1e3:.2f} kOhm at tt")
    print(f"  {'':10s} pair gamma/gm = {0.7/gm/1e3:.2f} kOhm; clamp adds {TG_RON_WN_SS/4*c_oos*1e9:.1f} ns to tau_az")
    line("xiaz..", "sg13g2_inv_1, sg13g2_buf_1",
         f"TG complements; az2 = az a buffer later ({2*inv[1]:.0f} ps) so the clamps open first")
    # noise floor of this preamp: 4kT gamma/gm per side, each phase's bandwidth 1/(4 tau)
    gamma = 0.7 * (1 + gm_p / gm)
    tau_conv = r_out * (c_par + c_l + c_oos * 0.3)
    v2 = 2 * 4 * kt * gamma / gm * (1 / (4 * tau_conv) + 1 / (4 * tau_tt))
    print(f"  {'':10s} noise floor of the preamp (gamma {gamma:.2f}, tau_conv {tau_conv*1e9:.1f} ns, "
          f"tau_az {tau_tt*1e9:.1f} ns): {math.sqrt(v2)*1e6:.0f} uV rms differential at 27 C (estimate)")

    print("ash_latch: StrongARM and NOR SR")
    for name, w, l, nf, pair, why in (
            ("XM1,XM2", 12, 0.5, 2, True, "input pair: its mismatch is most of the latch's offset"),
            ("XM3,XM4", 4, 0.26, 1, True, "cross-coupled NMOS, not minimum: their mismatch counts too"),
            ("XM5,XM6", 4, 0.26, 1, True, "cross-coupled PMOS, as the NMOS"),
            ("XM7..XM10", 2, 0.26, 1, False, "precharge, resets within 1 ns, not minimum for matching"),
            ("XM0", 4, 0.13, 1, False, "tail switch, short for speed")):
        extra = f"; pair Vt mismatch {math.sqrt(2) * AVT_N / math.sqrt(w * l) * 1e3:.1f} mV sigma" if pair else ""
        line(name, f"W={w}u L={l}u nf={nf}", why + extra)
    n_l = at_density(tt, "nmos", 0.5, 0.6, 10e-6)
    c_in = 12 * (n_l["gm_id"] * 10e-6) / (2 * math.pi * n_l["ft_hz"])
    print(f"  {'':10s} latch input while deciding about {c_in*1e15:.0f} fF: divider "
          f"{c_oos/(c_oos+c_in):.2f}, gain to the latch {a_tt*c_oos/(c_oos+c_in):.1f}")
    line("xbck", "sg13g2_buf_2", "strobe into about 15 fF of clock load")
    line("xia,xib", "sg13g2_inv_1", "equal loads on a and b; square them for the SR")
    line("xnq,xnqb", "sg13g2_nor2_1", f"SR; q drives a buf_2 and 20 fF ({inv[4]:.0f} ps at FO4 for scale)")
    line("xand,xnv", "sg13g2_a22oi_1, sg13g2_nand2_1", "valid = not stb, or q agreeing with a set input")


if __name__ == "__main__":
    main()
