"""The converter's model (model/converter.py, spectrum.py, params.py, run_model.py)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import converter, params, settings, spectrum, thesis_tables  # noqa: E402

LSB = converter.LSB
ALPHA, BETA = 0.01, -0.015
ROWS = thesis_tables.read()


def ideal_code(v):
    return int(np.clip(math.floor(v / LSB + 512), 0, 1023))


def codes(p, vins, seed=0):
    c = converter.Converter(p, np.random.default_rng(seed))
    return np.array([c.convert(v) for v in vins])


@pytest.mark.parametrize("seq,col", sorted({(r["seq"], r["col"]) for r in ROWS}))
def test_infinite_gain_reproduces_thesis_tables(seq, col):
    """A -> oo, unequal capacitors: each phase's charges are thesis Tables 2.1 to 2.4's."""
    caps = {}
    for s in "12":
        caps.update({f"rc{s}": 1 - ALPHA, f"sc{s}": 1 + ALPHA, f"rp{s}": 1 - BETA, f"sp{s}": 1 + BETA,
                     f"ic{s}": 1.05, f"ip{s}": 0.97, f"e{s}": 1.1})
    core = converter.Core(converter.Params(caps=caps))
    q = 0.2
    for s, sign in (("1", 1.0), ("2", -1.0)):
        core.q[core.names.index(f"rp{s}")] = sign * q
        core.q[core.names.index(f"rc{s}" if col == "R" else f"sc{s}")] = sign * q
    src = dict(refp=0.2, refn=-0.2, vinp=0.0, vinn=0.0)
    for row in sorted((r for r in ROWS if (r["seq"], r["col"]) == (seq, col)), key=lambda r: r["phase"]):
        core.step(frozenset(settings.setting_groups(row["setting"])), src)
        for cap, (k0, ka, kb) in row["q"].items():
            want = (k0 + ka * ALPHA + kb * BETA) * q
            got = core.q[core.names.index(cap + "1")]
            assert abs(got - want) <= 4 * BETA ** 2 * q, (seq, col, row["phase"], cap, got / q, want / q)


def test_ideal_converter_codes_every_bin_centre_it_is_given():
    vins = [(c - 511.5) * LSB for c in (0, 1, 100, 255, 256, 511, 512, 700, 767, 768, 1022, 1023)]
    assert list(codes(converter.Params(), vins)) == [ideal_code(v) for v in vins]


def test_noise_off_gives_the_quantisation_limit():
    """10 bits at -1 dBFS: 6.02 * 10 + 1.76 - 1 = 60.96 dB."""
    got = spectrum.sndr_db(codes(converter.Params(), spectrum.tone()))
    assert abs(got - 60.96) < 0.4, got


def test_sndr_of_a_known_record():
    """A tone and a second one 40 dB below it: SNDR 40 dB; the second at 20 dB: 20 dB."""
    k = np.arange(spectrum.N)
    for rel, want in ((0.01, 40.0), (0.1, 20.0)):
        x = np.sin(2 * np.pi * spectrum.M * k / spectrum.N) + rel * np.sin(2 * np.pi * 7 * k / spectrum.N)
        assert abs(spectrum.sndr_db(x) - want) < 1e-6


@pytest.mark.parametrize("bad", [[1.0] * 4, [np.nan] * 64, np.ones((8, 8))])
def test_sndr_refuses_a_garbled_record(bad):
    with pytest.raises(ValueError):
        spectrum.sndr_db(bad)


def worst_error(p, n=41, inl=False):
    """Largest |code - ideal code| (LSB) over n bin centres spread across the range; inl: against
    the codes' own best straight line (gain and offset removed)."""
    vins = np.array([(c - 511.5) * LSB for c in np.linspace(20, 1003, n).round()])
    got = codes(p, vins)
    if inl:
        k = np.polyfit(vins, got, 1)
        return float(np.max(np.abs(got - np.polyval(k, vins))))
    return int(np.max(np.abs(got - [ideal_code(v) for v in vins])))


