#!/usr/bin/env python3
"""Writes benches/edge.sp and benches/edge_seq.json: the phase-edge bench of design review R4.

ash_clkgen and ash_swdrv drive the real core's switch gates (ash_core with its capacitors, every plate
at vcm) through eleven phases of a controller-like sequence: pair 1 of a conversion in column R with
b9 = 1 (SUB) and b8 = 1 (SUB/SUB: settings 13 10 4 5 9 12, thesis Table 2.3), then pair 2 in column S
with b7 = 0 (7, 10), and one more phi3 with d2inv = 1 that clears C_rc (setting 3). Settings come
from model/settings.py (rtl/ash_ctrl.sv's table); phi1 and phi3 carry only what both of their
settings share and name the rest by dsel, as ash_ctrl does.

Controller outputs change 1.6 ns after CLK rises (100 ps PWL edges through a kit buffer each); CLK
comes from a kit inverter. The comparator is a pair of buffered PWL sources: CMP and CMPV rise when
it decides (early, at 1.0 ns; about with MEN, at 2.8 ns; late, at 6 ns; CMP once 50 ps after CMPV,
as a latch's SR stage may be), and CMPV falls when its strobe ends at CLK falling. Loads: CKSW a
controller clock buffer, STB the latch's clock input, CK1/CK2 the CMFB's switches, AZE/TRKE the
comparator's switches (small TGs), each with its route. The op-amp is absent: its inputs carry their
input capacitance and a bench-only 100 kOhm to vcm, its outputs 1 kOhm to vcm.

The deck writes the gate nets to edge.raw; meas/edges.py reads it with edge_seq.json and prints the
figures. The deck prints the clock generator's and the drivers' supply power itself.

Usage: python3 benches/gen_edge.py
"""
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import settings  # noqa: E402

T0 = 5.0           # ns: first CLK rising edge
PERIOD = 71.4      # ns: 14 MHz
T_SW = 1.6         # ns: controller outputs move after CLK rises
EDGE = 0.1         # ns: PWL edges
GROUPS = [g for g, _ in settings.GROUPS]


def bits_of(names):
    return set(names)


# (full setting, controller bits this phase, dsel (d1, d2, d2inv), trk, az, decision) where a decision
# is (cmp, cmpv time after CLK rising, cmp time after CLK rising)
S = settings.SETTINGS
PHASES = [
    ("1", S["1"], (0, 0, 0), 0, 1, None),
    ("2", S["2"], (0, 0, 0), 1, 0, None),
    ("13", S["11"] & S["13"], (1, 0, 0), 0, 1, (1, 1.0, 0.95)),     # phi1, col R, b9 = 1: SUB
    ("10", S["10"], (0, 0, 0), 1, 0, None),
    ("4", S["3"] & S["4"], (0, 1, 0), 0, 1, (1, 6.0, 5.95)),       # phi3, b8 = 1: clear C_sc, late
    ("5", S["5"], (0, 0, 0), 0, 1, None),
    ("9", S["9"], (0, 0, 0), 0, 1, None),
    ("12", S["12"], (0, 0, 0), 1, 0, None),
    ("7", S["7"] & S["9"], (1, 0, 0), 0, 1, (0, 2.8, 2.85)),       # phi1, col S, b7 = 0: ADD; cmp late
    ("10", S["10"], (0, 0, 0), 1, 0, None),
    ("3", S["3"] & S["4"], (0, 1, 1), 0, 1, (1, 1.5, 1.45)),       # phi3, d2inv = 1: clear C_rc
]
T_END = T0 + PERIOD * (len(PHASES) - 1) + 20.0


def pwl(points, v="{vdd}"):
    """PWL text from (time ns, level 0/1) steps with EDGE ns edges."""
    out = ["0 0" if points[0][1] == 0 else f"0 {v}"]
    level = points[0][1]
    for t, lv in points[1:]:
        if lv == level:
            continue
        a, b = ("0", v) if lv else (v, "0")
        out.append(f"{t:.6g}n {a} {t + EDGE:.6g}n {b}")
        level = lv
    return "pwl(" + " ".join(out) + ")"


