"""Tests of meas/settle.py: settling time of a step to within a band of its final value."""
import math
import os

import numpy as np
import pytest

from meas import settle

TOL = 0.2e-3


def exp_step(a, tau, t0=10e-9, t_end=300e-9, dt=0.02e-9):
    t = np.arange(0, t_end + dt / 2, dt)
    v = np.where(t > t0, a * (1 - np.exp(-(t - t0) / tau)), 0.0)
    return t, v


@pytest.mark.parametrize("a", [0.4, -0.4])
def test_exponential_step_known_answer(a):
    t, v = exp_step(a, 5e-9)
    ts, step = settle.settle_time(t, v, 10e-9, 200e-9, 300e-9, TOL)
    assert ts == pytest.approx(5e-9 * math.log(0.4 / TOL), abs=0.05e-9)   # 38.0 ns
    assert step == pytest.approx(a, rel=1e-3)


def test_tolerance_and_time_constant_are_not_confused():
    t, v = exp_step(0.4, 5e-9)
    t1, _ = settle.settle_time(t, v, 10e-9, 200e-9, 300e-9, TOL)
    t2, _ = settle.settle_time(t, v, 10e-9, 200e-9, 300e-9, TOL / 2)
    assert t2 - t1 == pytest.approx(5e-9 * math.log(2), abs=0.05e-9)
    t, v = exp_step(0.4, 10e-9, t_end=400e-9)
    t3, _ = settle.settle_time(t, v, 10e-9, 300e-9, 400e-9, TOL)
    assert t3 == pytest.approx(2 * t1, abs=0.1e-9)


def test_ringing_takes_the_last_exit():
    dt = 0.01e-9
    t = np.arange(0, 300e-9, dt)
    x = np.clip(t - 10e-9, 0, None)
    v = 0.4 * (1 - np.exp(-x / 8e-9) * np.cos(2 * np.pi * x / 20e-9))
    ts, _ = settle.settle_time(t, v, 10e-9, 250e-9, 299e-9, TOL)
    err = np.abs(v - 0.4)
    want = t[np.nonzero(err > TOL)[0][-1]] - 10e-9
    assert ts == pytest.approx(want, abs=2 * dt)
    # a first-entry reading would be far earlier
    first_in = t[np.nonzero((err < TOL) & (t > 10e-9))[0][0]] - 10e-9
    assert ts - first_in > 10e-9


def test_kick_after_the_phase_does_not_count():
    t, v = exp_step(0.4, 5e-9)
    v = v.copy()
    v[(t > 220e-9) & (t < 230e-9)] += 5e-3                        # next phase's clock edge
    ts, _ = settle.settle_time(t, v, 10e-9, 200e-9, 300e-9, TOL)
    assert ts == pytest.approx(5e-9 * math.log(0.4 / TOL), abs=0.05e-9)


def test_late_glitch_counts():
    t, v = exp_step(0.4, 5e-9)
    v = v.copy()
    v[(t > 120e-9) & (t < 121e-9)] += 1e-3
    ts, _ = settle.settle_time(t, v, 10e-9, 200e-9, 300e-9, TOL)
    assert ts == pytest.approx(111e-9, abs=0.1e-9)


def test_no_step_fails():
    t, v = exp_step(0.4 * TOL, 5e-9)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, v, 10e-9, 200e-9, 300e-9, TOL)


def test_unsettled_end_fails():
    t, v = exp_step(0.4, 100e-9)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, v, 10e-9, 200e-9, 300e-9, TOL)


def test_still_outside_at_the_end_of_the_phase_fails():
    t, v = exp_step(0.4, 5e-9)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, v, 10e-9, 40e-9, 300e-9, TOL)       # 38 ns are needed after the make


def test_bad_window_and_nan_fail():
    t, v = exp_step(0.4, 5e-9)
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, v, 10e-9, 300e-9, 400e-9, TOL)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(settle.SettleError):
        settle.settle_time(t, v, 10e-9, 200e-9, 300e-9, TOL)


def write_run(d, steps):
    """One record holding the steps back to back: (name, tau, amplitude) each 300 ns long."""
    dt = 0.02e-9
    t = np.arange(0, 300e-9 * len(steps), dt)
    v = np.zeros_like(t)
    lines = []
    level = 0.0
    for k, (name, tau, a) in enumerate(steps):
        t0 = k * 300e-9 + 10e-9
        on = t > t0
        v[on] = level + a * (1 - np.exp(-(t[on] - t0) / tau))
        level += a
        lines.append(f"{name} {t0:.6e} {t0 + 150e-9:.6e} {(k + 1) * 300e-9 - 1e-9:.6e}")
    with open(os.path.join(d, "settle.txt"), "w") as f:
        f.write("time v(ap) v(an)\n")
        np.savetxt(f, np.column_stack([t, 0.6 + v / 2, 0.6 - v / 2]))
    with open(os.path.join(d, "settle_steps.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


def figures(out):
    return {k.strip(): float(v) for k, v in (l.split("=") for l in out.splitlines() if "=" in l)}


def test_main_prints_the_worst_step_in_either_order(tmp_path, capsys):
    slow = 6e-9 * math.log(0.4 / TOL) * 1e9
    for k, order in enumerate(([("a", 4e-9, 0.4), ("b", 6e-9, -0.4)], [("a", 6e-9, 0.4), ("b", 4e-9, -0.4)])):
        d = tmp_path / str(k)
        d.mkdir()
        write_run(str(d), order)
        assert settle.main([str(d)]) == 0
        got = figures(capsys.readouterr().out)
        assert got["t_settle_ns"] == pytest.approx(slow, abs=0.05)
        assert got["step_b_mv"] == pytest.approx(-400, abs=1)


def test_main_fails_on_missing_or_garbled_input(tmp_path, capsys):
    write_run(str(tmp_path), [("a", 4e-9, 0.4)])
    os.remove(tmp_path / "settle_steps.txt")
    assert settle.main([str(tmp_path)]) != 0
    write_run(str(tmp_path), [("a", 4e-9, 0.4)])
    p = tmp_path / "settle.txt"
    p.write_text(p.read_text().replace("v(an)", "v(x)"))
    assert settle.main([str(tmp_path)]) != 0
    write_run(str(tmp_path), [("a", 4e-9, 0.4)])
    (tmp_path / "settle_steps.txt").write_text("a 1e-8 2e-8\n")
    assert settle.main([str(tmp_path)]) != 0
    write_run(str(tmp_path), [("a", 4e-9, 0.4), ("b", 200e-9, 0.4)])   # b never settles
    assert settle.main([str(tmp_path)]) != 0
    assert "t_settle_ns" not in figures(capsys.readouterr().out)


def test_main_without_directory_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main([]) != 0