def test_cds_beats_no_cds_at_60_db_and_10_mv():
    """R8: with A = 60 dB and v_os = 10 mV the predictive CDS (Ce in series with the summing node)
    errs less than the same converter whose Ce keeps no charge (no offset stored)."""
    cds = converter.Params(gain_db=60, vos=10e-3)
    none = converter.Params(gain_db=60, vos=10e-3, cds=False)
    e_cds, e_none = worst_error(cds), worst_error(none)
    assert e_cds < e_none, (e_cds, e_none)
    assert e_cds <= 1


def test_tracking_cancels_first_order_mismatch():
    """0.5 % mismatch of every ratio: INL within a code (the ratio sets a gain error only, which a
    straight line takes out)."""
    caps = {"rc1": 0.995, "sc1": 1.005, "rc2": 0.995, "sc2": 1.005, "rp1": 1.004, "sp1": 0.996,
            "rp2": 1.004, "sp2": 0.996}
    assert worst_error(converter.Params(caps=caps), inl=True) <= 1


def test_gain_error_moves_codes_by_its_size():
    """A gross finite gain (30 dB, no CDS) moves codes far; 90 dB does not: the model sees mu."""
    assert worst_error(converter.Params(gain_db=30, cds=False)) > 3
    assert worst_error(converter.Params(gain_db=90)) <= 1


def test_comparator_offset_shifts_decisions():
    """A comparator offset of 10 LSB moves codes; none leaves them ideal."""
    assert worst_error(converter.Params(comp_vos=10 * LSB)) >= 1
    assert worst_error(converter.Params(comp_vos=0.0)) == 0


def test_residual_settling_of_an_exponential(tmp_path):
    """eps of a step that decays with tau from 0.4 V: exp(-(t_stop - t_make) / tau)."""
    tau, t_make, t_stop, t_final = 8e-9, 10e-9, 70e-9, 300e-9
    t = np.linspace(0, t_final, 30001)
    v = np.where(t < t_make, 0.0, 0.4 * (1 - np.exp(-(t - t_make) / tau)))
    with open(tmp_path / "settle.txt", "w") as f:
        f.write(" time v(ap) v(an)\n")
        for a, b in zip(t, v):
            f.write(f" {a:.10e} {b / 2:.10e} {-b / 2:.10e}\n")
    with open(tmp_path / "settle_steps.txt", "w") as f:
        f.write(f"s1 {t_make:e} {t_stop:e} {t_final:e}\n")
    got = params.residual(str(tmp_path))
    assert got == pytest.approx(math.exp(-(t_stop - t_make) / tau), rel=0.02)


def test_residual_refuses_missing_files(tmp_path):
    with pytest.raises(Exception):
        params.residual(str(tmp_path))


def test_pair_offset_from_sizes(tmp_path):
    net = tmp_path / "ota.spice"
    net.write_text("XM1A d1a inp s vss sg13_lv_nmos w=100u l=1u ng=10\n"
                   "XM1B d1b inn s vss sg13_lv_nmos w=100u l=1u ng=10\n")
    want = 3 * 3.9e-3 * math.sqrt(2 / 100)
    assert params.pair_offset_3sigma(str(net)) == pytest.approx(want, rel=1e-9)
    net.write_text("XM1A d1a inp s vss sg13_lv_nmos w=100u l=1u ng=10\n")
    with pytest.raises(ValueError):
        params.pair_offset_3sigma(str(net))


