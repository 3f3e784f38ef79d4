"""Tests of meas/loop.py: Tian-probe loop gain and phase margin.

Known answers come from a single loop broken at one point: the amplifier side drives the junction
with a current g*vb - Ya*va (g: the loop's transfer through the network, Ya its output admittance),
the network side draws Yb*vb. Its true loop gain is T = -g/(Ya + Yb). With a series source
vb - va = vz: va = (g - Yb) vb / Ya; with a shunt injection iz (vz = 0): the current into the
network is inet = Yb v with (Ya + Yb - g) v = iz. Probe data built from these must give T back.
"""
import math
import os

import numpy as np
import pytest
from scipy.optimize import brentq

from meas import loop

F = np.logspace(3, 10, 141)


def two_pole(a0, f1, f2):
    s = 2j * np.pi * F
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def reference_pm(a0, f1, f2):
    """Crossover by root-finding on the analytic |T|, margin from the analytic phase."""
    def mag(lf):
        s = 2j * np.pi * 10 ** lf
        return abs(a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))) - 1
    lf = brentq(mag, 3, 10)
    fc = 10 ** lf
    ph = -math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2))
    return 180 + ph, fc


def probe_data(T, ya, yb):
    """Voltage-run (va, vb) for vz = 1 and current-run inet for iz = 1, for loop gain T."""
    g = -T * (ya + yb)
    tv = (yb - g) / ya
    vb = 1 / (1 + tv)
    va = -tv * vb
    v = 1 / (ya + yb - g)
    inet = yb * v
    return va, vb, inet


def test_tian_recovers_loop_gain_for_any_impedances():
    T = two_pole(1e3, 1e5, 3e8)
    s = 2j * np.pi * F
    for ya, yb in [(1e-3 + s * 1e-12, 2e-4 + s * 3e-12), (5e-6 + s * 4e-12, 1e-2 + 0 * s)]:
        va, vb, inet = probe_data(T, ya, yb)
        got = loop.tian(va, vb, inet, 1.0)
        assert np.allclose(got, T, rtol=1e-9, atol=0)


def test_tian_with_sides_swapped_is_wrong():
    T = two_pole(1e3, 1e5, 3e8)
    s = 2j * np.pi * F
    va, vb, inet = probe_data(T, 1e-3 + s * 1e-12, 2e-4 + s * 3e-12)
    assert not np.allclose(loop.tian(vb, va, inet, 1.0), T, rtol=1e-3)


@pytest.mark.parametrize("a0,f1,f2", [(1e3, 1e5, 3e8), (1e3, 1e5, 1e8), (3e2, 1e5, 2e7)])
def test_phase_margin_of_two_pole_loop(a0, f1, f2):
    want_pm, want_fc = reference_pm(a0, f1, f2)
    pm, fc = loop.phase_margin(F, two_pole(a0, f1, f2))
    assert pm == pytest.approx(want_pm, abs=0.3)
    assert fc == pytest.approx(want_fc, rel=0.01)


def test_phase_margin_tells_factor_of_two():
    pm1, _ = loop.phase_margin(F, two_pole(1e3, 1e5, 1e8))
    pm2, _ = loop.phase_margin(F, two_pole(2e3, 1e5, 1e8))
    assert pm1 - pm2 > 5


def test_positive_feedback_fails():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, -two_pole(1e3, 1e5, 1e8))


def test_no_crossover_fails():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, two_pole(1e3, 1e5, 1e8) * 1e-4)   # never above 1
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, two_pole(1e3, 1e9, 1e12))           # still above 1 at the top


def test_nan_fails():
    T = two_pole(1e3, 1e5, 1e8)
    T[40] = np.nan
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, T)


def _two_crossings(first_pm, second_pm):
    """|T| falls through 1 near 2 MHz, rises again, falls again near 70 MHz; phase at the two
    crossings set to give the two margins."""
    lf = np.log10(F)
    mag_db = np.interp(lf, [3, 6, 6.5, 7, 7.5, 8.5, 10], [40, 10, -5, 5, 10, -20, -60])
    x1 = 6 + 10 / 15 * 0.5          # where mag_db crosses 0 downward, first
    x2 = 7.5 + 10 / 30              # and second
    ph = np.interp(lf, [3, x1 - 0.2, x1 + 0.2, x2 - 0.2, x2 + 0.2, 10],
                   [0, first_pm - 180, first_pm - 180, second_pm - 180, second_pm - 180, -200])
    return 10 ** (mag_db / 20) * np.exp(1j * np.radians(ph))