def main():
    reset = S["reset"]
    # controller bit waveforms: reset until the first change, then each phase's bits
    sig = {}
    for b in settings.BITS:
        pts = [(0.0, 1 if b in reset else 0)]
        for k, (_, bits, *_r) in enumerate(PHASES):
            pts.append((T0 + k * PERIOD + T_SW, 1 if b in bits else 0))
        sig[f"sw{settings.BITS[b]}"] = pts
    for j, name in enumerate(("dsel0", "dsel1", "dsel2")):
        pts = [(0.0, 0)] + [(T0 + k * PERIOD + T_SW, p[2][j]) for k, p in enumerate(PHASES)]
        sig[name] = pts
    sig["trk"] = [(0.0, 0)] + [(T0 + k * PERIOD + T_SW, p[3]) for k, p in enumerate(PHASES)]
    sig["az"] = [(0.0, 1)] + [(T0 + k * PERIOD + T_SW, p[4]) for k, p in enumerate(PHASES)]
    cmp_pts, cmpv_pts = [(0.0, 0)], [(0.0, 0)]
    for k, p in enumerate(PHASES):
        if p[5] is None:
            continue
        c, tv, tc = p[5]
        t = T0 + k * PERIOD
        cmp_pts.append((t + tc, c))
        cmpv_pts.append((t + tv, 1))
        cmpv_pts.append((t + PERIOD / 2, 0))
    sig["cmp"] = sorted(cmp_pts)
    sig["cmpv"] = sorted(cmpv_pts)
    clk_pts = [(0.0, 0)]
    for k in range(len(PHASES)):
        clk_pts += [(T0 + k * PERIOD, 1), (T0 + k * PERIOD + PERIOD / 2, 0)]

    L = []
    L.append("* edge: Ashledger's phase edge at the switch gates (design review R4); written by benches/gen_edge.py")
    L.append("* ash_clkgen + ash_swdrv driving ash_core's 70 TGs, eleven phases of a controller-like sequence")
    L.append(".param vcm={vdd/2}")
    L.append("* supplies: one a block, so each block's power is measured apart")
    L.append("vck vdd_ck 0 {vdd}")
    L.append("vdr vdd_dr 0 {vdd}")
    L.append("vco vdd_co 0 {vdd}")
    L.append("vst vdd_st 0 {vdd}")
    L.append("* analog ground and plates: vcm through 100 ohm, the inputs through 1 kOhm (bench sources)")
    L.append("vvcm vcm0 0 {vcm}")
    L.append("rvcm vcm0 vcm 100")
    L.append("rvip vcm0 vinp 1k")
    L.append("rvin vcm0 vinn 1k")
    L.append("rrfp vcm0 refp 100")
    L.append("rrfn vcm0 refn 100")
    L.append("* the op-amp's place: input capacitance and a bench-only bleeder, outputs 1 kOhm")
    L.append("rsn1 sn1 vcm 100k")
    L.append("rsn2 sn2 vcm 100k")
    L.append("csn1 sn1 0 150f")
    L.append("csn2 sn2 0 150f")
    L.append("ro1 out1 vcm 1k")
    L.append("ro2 out2 vcm 1k")
    L.append("* CLK from a kit inverter")
    L.append(f"vclk clkn 0 {pwl([(t, 1 - v) for t, v in clk_pts])}")
    L.append("xclk clk clkn vdd_st 0 sg13g2_inv_4")
    L.append("* controller and comparator outputs: PWL with 100 ps edges through a kit buffer each")
    for name, pts in sig.items():
        L.append(f"v{name} {name}_s 0 {pwl(pts)}")
        L.append(f"xb{name} {name} {name}_s vdd_st 0 sg13g2_buf_1")
    L.append("* the clock generator and its loads")
    L.append("xcg clk trk stb mena menb men cksw ck1 ck2 vdd_ck 0 ash_clkgen")
    L.append("xlck ckq cksw vdd_st 0 sg13g2_buf_4")
    L.append("ccksw cksw 0 20f")
    L.append("xlstb stbq stb vdd_st 0 sg13g2_inv_4")
    L.append("cstb stb 0 20f")
    L.append("xlck1 cm1 cm2 ck1 ck1b vdd_st 0 ash_tg wn=2u wp=4u nf=1")
    L.append("xlck1b ck1b ck1 vdd_st 0 sg13g2_inv_1")
    L.append("xlck2 cm3 cm4 ck2 ck2b vdd_st 0 ash_tg wn=2u wp=4u nf=1")
    L.append("xlck2b ck2b ck2 vdd_st 0 sg13g2_inv_1")
    L.append("cck1 ck1 0 20f")
    L.append("cck2 ck2 0 20f")
    L.append("xlaz cm5 cm6 aze azeb vdd_st 0 ash_tg wn=2u wp=4u nf=1")
    L.append("xlazb azeb aze vdd_st 0 sg13g2_inv_1")
    L.append("xltr cm7 cm8 trke trkeb vdd_st 0 ash_tg wn=2u wp=4u nf=1")
    L.append("xltrb trkeb trke vdd_st 0 sg13g2_inv_1")
    L.append("caze aze 0 20f")
    L.append("ctrke trke 0 20f")
    L.append("rcm1 cm1 vcm 10k\nrcm3 cm3 vcm 10k\nrcm5 cm5 vcm 10k\nrcm7 cm7 vcm 10k")
    L.append("ccm2 cm2 0 50f\nccm4 cm4 0 50f\nccm6 cm6 0 50f\nccm8 cm8 0 50f")
    gate = " ".join(f"s_{g} s_{g}b" for g in GROUPS)
    L.append("* the drivers and the core")
    L.append("xdr vdd_dr 0 " + " ".join(f"sw{k}" for k in range(30)) + " dsel0 dsel1 dsel2 cmp cmpv mena menb men az trk")
    L.append("+ " + gate)
    L.append("+ aze trke ash_swdrv")
    L.append("xcore vinp vinn refp refn vcm sn1 sn2 out1 out2")
    L.append("+ " + gate)
    L.append("+ vdd_co 0 ash_core")
    nodes = ["clk", "cksw", "stb", "men", "mena", "menb", "aze", "trke", "cmpv", "ck1", "ck2"]
    nodes += [f"s_{g}" for g in GROUPS] + [f"s_{g}b" for g in GROUPS]
    t_meas = T0 + PERIOD * (len(PHASES) - 1)
    L.append(".control")
    L.append("set filetype=binary")
    L.append("save " + " ".join(f"v({n})" for n in nodes) + " v(vdd_ck) vck#branch vdr#branch")
    # edges are resolved by the step control; between them a step of up to 0.5 ns
    L.append(f"tran 50p {T_END:.6g}n 0 0.5n")
    # supply power over ten whole phases (every group breaks and makes in each)
    L.append(f"meas tran ick avg vck#branch from={T0:.4g}n to={t_meas:.4g}n")
    L.append(f"meas tran idr avg vdr#branch from={T0:.4g}n to={t_meas:.4g}n")
    L.append("if ick < 0")
    L.append("  let p_clk = -ick * v(vdd_ck)[0] * 1e6")
    L.append("  echo \"p_clk_uw = $&p_clk\"")
    L.append("end")
    L.append("if idr < 0")
    L.append("  let p_drv = -idr * v(vdd_ck)[0] * 1e6")
    L.append("  echo \"p_drv_uw = $&p_drv\"")
    L.append("end")
    L.append("write edge.raw " + " ".join(f"v({n})" for n in nodes))
    L.append(".endc")
    L.append(".end")
    with open(os.path.join(ROOT, "benches", "edge.sp"), "w") as f:
        f.write("\n".join(L) + "\n")

    seq = dict(
        t0_ns=T0, period_ns=PERIOD,
        core="cells/ash_core.spice",
        held=["vcm", "vinp", "vinn", "refp", "refn"],
        initial=sorted(settings.groups(reset)),
        phases=[dict(setting=p[0], closed=sorted(settings.groups(
            p[1] | ({"sp_bd"} if p[5] and p[2][0] and not p[5][0] else set())
            | ({"sp_bx"} if p[5] and p[2][0] and p[5][0] else set())
            | ({"sc_tv"} if p[5] and p[2][1] and (p[5][0] ^ p[2][2]) else set())
            | ({"rc_tv"} if p[5] and p[2][1] and not (p[5][0] ^ p[2][2]) else set()))),
            decided=[g for g in ("sp_bd", "sp_bx", "sc_tv", "rc_tv") if p[5] and
                     ((g.startswith("sp") and p[2][0]) or (g.endswith("tv") and p[2][1]))],
            cmpv_ns=(p[5][1] if p[5] else None),
            trk_before=(PHASES[k - 1][3] if k else 0), az_before=(PHASES[k - 1][4] if k else 1))
            for k, p in enumerate(PHASES)],
        groups=[[g, c] for g, c in settings.GROUPS],
    )
    # each decided phase must close exactly the setting it names
    for k, p in enumerate(PHASES):
        if set(seq["phases"][k]["closed"]) != settings.setting_groups(p[0]):
            raise SystemExit(f"phase {k}: decided groups do not give setting {p[0]}")
    with open(os.path.join(ROOT, "benches", "edge_seq.json"), "w") as f:
        json.dump(seq, f, indent=1)
    print("wrote benches/edge.sp and benches/edge_seq.json")


if __name__ == "__main__":
    main()