def test_model_bench_fails_without_the_signoff_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    run = subprocess.run([sys.executable, "-m", "model.run_model"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "sndr_db" not in run.stdout


@pytest.mark.parametrize("b", [0, 1])
def test_equal_capacitors_reproduce_thesis_equations(b):
    """Thesis section 3.2 (equal capacitors, gain 1/mu, offset v_os, no swaps, empty capacitors to
    start): the sampling phases give (3.4) to (3.14), a SUB (b = 0: predict setting 13, convert 10,
    direct coupling) or ADD (b = 1: 11, 8, cross coupling) cycle gives (3.18) to (3.20), (3.22),
    (3.26) and (3.28). The reference charges follow (3.17) and (3.25); their closed forms (3.21)
    and (3.27) as printed are those of b = 1, and are held to that case. One side of the
    differential core is the thesis's circuit with v_in = vin / 2 and v_os = vos / 2; Q_p and Q_c
    are minus the charges of C_ip and C_ic, whose top plates face the summing node."""
    mu, vos, vin = 1e-2, 0.02, 0.3
    vi, vo = vin / 2, vos / 2
    core = converter.Core(converter.Params(gain_db=40, vos=vos))
    src = dict(refp=0.2, refn=-0.2, vinp=vin / 2, vinn=-vin / 2)
    q = lambda n: core.q[core.names.index(n)]
    core.q[:] = 0.0
    v = core.step(frozenset(settings.setting_groups("1")), src)
    vn = (vo + mu * vi) / (1 + 3 * mu)
    assert v[core.ni["out1"]] == pytest.approx((-vi + 3 * vo) / (1 + 3 * mu), rel=1e-8)      # (3.4)
    assert v[core.ni["sn1"]] == pytest.approx(vn, rel=1e-8)                                  # (3.5)
    assert q("e1") == pytest.approx(vn, rel=1e-8)                                            # (3.6)
    assert -q("ip1") == pytest.approx((2 * vo - (1 + mu) * vi) / (1 + 3 * mu), rel=1e-8)   # (3.7)
    v = core.step(frozenset(settings.setting_groups("2")), src)
    d2 = (1 + 2 * mu) * (1 + 3 * mu)
    assert v[core.ni["out1"]] == pytest.approx((-(1 + 5 * mu) * vi + 6 * mu * vo) / d2, rel=1e-8)  # (3.10)
    assert v[core.ni["c1"]] == pytest.approx(3 * mu * (mu * vi + vo) / d2, rel=1e-6)                # (3.11)
    assert -q("ic1") == pytest.approx((3 * mu * vo - (1 + 5 * mu + 3 * mu ** 2) * vi) / d2, rel=1e-8)  # (3.12)
    assert q("rp1") == pytest.approx(0.2) and q("rc1") == pytest.approx(0.2)               # (3.13), (3.14)
    qe0, Qp0, qp0, qc0, Qc0 = q("e1"), -q("ip1"), q("rp1"), q("rc1"), -q("ic1")
    s = (-1) ** (b + 1)
    pred, conv = ("11", "8") if b else ("13", "10")
    v = core.step(frozenset(settings.setting_groups(pred)), src)
    d = 2 + 5 * mu
    assert v[core.ni["out1"]] == pytest.approx((5 * vo + 2 * (Qp0 - qe0) - s * qp0) / d, rel=1e-8)      # (3.18)
    vn = (2 * vo + 2 * mu * (qe0 - Qp0) + s * mu * qp0) / d
    assert v[core.ni["sn1"]] == pytest.approx(vn, rel=1e-8)                                              # (3.19)
    assert q("e1") == pytest.approx(vn, rel=1e-8)                                                         # (3.20)
    assert -q("ip1") == pytest.approx((3 * vo + 2 * (1 + mu) * (Qp0 - qe0) - s * (1 + mu) * qp0) / d,
                                      rel=1e-8)                                                          # (3.22)
    assert q("rp1") + q("sp1") == pytest.approx(qp0, rel=1e-10)                                        # (3.17)
    if b:
        assert q("sp1") == pytest.approx((-vo + (1 + 2 * mu) * qp0 + s * mu * (Qp0 - qe0)) / d, rel=1e-8)  # (3.21)
    v = core.step(frozenset(settings.setting_groups(conv)), src)
    dd = (2 + 3 * mu) * (2 + 5 * mu)
    assert v[core.ni["out1"]] == pytest.approx(
        (15 * mu * vo + 6 * mu * (Qp0 - qe0) + (4 + 10 * mu) * Qc0 - s * (3 * mu * qp0 + (2 + 5 * mu) * qc0)) / dd,
        rel=1e-8)                                                                                         # (3.26)
    assert -q("ic1") == pytest.approx(
        (5 * mu * vo + 2 * mu * (Qp0 - qe0) + 2 * (1 + mu) * (2 + 5 * mu) * Qc0) / dd
        - s * (mu * qp0 + (1 + mu) * (2 + 5 * mu) * qc0) / dd, rel=1e-8)                                # (3.28)
    assert q("rc1") + q("sc1") == pytest.approx(qc0, rel=1e-10)                                        # (3.25)
    if b:
        assert q("sc1") == pytest.approx(
            (-5 * mu * vo + (1 + mu) * (2 + 5 * mu) * qc0 + mu * qp0) / dd
            + s * mu * ((2 + 5 * mu) * Qc0 + 2 * (qe0 - Qp0)) / dd, rel=1e-8)                            # (3.27)


def test_core_parasitics_from_known_currents():
    """Both plates driven: the parasitic alone; one plate: the capacitor too."""
    from model import core_netlist, core_par
    _, _, caps = core_netlist.read()
    figs = {}
    for cap, (t, b, _) in caps.items():
        figs[f"i_{cap}_{t}_both"], figs[f"i_{cap}_{t}_alone"] = 0.2e-12, 8.2e-12
        figs[f"i_{cap}_{b}_both"], figs[f"i_{cap}_{b}_alone"] = 0.4e-12, 8.4e-12
    rel, cx = core_par.parse(figs)
    assert cx["rc1"] == pytest.approx(8e-12)
    t, b, _ = caps["rc1"]
    assert rel[t] == pytest.approx(0.025) and rel[b] == pytest.approx(0.05)
    bad = dict(figs)
    bad[f"i_rc1_{t}_both"] = 9e-12
    with pytest.raises(ValueError):
        core_par.parse(bad)
    del figs[f"i_rc1_{t}_alone"]
    with pytest.raises(KeyError):
        core_par.parse(figs)


def test_plate_parasitics_of_a_few_percent_leave_codes_ideal():
    """Parasitics of 2 to 9 % of each capacitor (core_par at ss_hot) on held plates move no code."""
    from model import core_netlist
    _, _, caps = core_netlist.read()
    cpar = {n: 0.09 if n.startswith(("rtc", "stc")) else 0.04 for t, b, _ in caps.values() for n in (t, b)}
    assert worst_error(converter.Params(cpar=cpar)) == 0


def test_match_compares_the_six_codes():
    from model import run_match
    vins = [(c - 511.5) * LSB for c in (64, 243, 422, 601, 780, 959)]
    tran = {f"vin_{k}": v for k, v in enumerate(vins, 1)}
    tran.update({f"code_{k}": c for k, c in enumerate([64, 243, 422, 601, 780, 959], 1)})
    codes, got, diff = run_match.compare(tran, {})
    assert got == [64, 243, 422, 601, 780, 959] and diff == 0
    tran["code_3"] = 425
    assert run_match.compare(tran, {})[2] == 3
    del tran["vin_6"]
    with pytest.raises(ValueError):
        run_match.compare(tran, {})


def test_capacitors_relative_to_their_mean_and_dies_keep_them():
    from model import core_par, run_model
    rel = core_par.relative({"a": 8e-12, "b": 8e-12, "c": 7e-12, "d": 9e-12})
    assert rel == pytest.approx({"a": 1.0, "b": 1.0, "c": 0.875, "d": 1.125})
    with pytest.raises(ValueError):
        core_par.relative({})
    (seed, p), = list(run_model.dies({"caps": {"sc1": 0.875}}, 0.0, draws=1))
    assert p.caps["sc1"] == pytest.approx(0.875) and p.caps["rc1"] == pytest.approx(1.0)


def test_a_unit_left_off_one_capacitor_costs_sndr():
    """One of eight units of C_sc missing on one side (the planted fault core_unit_missing): the
    tone's SNDR falls far below model_sndr's 57 dB."""
    p = converter.Params(caps={"sc1": 0.875}, gain_db=63)
    c = converter.Converter(p)
    assert spectrum.sndr_db([c.convert(v) for v in spectrum.tone()]) < 55
