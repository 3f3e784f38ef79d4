"""Tests of meas/edges.py on synthetic gate waveforms with known answers."""
import struct

import numpy as np
import pytest

from meas import edges

VDD = 1.2
RAMP = 0.2e-9                      # linear edges, 0.2 ns end to end


def wave(t, init, events):
    """Piecewise-linear logic wave: (t_mid, level) events with RAMP-long linear edges."""
    v = np.full_like(t, init * VDD, dtype=float)
    level = init
    for tm, new in events:
        a, b = tm - RAMP / 2, tm + RAMP / 2
        frac = np.clip((t - a) / (b - a), 0, 1)
        seg = level * VDD + (new - level) * VDD * frac
        v = np.where(t >= a, seg, v)
        level = new
    return v


def build(gap01=0.4e-9, gap12=0.2e-9, skew=50e-12, glitch=False, drop_make=False, decided=False):
    """Two groups sharing node n1: ga (class A, to vcm) and gb (class B, to x).
    Phase 0 (CLK at 5 ns): ga opens, gb makes; phase 1 (CLK at 76.4 ns): gb opens, ga makes.
    gap01 is the AZE -> group A gap of phase 0, gap12 the group B -> CKSW gap of phase 1."""
    t = np.arange(0, 100e-9, 5e-12)
    c0, c1 = 5e-9, 76.4e-9
    w = {"time": t}
    w["clk"] = wave(t, 0, [(c0, 1), (c0 + 35.7e-9, 0), (c1, 1)])
    w["aze"] = wave(t, 1, [(c0 + 0.2e-9, 0), (c0 + 3.1e-9, 1), (c1 + 0.2e-9, 0)])
    w["trke"] = wave(t, 0, [(c0 + 3.1e-9, 1), (c1 + 0.25e-9, 0)])
    w["stb"] = wave(t, 0, [(c1 + 0.1e-9, 1), (c1 + 20e-9, 0)])
    w["men"] = wave(t, 1, [(c0 + 0.1e-9, 0), (c0 + 3.0e-9, 1), (c1 + 0.1e-9, 0), (c1 + 3.0e-9, 1)])
    w["cksw"] = wave(t, 0, [(c0 + 1.5e-9, 1), (c0 + 37e-9, 0), (c1 + 1.0e-9 + gap12, 1)])
    w["cmpv"] = wave(t, 0, [(c1 + 6.0e-9, 1), (c1 + 20e-9, 0)] if decided else [])
    w["s_gd"] = wave(t, 0, [(c1 + 6.5e-9, 1)] if decided else [])
    w["s_gdb"] = wave(t, 1, [(c1 + 6.5e-9, 0)] if decided else [])
    ga_off = c0 + 0.2e-9 + gap01
    w["s_ga"] = wave(t, 1, [(ga_off, 0)] + ([] if drop_make else [(c1 + 3.2e-9, 1)]))
    w["s_gab"] = wave(t, 0, [(ga_off, 1)] + ([] if drop_make else [(c1 + 3.2e-9, 0)]))
    w["s_gb"] = wave(t, 0, [(c0 + 3.2e-9, 1), (c1 + 1.0e-9, 0)])
    w["s_gbb"] = wave(t, 1, [(c0 + 3.2e-9 + skew, 0), (c1 + 1.0e-9, 1)])
    w["s_gc"] = wave(t, 0, [(c0 + 10e-9, 0.5), (c0 + 11e-9, 0)] if glitch else [])
    w["s_gcb"] = wave(t, 1, [])
    seq = dict(t0_ns=5.0, period_ns=71.4, held=["vcm"], initial=["ga"], core="x",
               groups=[["ga", "A"], ["gb", "B"], ["gc", "A"], ["gd", "A"]],
               phases=[dict(setting="p0", closed=["gb"], decided=[], cmpv_ns=None, trk_before=0, az_before=1),
                       dict(setting="p1", closed=["ga"] + (["gd"] if decided else []),
                            decided=["gd"] if decided else [], cmpv_ns=6.0 if decided else None,
                            trk_before=1, az_before=1)])
    sw = [("ga", "n1", "vcm"), ("gb", "n1", "x"), ("gc", "n2", "vcm"), ("gd", "n3", "vcm")]
    return w, seq, sw


def test_crossings_ramp():
    t = np.linspace(0, 1e-9, 101)
    v = np.clip((t - 0.2e-9) / 0.5e-9, 0, 1) * VDD        # rises 0.2 .. 0.7 ns
    assert edges.crossings(t, v, 0.6, 1)[0] == pytest.approx(0.45e-9, abs=1e-13)
    assert edges.crossings(t, v, 0.3 * VDD, 1)[0] == pytest.approx(0.35e-9, abs=1e-13)
    assert edges.crossings(t, v, 0.6, -1).size == 0
    assert edges.crossings(t, VDD - v, 0.6, -1)[0] == pytest.approx(0.45e-9, abs=1e-13)
    with pytest.raises(ValueError):
        edges.crossings(t, v, 0.6, 0)


