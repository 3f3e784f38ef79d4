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

BUDGET = dict(noise_uv=80.0, tau_az=10e-9, gain=(10, 20), coos_max=0.3e-12)
NOISE_AIM = 70.0           # uV at the worst corner: 10 uV under the row, for what the estimate leaves out
TAILS_UA = (40, 80, 120, 150, 200)
SS_HOT = dict(kt=378.15 / 300.15, gm_id=0.80)   # ss_hot against tt: kT up, gm/ID down (tables at 105 C: none)
FINGER_TAIL_UM = 5.0       # ash_bias's vbc diode is one 5 um finger at L = 1 um
J_TAIL = 2e-6              # A/um in that diode: at 1 uA/um its Vgs - Vdsat was 48 mV at ff 105 C 1.14 V bcs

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


def fingers(w_um, even=True):
    n = max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))
    return n + (n % 2) if even and n > 1 else n


def junctions(w_um, nf):
    """ad, as (um2) and pd, ps (um) of nf fingers, drains inside when nf is even, as ash_tg."""
    z1, z2, wf = 0.34, 0.38, w_um / nf
    if nf % 2:
        a = wf * (z1 + (nf - 1) / 2 * z2)
        p = 2 * (wf * ((nf - 1) / 2 + 1) + z1 + (nf - 1) / 2 * z2)
        return a, a, p, p
    return (wf * z2 / 2 * nf, wf * (2 * z1 + (nf - 2) / 2 * z2),
            (wf + z2) * nf, 2 * (wf * (2 + (nf - 2) / 2) + 2 * z1 + (nf - 2) / 2 * z2))


def mos_line(w_um, l_um, nf):
    ad, as_, pd, ps = junctions(w_um, nf)
    return f"w={w_um:.4g}u l={l_um:g}u ng={nf} ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u"


def line(name, what, reason):
    print(f"  {name:<10s} {what:<34s} {reason}")


def preamp(tt, i_tail, j_in, l_in, j_p, l_p, a_target):
    """Pair, PMOS load and resistor for one tail current; small-signal figures at tt."""
    n = at_density(tt, "nmos", l_in, 0.3, j_in)
    pm = at_density(tt, "pmos", l_p, 0.6, j_p)
    gm = n["gm_id"] * i_tail / 2
    gm_p = pm["gm_id"] * i_tail / 2
    gds = gm / n["gm_gds"] + gm_p / pm["gm_gds"]
    r_load = 5e3 * round(1 / (gm / a_target - gds) / 5e3)
    r_out = 1 / (1 / r_load + gds)
    return dict(n=n, p=pm, gm=gm, gm_p=gm_p, r_load=r_load, r_out=r_out, a=gm * r_out)