def test_worst_crossing_is_taken_in_either_order():
    for a, b in ((40.0, 70.0), (70.0, 40.0)):
        pm, fc = loop.phase_margin(F, _two_crossings(a, b))
        assert pm == pytest.approx(40.0, abs=0.05)
        assert fc == pytest.approx(10 ** (6 + 1 / 3) if a < b else 10 ** (7.5 + 1 / 3), rel=0.02)


def _write(path, cols):
    names = ["frequency"] + [c for c in loop.COLUMNS for _ in (0, 1)]
    data = [F]
    for c in loop.COLUMNS:
        data += [cols[c].real, cols[c].imag]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack(data))


def write_net(d, net, t_dm, t_cm):
    s = 2j * np.pi * F
    ya, yb = 1e-3 + s * 1e-12, 2e-4 + s * 3e-12
    zero = np.zeros_like(F, dtype=complex)
    for mode, T, sgn in (("dm", t_dm, -1), ("cm", t_cm, 1)):
        va, vb, inet = probe_data(T, ya, yb)
        # a pair injection: vz = +1 and sgn*1 in the two lines (combined: 2), the same for iz
        va, vb, inet = 2 * va, 2 * vb, 2 * inet
        _write(os.path.join(d, f"loop_{net}_{mode}v.txt"),
               {"v(ap)": va / 2, "v(an)": sgn * va / 2, "v(bp)": vb / 2, "v(bn)": sgn * vb / 2,
                "i(vprp)": zero + 1e-9, "i(vprn)": zero + 1e-9})
        _write(os.path.join(d, f"loop_{net}_{mode}i.txt"),
               {"v(ap)": zero + 1, "v(an)": zero + 1, "v(bp)": zero + 1, "v(bn)": zero + 1,
                "i(vprp)": -inet / 2, "i(vprn)": -sgn * inet / 2})


def figures(out):
    got = {}
    for line in out.splitlines():
        if "=" in line:
            k, v = line.split("=")
            got[k.strip()] = float(v)
    return got


def test_main_prints_the_worst_network_in_either_order(tmp_path, capsys):
    good, poor = two_pole(1e3, 1e5, 3e8), two_pole(1e3, 1e5, 1e8)
    pm_good, _ = reference_pm(1e3, 1e5, 3e8)
    pm_poor, _ = reference_pm(1e3, 1e5, 1e8)
    for order in ((good, poor), (poor, good)):
        d = tmp_path / ("o%d" % (order[0] is good))
        d.mkdir()
        write_net(str(d), "1", order[0], order[1])
        write_net(str(d), "reset", order[1], order[0])
        assert loop.main(["--nets", "1,reset", str(d)]) == 0
        got = figures(capsys.readouterr().out)
        assert got["pm_dm_deg"] == pytest.approx(pm_poor, abs=0.3)
        assert got["pm_cm_deg"] == pytest.approx(pm_poor, abs=0.3)
        assert max(got["pm_dm_s1"], got["pm_dm_sreset"]) == pytest.approx(pm_good, abs=0.3)


def test_main_fails_on_a_missing_network(tmp_path, capsys):
    T = two_pole(1e3, 1e5, 3e8)
    write_net(str(tmp_path), "1", T, T)
    write_net(str(tmp_path), "2", T, T)
    os.remove(tmp_path / "loop_2_cmi.txt")
    assert loop.main(["--nets", "1,2", str(tmp_path)]) != 0
    got = figures(capsys.readouterr().out)
    assert "pm_dm_deg" not in got and "pm_cm_deg" not in got
    assert "pm_dm_s1" in got


def test_main_fails_on_garbled_files(tmp_path, capsys):
    T = two_pole(1e3, 1e5, 3e8)
    write_net(str(tmp_path), "1", T, T)
    p = tmp_path / "loop_1_dmv.txt"
    text = p.read_text().splitlines()
    p.write_text("\n".join([text[0]] + text[1:5]) + "\n")       # truncated
    assert loop.main(["--nets", "1", str(tmp_path)]) != 0
    write_net(str(tmp_path), "1", T, T)
    p.write_text(p.read_text().replace("v(bp)", "v(xx)", 1))     # wrong header
    assert loop.main(["--nets", "1", str(tmp_path)]) != 0
    write_net(str(tmp_path), "1", T, T)
    p.write_text(p.read_text().replace("e", "x", 40))           # not numbers
    assert loop.main(["--nets", "1", str(tmp_path)]) != 0
    assert "pm_dm_deg" not in capsys.readouterr().out


def test_main_without_directory_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main(["--nets", "1"]) != 0