def test_known_figures():
    w, seq, sw = build()
    f = edges.analyse(w, seq, sw)
    # phase 0: AZE 5.2 -> ga 5.6 (0.4) -> CKSW 6.5 -> make 8.1; phase 1: STB 76.5 -> gb 77.4 ->
    # CKSW 77.6 (0.2) -> make 79.4
    assert f["gap_min_ns"] == pytest.approx(0.2, abs=2e-3)
    # ga open (s at 0.3 vdd falling) at 5.64 ns, gb closing (s at 0.3 vdd rising) at 8.16 ns;
    # then gb open at 77.44, ga closing at 79.56: 2.12 ns
    assert f["sw_gap_min_ns"] == pytest.approx(2.12, abs=2e-3)
    assert f["make_max_ns"] == pytest.approx(3.2, abs=2e-3)
    assert f["make_edge_max_ns"] == pytest.approx(3.2, abs=2e-3)
    # MEN rises at 3.0 ns; CKSW at 1.5 ns in phase 0 and 1.2 ns in phase 1
    assert f["ctrl_window_min_ns"] == pytest.approx(1.5, abs=2e-3)
    assert f["make_men_max_ns"] == pytest.approx(0.2, abs=2e-3)
    assert f["skew_max_ps"] == pytest.approx(50, abs=1)
    assert f["wrong_states"] == 0 and f["glitches"] == 0
    # TRKE falls 0.25 ns and STB rises 0.1 ns after CLK in phase 1 (TRK high in phase 0)
    assert f["trk_open_after_clk_max_ns"] == pytest.approx(0.25, abs=2e-3)


def test_stb_without_trk_is_wrong():
    w, seq, sw = build()
    seq["phases"][1]["trk_before"] = 0
    w["trke"] = wave(w["time"], 0, [])
    f = edges.analyse(w, seq, sw)
    assert f["wrong_states"] == 1 and "trk_open_after_clk_max_ns" not in f


def test_controller_decode():
    from model import settings
    t = np.arange(0, 220e-9, 50e-12)
    c = [5e-9 + k * 71.4e-9 for k in range(3)]
    w = {"time": t, "clk": wave(t, 0, [(c[0], 1), (c[0] + 35.7e-9, 0), (c[1], 1), (c[1] + 35.7e-9, 0),
                                        (c[2], 1), (c[2] + 35.7e-9, 0)])}
    # phase 0: rp_dst; phase 1: ip_fb, d1 and sel1 (x = CMP), CMP 1 with CMPV at 6 ns; phase 2: d2 and
    # sel0 (x = !CMP), CMP 1 with CMPV at 1 ns; TRK high in phase 1
    on = {"rp_dst": [(c[0] + 1.9e-9, 1), (c[1] + 1.9e-9, 0)], "ip_fb": [(c[1] + 1.9e-9, 1), (c[2] + 1.9e-9, 0)]}
    for b, i in settings.BITS.items():
        w[f"sw{i}"] = wave(t, 0, on.get(b, []))
    w["dsel0"] = wave(t, 0, [(c[1] + 1.9e-9, 1), (c[2] + 1.9e-9, 0)])
    w["dsel1"] = wave(t, 0, [(c[2] + 1.9e-9, 1)])
    w["dsel2"] = wave(t, 0, [(c[2] + 1.9e-9, 1)])
    w["dsel3"] = wave(t, 0, [(c[1] + 1.9e-9, 1), (c[2] + 1.9e-9, 0)])
    w["trk"] = wave(t, 0, [(c[1] + 1.9e-9, 1), (c[2] + 1.9e-9, 0)])
    w["az"] = wave(t, 1, [(c[1] + 1.9e-9, 0), (c[2] + 1.9e-9, 1)])
    w["cmp"] = wave(t, 0, [(c[1] + 5.95e-9, 1)])
    w["cmpv"] = wave(t, 0, [(c[1] + 6e-9, 1), (c[1] + 35.7e-9, 0), (c[2] + 1e-9, 1), (c[2] + 35.7e-9, 0)])
    seq = dict(t0_ns=5.0, period_ns=71.4, n_phases=3, phases_from="controller")
    ph, initial = edges.controller_phases(w, seq)
    assert initial == []
    assert ph[0]["closed"] == ["rp_bo", "rp_tn"] and ph[0]["decided"] == [] and ph[0]["cmpv_ns"] is None
    assert ph[1]["closed"] == ["ip_bo", "ip_tn", "sp_bx"] and ph[1]["decided"] == ["sp_bd", "sp_bx"]
    assert ph[1]["cmpv_ns"] == pytest.approx(6.0, abs=2e-3)
    assert ph[1]["trk_before"] == 0 and ph[1]["az_before"] == 1
    # x = sel1 = 0: C_rc's top plate to the virtual ground (rc_tv)
    assert ph[2]["closed"] == ["rc_tv"] and ph[2]["decided"] == ["sc_tv", "rc_tv"]
    assert ph[2]["trk_before"] == 1 and ph[2]["az_before"] == 0
    # a forced choice (sel1 = sel0), whatever CMP: 0 in phase 1 (sp_bd), 1 in phase 2 (sc_tv)
    w["dsel3"] = wave(t, 0, [(c[2] + 1.9e-9, 1)])
    ph, _initial = edges.controller_phases(w, seq)
    assert ph[1]["closed"] == ["ip_bo", "ip_tn", "sp_bd"] and ph[2]["closed"] == ["sc_tv"]
    del w["dsel3"]
    with pytest.raises(ValueError):
        edges.controller_phases(w, seq)


