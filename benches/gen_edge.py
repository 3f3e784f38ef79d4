#!/usr/bin/env python3
"""Writes benches/edge.sp and benches/edge_seq.json: the phase-edge bench of design review R4, ash_clkgen
and ash_swdrv on ash_core's switch gates, from ash_ctrl through d_cosim (`make cosim`), read by
meas/edges.py.

python3 benches/gen_edge.py
"""
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import settings  # noqa: E402

T0 = 5.0           # ns: first CLK rising edge
PERIOD = 71.4      # ns: 14 MHz
EDGE = 0.1         # ns: PWL edges
WARMUP = 8         # ash_ctrl's phases in the reset configuration after reset
N_PHASES = 1 + WARMUP + 12   # reset, warm-up, and conversion phases 0 .. 11
T_RST = T0 + PERIOD / 2 + 5.0       # ns: reset released while CLK is low in the first phase
GROUPS = [g for g, _ in settings.GROUPS]
# comparator per bench phase: (cmp, CMPV after CLK rising, ns); the decision phases 11, 13, 17, 19
# (controller phases 2, 4, 8, 10), the only ones that strobe, see early, with MEN, late and with MEN
# again, and both values; CMP 50 ps after CMPV with MEN, as a latch's SR stage may be
EARLY, WITH_MEN, LATE = 1.0, 2.4, 6.0
COMPARATOR = {11: (1, EARLY), 13: (0, WITH_MEN), 17: (0, LATE), 19: (1, WITH_MEN)}
KINDS = (EARLY, WITH_MEN, LATE)
T_END = T0 + PERIOD * (N_PHASES - 1) + 20.0


