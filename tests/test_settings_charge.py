"""The fourteen switch settings of rtl/ash_ctrl.sv, on the connectivity of cells/ash_core.spice,
reproduce thesis Tables 2.1 to 2.4 phase by phase (ideal op-amp, first order in the mismatch)."""
import itertools
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import charge, core_netlist, settings, thesis_tables  # noqa: E402

ALPHA, BETA = 0.01, -0.015          # unequal, so a swapped alpha/beta shows
TOL = 4 * max(ALPHA, BETA, key=abs) ** 2   # the tables are first order; second order is left over
ROWS = thesis_tables.read()
SEQUENCES = sorted({(r["seq"], r["col"]) for r in ROWS})


def pair_start(col, q=0.2):
    """Core at the start of a pair: C_rp holds q; C_rc (column R) or C_sc (S) holds q."""
    caps = {}
    for side in "12":
        caps.update({f"rc{side}": 1 - ALPHA, f"sc{side}": 1 + ALPHA,
                     f"rp{side}": 1 - BETA, f"sp{side}": 1 + BETA,
                     f"ic{side}": 1.05, f"ip{side}": 0.97, f"e{side}": 1.1})
    core = charge.Core(cap_values=caps)
    for side, sign in (("1", 1.0), ("2", -1.0)):
        core.q[f"rp{side}"] = sign * q
        core.q[f"rc{side}" if col == "R" else f"sc{side}"] = sign * q
    return core, q


@pytest.mark.parametrize("seq,col", SEQUENCES)
def test_pair_reproduces_thesis_table(seq, col):
    core, q = pair_start(col)
    src = {"refp": 0.2, "refn": -0.2, "vinp": 0.0, "vinn": 0.0}
    for row in sorted((r for r in ROWS if (r["seq"], r["col"]) == (seq, col)), key=lambda r: r["phase"]):
        core.step(settings.setting_groups(row["setting"]), src)
        for cap, (k0, ka, kb) in row["q"].items():
            want = (k0 + ka * ALPHA + kb * BETA) * q
            for side, sign in (("1", 1.0), ("2", -1.0)):
                got = core.q[f"{cap}{side}"]
                assert abs(got - sign * want) <= TOL * q, \
                    f"{seq} {col} phase {row['phase']} (setting {row['setting']}) C_{cap}{side}: " \
                    f"{got / q:+.5f} q, table {sign * want / q:+.5f} q"


def test_mismatch_cancels_at_the_low_bit():
    """After each pair, C_ic's gain has no first-order alpha: the thesis's cancellation."""
    for seq, col in SEQUENCES:
        last = [r for r in ROWS if (r["seq"], r["col"], r["phase"]) == (seq, col, 6)][0]
        assert last["q"]["ic"][1] == 0.0, (seq, col)


def test_wrong_setting_is_caught():
    """A swapped setting (ADD/ADD R phase 6 run with 12 in place of 14) misses the table."""
    core, q = pair_start("R")
    src = {"refp": 0.2, "refn": -0.2}
    rows = sorted((r for r in ROWS if (r["seq"], r["col"]) == ("ADD/ADD", "R")), key=lambda r: r["phase"])
    for row in rows[:-1]:
        core.step(settings.setting_groups(row["setting"]), src)
    core.step(settings.setting_groups("12"), src)
    k0, ka, kb = rows[-1]["q"]["ic"]
    assert abs(core.q["ic1"] - (k0 + ka * ALPHA) * q) > 0.1 * q


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "t.txt"
    bad.write_text("ADD/ADD R 1 11 | (1-b)/2 | (1+b)/2 | oops | 1 | 0 | 0\n")
    with pytest.raises(ValueError):
        thesis_tables.read(str(bad))
    short = tmp_path / "s.txt"
    short.write_text("ADD/ADD R 1 11 | (1-b)/2 | (1+b)/2 | (1+b)/2 | 1 | 0 | 0\n")
    with pytest.raises(ValueError):
        thesis_tables.read(str(short))


def test_core_dummies_and_pads_join_nothing(tmp_path):
    """The dummies and pads on the top plates are read as no connection; a dummy whose channel ends
    sit on two nodes (it would join them), a pad across two nodes or one whose gate is not held at its
    rail fails the read."""
    ports, switches, caps = core_netlist.read()
    assert not [s for s in switches if s[0].startswith(("dm_", "pad_"))]
    text = open(core_netlist.CORE).read()
    assert "xdm_cj_r1 rtc1 rtc1 " in text and "xpad_rc1 rtc1 rtc1 vss vdd " in text
    for old, new in (("xdm_cj_r1 rtc1 rtc1 ", "xdm_cj_r1 rtc1 stc1 "),
                     ("xpad_rc1 rtc1 rtc1 vss vdd ", "xpad_rc1 rtc1 refp vss vdd "),
                     ("xpad_rc1 rtc1 rtc1 vss vdd ", "xpad_rc1 rtc1 rtc1 s_rc_tv vdd ")):
        bad = tmp_path / "core.spice"
        bad.write_text(text.replace(old, new))
        with pytest.raises(ValueError):
            core_netlist.read(str(bad))