def test_decided_make_after_cmpv():
    f = edges.analyse(*build(decided=True))
    assert f["make_cmpv_max_ns"] == pytest.approx(0.5, abs=2e-3)
    assert f["make_max_ns"] == pytest.approx(6.5, abs=2e-3)      # decided groups count here
    assert f["make_edge_max_ns"] == pytest.approx(3.2, abs=2e-3)  # but not here
    assert "make_cmpv_max_ns" not in edges.analyse(*build())


def test_cmfb_clock_gap():
    w, seq, sw = build()
    t = w["time"]
    for c1gap, expect in ((0.8e-9, 0.72), (0.3e-9, 0.22)):
        # ck1 falls at CLK rising, ck2 rises 1 ns later; ck2 falls at CLK falling, ck1 rises c1gap later
        w["ck1"] = wave(t, 1, [(5.1e-9, 0), (40.7e-9 + c1gap, 1), (76.5e-9, 0)])
        w["ck2"] = wave(t, 0, [(6.0e-9, 1), (40.7e-9, 0), (77.4e-9, 1)])
        assert edges.analyse(w, seq, sw)["ck_gap_min_ns"] == pytest.approx(expect, abs=2e-3)
    # overlapping clocks come out negative
    w["ck1"] = wave(t, 1, [(5.1e-9, 0), (40.5e-9, 1), (76.5e-9, 0)])
    assert edges.analyse(w, seq, sw)["ck_gap_min_ns"] < 0


def test_worst_gap_in_either_phase():
    # the smaller gap first in phase 1, then in phase 0
    f1 = edges.analyse(*build(gap01=0.4e-9, gap12=0.25e-9))
    f2 = edges.analyse(*build(gap01=0.25e-9, gap12=0.4e-9))
    assert f1["gap_min_ns"] == pytest.approx(0.25, abs=2e-3)
    assert f2["gap_min_ns"] == pytest.approx(0.25, abs=2e-3)


def test_overlap_is_negative():
    # gb makes before ga has opened: a make-before-break must come out negative, not as a gap
    w, seq, sw = build(gap01=3.5e-9)
    f = edges.analyse(w, seq, sw)
    assert f["sw_gap_min_ns"] < 0


def test_glitch_counted():
    f = edges.analyse(*build(glitch=True))
    assert f["glitches"] == 1


def test_missing_make_fails():
    with pytest.raises(ValueError):
        edges.analyse(*build(drop_make=True))


def test_missing_net_fails():
    w, seq, sw = build()
    del w["s_gbb"]
    with pytest.raises(ValueError):
        edges.analyse(w, seq, sw)


def write_raw(path, names, arr, truncate=0):
    head = ("Title: test\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {arr.shape[0]}\nVariables:\n" +
            "".join(f"\t{k}\t{n}\tvoltage\n" for k, n in enumerate(names)) + "Binary:\n")
    body = b"".join(struct.pack("<%dd" % arr.shape[1], *row) for row in arr)
    with open(path, "wb") as f:
        f.write(head.encode() + body[:len(body) - truncate])


def test_raw_roundtrip(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    arr = np.stack([t, t * 2, -t], axis=1)
    p = tmp_path / "a.raw"
    write_raw(p, ["time", "v(a)", "v(b)"], arr)
    w = edges.waves(str(p))
    assert np.allclose(w["a"], 2 * t) and np.allclose(w["b"], -t)


def test_raw_garbled(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    arr = np.stack([t, t], axis=1)
    p = tmp_path / "b.raw"
    write_raw(p, ["time", "v(a)"], arr, truncate=8)
    with pytest.raises(ValueError):
        edges.waves(str(p))
    q = tmp_path / "c.raw"
    q.write_bytes(b"not a rawfile")
    with pytest.raises(ValueError):
        edges.waves(str(q))