def comparator(k):
    if k in COMPARATOR:
        return COMPARATOR[k]
    return ((0x2D6B >> k) & 1, KINDS[k % 3])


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
    cmp_pts, cmpv_pts = [(0.0, 0)], [(0.0, 0)]
    for k in range(N_PHASES):
        c, tv = comparator(k)
        tc = T0 + k * PERIOD
        cmpv_pts += [(tc + tv, 1), (tc + PERIOD / 2, 0)]
        if k in COMPARATOR:
            cmp_pts.append((tc + tv + (0.05 if tv == WITH_MEN else -0.05), c))
    sig = {"cmp": sorted(cmp_pts), "cmpv": sorted(cmpv_pts)}
    clk_pts = [(0.0, 0)]
    for k in range(N_PHASES):
        clk_pts += [(T0 + k * PERIOD, 1), (T0 + k * PERIOD + PERIOD / 2, 0)]
    ctrl = [f"sw{k}" for k in range(30)] + ["dsel0", "dsel1", "dsel2", "dsel3", "az", "trk"]

    L = []
    L.append("* edge: Ashledger's phase edge at the switch gates (design review R4); written by benches/gen_edge.py")
    L.append("* ash_clkgen + ash_swdrv driving ash_core's 70 TGs from ash_ctrl (d_cosim): reset, warm-up, a conversion's first phases")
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
    L.append("* the comparator: PWL with 100 ps edges through a kit buffer each; valid only under the strobe")
    L.append("* (CMPV = PWL & STB, falling at CLK falling); CMP moves only in the phases that strobe")
    L.append(f"vcmp cmp_s 0 {pwl(sig['cmp'])}")
    L.append("xbcmp cmp cmp_s vdd_st 0 sg13g2_buf_1")
    L.append(f"vcmpv cmpv_s 0 {pwl(sig['cmpv'])}")
    L.append("xbcmpv cmpv_b cmpv_s vdd_st 0 sg13g2_buf_1")
    L.append("xcmpv cmpv cmpv_b stb vdd_st 0 sg13g2_and2_1")
    L.append("* the controller through d_cosim, clocked by CKSW after its clock buffer (ckq); reset from the bench")
    L.append(f"vrst rsta 0 pwl(0 0 {T_RST:.6g}n 0 {T_RST + EDGE:.6g}n {{vdd}})")
    L.append("vtst tsta 0 0")
    L.append("aadc [ckq rsta cmp tsta] [dcksw drst dcmp dtst] bridge_in")
    L.append(".model bridge_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)")
    L.append("* ports MSB first: din = {test, cmp, rst_n, cksw}; sw_o[29:0]; st_o = {unc, drdy, dout[9:0], trk, az, dsel[3:0]}")
    L.append("actrl [dtst dcmp drst dcksw]")
    L.append("+ [" + " ".join(f"dsw{k}" for k in range(29, -1, -1)))
    L.append("+ dunc ddrdy " + " ".join(f"dd{k}" for k in range(9, -1, -1)) + " dtrk daz dds3 dds2 dds1 dds0] ash_ctrl")
    # dfrbpq_1, 0.1 ns clock edge into 23 fF: slow Liberty (1.08 V 125 C) 0.39 ns, typical 0.26, fast
    # (1.32 V -40 C) 0.18
    L.append("* clock-to-output of the controller's registers: dfrbpq_1 in the kit's Liberty at this supply")
    L.append(".param tco = {vdd < 1.17 ? 400e-12 : (vdd > 1.23 ? 200e-12 : 260e-12)}")
    L.append('.model ash_ctrl d_cosim simulation="$ROOT/build/cosim/ash_ctrl_cosim.so" delay={tco}')
    dig = [f"dsw{k}" for k in range(30)] + ["dds0", "dds1", "dds2", "dds3", "daz", "dtrk"]
    L.append("aout [" + " ".join(dig) + "]")
    L.append("+ [" + " ".join(f"b{n}" for n in ctrl) + "] bridge_out")
    L.append(".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)")
    L.append("* each controller output through the output resistance of a small stdcell (as adc_dc)")
    for n in ctrl:
        L.append(f"r{n} b{n} {n} 1k")
    L.append("* the clock generator and its loads")
    L.append("xcg clk trk stb mena menb men cksw ck1 ck2 vdd_ck 0 ash_clkgen")
    L.append("xlck ckq cksw vdd_st 0 sg13g2_buf_4")
    L.append("ccksw cksw 0 20f")
    L.append("* the break and make nets' route across the drivers, as ash_adc estimates them")
    L.append("xw_mena mena 0 cparasitic c=40f")
    L.append("xw_menb menb 0 cparasitic c=40f")
    L.append("xw_men men 0 cparasitic c=40f")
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
    L.append("xdr vdd_dr 0 " + " ".join(f"sw{k}" for k in range(30)) + " dsel0 dsel1 dsel2 dsel3 cmp cmpv mena menb men az trk")
    L.append("+ " + gate)
    L.append("+ aze trke ash_swdrv")
    L.append("xcore vinp vinn refp refn vcm sn1 sn2 out1 out2")
    L.append("+ " + gate)
    L.append("+ vdd_co 0 ash_core")
    nodes = ["clk", "cksw", "stb", "men", "mena", "menb", "aze", "trke", "cmpv", "ck1", "ck2"]
    nodes += [f"s_{g}" for g in GROUPS] + [f"s_{g}b" for g in GROUPS] + ["cmp"] + ctrl
    t_meas = T0 + PERIOD * (N_PHASES - 1)
    L.append("* 1 GOhm from every node to ground: without it the operating point failed at ss_cold (no")
    L.append("* gmin or source stepping converged); against the core's 4 pF plates it is a 4 ms time constant")
    L.append(".options rshunt=1e9")
    L.append(".control")
    L.append("set filetype=binary")
    L.append("save " + " ".join(f"v({n})" for n in nodes) + " v(vdd_ck) vck#branch vdr#branch")
    # edges are resolved by the step control; between them a step of up to 0.5 ns
    L.append(f"tran 50p {T_END:.6g}n 0 0.5n")
    # supply power over every phase but the last (every group breaks and makes in each)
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

    # the phases' groups come from the controller's outputs as simulated (meas/edges.py)
    seq = dict(t0_ns=T0, period_ns=PERIOD, phases_from="controller", n_phases=N_PHASES,
               core="cells/ash_core.spice", held=["vcm", "vinp", "vinn", "refp", "refn"],
               groups=[[g, c] for g, c in settings.GROUPS])
    with open(os.path.join(ROOT, "benches", "edge_seq.json"), "w") as f:
        json.dump(seq, f, indent=1)
    print("wrote benches/edge.sp and benches/edge_seq.json")


if __name__ == "__main__":
    main()