def noise_est(kt, gm, gamma_eff, tau_track, tau_az):
    """Input-referred rms of the two frozen preamp parts: 2 kT gamma_eff / (gm tau) each."""
    return math.sqrt(2 * kt * gamma_eff / gm * (1 / tau_track + 1 / tau_az))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tables", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables"))
    a = ap.parse_args()
    tt = load(os.path.join(a.tables, "mos_tt.csv"))
    sc = load(os.path.join(a.tables, "mos_ss_cold.csv"))
    tg_ss = load(os.path.join(a.tables, "tg_ss_cold.csv"))
    tg_tt = load(os.path.join(a.tables, "tg_tt.csv"))
    inv = {int(r["fanout"]): float(r["t_mean_ps"]) for r in load(os.path.join(a.tables, "inv_tt.csv"))}
    vdd_ss = 1.14
    vcm_ss = vdd_ss / 2
    kt = K_B * 300.15
    j_in, l_in, j_p, l_p, a_target = 0.5e-6, 0.5, 1e-6, 1.0, 15.5
    tau_az_tt = 7.5e-9      # ss_cold reads 1.2 times tt (R +10 %, less current): <= 10 ns
    tau_track_tt = 5.6e-9   # the convert phase's preamp pole (Coos in series with the latch)
    wn_tt, wn_az = 32, 32
    ron_tt = tg_ron_w(tg_tt, 0.6)

    print("ash_preamp: the tail current from the noise budget (R1/N1)")
    print(f"  {'tail':>8s} {'gm':>8s} {'A':>6s} {'R':>6s} {'gamma_eff':>9s} {'tt':>7s} {'ss_hot':>7s}   (preamp parts, uV rms)")
    pick = None
    for i_ua in TAILS_UA:
        pa = preamp(tt, i_ua * 1e-6, j_in, l_in, j_p, l_p, a_target)
        # pair 0.7 (weak inversion n/2), PMOS load by gm_p/gm, resistors 1/(gm R), the TGs' 4kT Ron
        g_eff = 0.7 * (1 + pa["gm_p"] / pa["gm"]) + 1 / (pa["gm"] * pa["r_load"]) + pa["gm"] * ron_tt / (2 * wn_tt)
        v_tt = noise_est(kt, pa["gm"], g_eff, tau_track_tt, tau_az_tt)
        v_hot = v_tt * math.sqrt(SS_HOT["kt"] / SS_HOT["gm_id"])
        print(f"  {i_ua:>6d}uA {pa['gm']*1e3:>6.2f}mS {pa['a']:>6.1f} {pa['r_load']/1e3:>4.0f}k {g_eff:>9.2f} "
              f"{v_tt*1e6:>7.1f} {v_hot*1e6:>7.1f}")
        # the bench reads the preamp parts 1.25 times this estimate, and the latch and the gates add
        # about 22 uV rms at ss_hot (comp_noise at 150 uA)
        if pick is None and math.hypot(1.25 * v_hot * 1e6, 22) <= NOISE_AIM:
            pick = i_ua
    if pick is None:
        raise SystemExit("no tail current in the list meets the noise aim")
    i_tail = pick * 1e-6
    pa = preamp(tt, i_tail, j_in, l_in, j_p, l_p, a_target)
    n_tt, p_tt, gm, gm_p, r_load, r_out, a_tt = (pa[k] for k in ("n", "p", "gm", "gm_p", "r_load", "r_out", "a"))
    print(f"  picked {pick} uA: 1.25 x estimate (+) 22 uV within {NOISE_AIM:.0f} uV at ss_hot (row {BUDGET['noise_uv']:.0f}); "
          f"{pick * 1.2:.0f} uW at tt against the architecture's 0.1 mW for the comparator")
    nt = round(i_tail / J_TAIL / FINGER_TAIL_UM)
    line("XMT", mos_line(nt * FINGER_TAIL_UM, 1.0, nt),
         f"tail {i_tail*1e6:.0f} uA: {nt} fingers of ash_bias's 5 um vbc diode ({J_TAIL*1e6:g} uA/um, L = 1 um)")
    # the copy: the tail's Vds is VCM - Vgs(pair) against the diode's Vgs; ID moves as gds/ID = (gm/ID)/(gm/gds)
    for name, rows, vdd in (("tt", tt, 1.2), ("ss_cold", sc, 1.14)):
        d = at_density(rows, "nmos", 1.0, 0.3, J_TAIL)
        vds_t = vdd / 2 - at_density(rows, "nmos", l_in, 0.3, j_in)["vgs"]
        err = (vds_t - d["vgs"]) * d["gm_id"] / d["gm_gds"]
        print(f"  {'':10s} {name}: tail Vds {vds_t:.2f} V, diode {d['vgs']:.2f} V, Vdsat {d['vdsat']:.2f} V: "
              f"copy {err:+.1%} (table, Vds 0.3 V)")
    w_in = i_tail / 2 / j_in
    n_sc = at_density(sc, "nmos", l_in, 0.3, j_in)
    line("XM1,XM2", mos_line(w_in, l_in, fingers(w_in)),
         f"{j_in*1e6:.1f} uA/um, weak inversion: gm/ID {n_tt['gm_id']:.1f} (gm {gm*1e3:.2f} mS), "
         f"Vgs {n_tt['vgs']:.2f} V tt / {n_sc['vgs']:.2f} V ss_cold; gm/gds {n_tt['gm_gds']:.1f}")
    w_p = i_tail / 2 / j_p
    p_sc = at_density(sc, "pmos", l_p, 0.6, j_p)
    vcm_out_sc = vdd_ss - p_sc["vgs"]
    vds_in_sc = vcm_out_sc - (vcm_ss - n_sc["vgs"])
    line("XM3,XM4", mos_line(w_p, l_p, fingers(w_p)),
         f"{j_p*1e6:.0f} uA/um: |Vgs| {p_tt['vgs']:.2f} V tt / {p_sc['vgs']:.2f} V ss_cold, outputs at "
         f"{1.2 - p_tt['vgs']:.2f} / {vcm_out_sc:.2f} V, pair Vds {vds_in_sc:.2f} V at ss_cold; gm_p/gm {gm_p/gm:.2f}")
    if vds_in_sc < 0.2 or vcm_ss - n_sc["vgs"] < 0.2:
        raise SystemExit("headroom at ss_cold: the pair or the tail has under 0.2 V")
    l_r = r_load / RSH_RPPD * 0.5
    line("XR1,XR2", f"rppd w=0.5u l={l_r:.0f}u ({r_load/1e3:.0f}k)",
         f"A = gm (R||ro_n||ro_p) = {a_tt:.1f} at tt (table), R_out {r_out/1e3:.1f} kOhm")
    if not BUDGET["gain"][0] <= a_tt <= BUDGET["gain"][1]:
        raise SystemExit("gain outside its budget")

    print("ash_comp: switches, neutralisation, load and storage capacitors")
    side = lambda c: math.sqrt(c / C_MIM)
    c_oos = 250e-15
    # drains of XM1 and XM3 (about 70 fF), resistor body, bottom plates and wiring, the neutralising
    # capacitor's share: an estimate that comp's tau_az reading confirms (7.5 ns at tt)
    c_par = 180e-15
    c_l = 10e-15 * round(max(0.0, tau_az_tt / r_out - c_par - c_oos) / 10e-15)
    line("xco1,xco2", f"cap_cmim {side(c_oos):.2f}u square ({c_oos*1e15:.0f} fF)",
         f"Coos, R5 allows {BUDGET['coos_max']*1e15:.0f} fF; divider to the latch (about 40 fF) "
         f"{c_oos/(c_oos+40e-15):.2f}")
    line("xcl1,xcl2", f"cap_cmim {side(c_l):.2f}u square ({c_l*1e15:.0f} fF)",
         f"tau_az = R_out x (CL + Coos + {c_par*1e15:.0f} fF) = {r_out*(c_l+c_oos+c_par)*1e9:.1f} ns at tt")
    c_gd = 0.6e-15 * w_in      # overlap and fringe at L = 0.5 um, about 0.6 fF/um (comp_noise's c_in)
    c_n = 68e-15
    line("xcn1,xcn2", f"cap_cmim {side(c_n):.2f}u square ({c_n*1e15:.0f} fF)",
         f"neutralise {c_n/c_gd:.0%} of the pair's Cgd ({c_gd*1e15:.0f} fF x (A + 1)); the rest "
         f"holds the gates when trk opens (their kT/C)")
    ron_eq = tg_ron_w(tg_ss, vcm_ss)
    for name, wn, why in (("xtt1,xtt2", wn_tt, "track: in series with the input, Ron under the pair's gamma/gm"),
                          ("xta1,xta2", wn_az, "gates to vcm in autozero: in series while Coos stores"),
                          ("xtc1,xtc2", 4, "clamp: adds Ron x Coos to tau_az; small for small injection")):
        ron = TG_RON_WN_SS / wn
        line(name, f"ash_tg wn={wn}u wp={2*wn}u",
             f"{why}: {ron/1e3:.2f} kOhm at ss_cold ({ron_eq/wn/1e3:.1f} kOhm with wp=wn, table), "
             f"{ron_tt/(2*wn)/1e3:.3f} kOhm at tt")
    print(f"  {'':10s} pair gamma/gm = {0.7/gm/1e3:.2f} kOhm; clamp adds {TG_RON_WN_SS/4*c_oos*1e9:.1f} ns to tau_az")
    line("xiaz..", "sg13g2_inv_1, sg13g2_buf_1",
         f"TG complements; az2 = az a buffer later ({2*inv[1]:.0f} ps) so the clamps open first")

    print("ash_latch: StrongARM and NOR SR")
    for name, w, l, nf, pair, why in (
            ("XM1,XM2", 12, 0.5, 2, True, "input pair: its mismatch is most of the latch's offset"),
            ("XM3,XM4", 4, 0.26, 1, True, "cross-coupled NMOS, not minimum: their mismatch counts too"),
            ("XM5,XM6", 4, 0.26, 1, True, "cross-coupled PMOS, as the NMOS"),
            ("XM7..XM10", 2, 0.26, 1, False, "precharge, resets within 1 ns, not minimum for matching"),
            ("XM0", 4, 0.13, 1, False, "tail switch, short for speed")):
        extra = f"; pair Vt mismatch {math.sqrt(2) * AVT_N / math.sqrt(w * l) * 1e3:.1f} mV sigma" if pair else ""
        line(name, f"W={w}u L={l}u nf={nf}", why + extra)
    # integration: the pair's drains fall by about Vth,n + |Vth,p| before regeneration; the charge its
    # noise adds goes as 1 / integral(gm dt) = 1 / ((gm/ID) C_x (Vth,n + |Vth,p|))
    n_l = at_density(tt, "nmos", 0.5, 0.6, 10e-6)
    c_int = 135e-15
    c_x = c_int + 15e-15
    v_lat = math.sqrt(4 * kt / (n_l["gm_id"] * c_x * (n_l["vth"] + 0.36)))
    line("xci1,xci2", f"cap_cmim {side(c_int):.2f}u square ({c_int*1e15:.0f} fF)",
         f"integration on the pair's drains: latch noise about {v_lat*1e6:.0f} uV, "
         f"{v_lat/(a_tt*0.86)*1e6:.0f} uV at the comparator's input (estimate; comp_noise measures it)")
    line("xbck", "sg13g2_buf_2", "strobe into about 15 fF of clock load")
    line("xia,xib", "sg13g2_inv_1", "equal loads on a and b; square them for the SR")
    line("xnq,xnqb", "sg13g2_nor2_1", f"SR; q drives a buf_2 and 20 fF ({inv[4]:.0f} ps at FO4 for scale)")
    line("xand,xnv", "sg13g2_a22oi_1, sg13g2_nand2_1", "valid = not stb, or q agreeing with a set input")


if __name__ == "__main__":
    main()
