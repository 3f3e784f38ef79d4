"""The production test mode in the model (model/testmode.py, model/schedule.py; design review R10)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import converter, schedule, settings, testmode  # noqa: E402


def ratio(r):
    """C_sig / C_ref = r on both sets and both sides."""
    return converter.Params(caps={n: r for n in ("sc1", "sc2", "sp1", "sp2")})


def pair(p, force, colu):
    conv = converter.Converter(p)
    canc = conv.convert(0.0, mode=converter.TestMode(force))
    return canc, conv.convert(0.0, mode=converter.TestMode(force, unc=True, colu=colu))


def test_test_mode_samples_analog_ground():
    one, one_t = settings.SETTINGS["1"], settings.SETTINGS["1t"]
    assert one_t == (one - {"sp_vin", "sc_vin"}) | {"sp_tv", "sc_tv"}


def test_untracked_schedule_keeps_its_column():
    s = schedule.Schedule(test=True, unc=True, colu=1)
    names = []
    for ph in range(28):
        names.append(s.setting(ph, 0)[0])
        s.advance(ph, 0)
    assert names[:8] == ["1t", "2s", "7", "10", "3", "u4", "7", "14"]
    assert [names[p] for p in schedule.PHI3] == ["3"] * 4
    assert [names[p] for p in schedule.PHI4] == ["u4"] * 4


@pytest.mark.parametrize("force", [0, 1])
def test_equal_capacitors_give_no_code_difference(force):
    for colu in (0, 1):
        canc, unc = pair(converter.Params(), force, colu)
        assert canc == unc == 511 + force


@pytest.mark.parametrize("r,colu", [(0.994, 0), (1.006, 1)])
def test_each_sign_of_mismatch_shows_in_its_column(r, colu):
    """Issue 4 case 1: C_sig / C_ref = 1.006 and 0.994 each move the code of one column's arm, with
    b9 forced either way; the other column's arm stays blind to it."""
    p = ratio(r)
    for force in (0, 1):
        canc, unc = pair(p, force, colu)
        assert canc == 511 + force and abs(unc - canc) == 1
        canc, unc = pair(p, force, 1 - colu)
        assert unc == canc


@pytest.mark.parametrize("r", [0.994, 1.006])
def test_model_flags_both_signs_of_0_6_percent(r):
    p = ratio(r)
    fig = testmode.test_figure(converter.Converter(p))
    assert testmode.inl_lsb(p) > 1.0 and fig >= 0.5


def test_untracked_inl_in_proportion_to_mismatch():
    """Tracking off: INL about 250 alpha LSB, twice for twice the mismatch; tracked, about half."""
    a = testmode.inl_lsb(ratio(0.994))
    b = testmode.inl_lsb(ratio(0.988))
    assert 1.3 < a < 1.7 and b / a == pytest.approx(2.0, rel=0.05)
    assert testmode.inl_lsb(ratio(0.994), "tracked") < 0.6 * a


def test_batch_codes_equal_one_by_one():
    p = converter.Params(gain_db=60, vos=5e-3, eps=1e-4,
                         caps=converter.draw_caps(np.random.default_rng(7), 0.5))
    v = np.random.default_rng(2).uniform(-0.4, 0.4, 40)
    for mode in (None, converter.TestMode(None, unc=True, colu=0, test=False)):
        one = [converter.Converter(p).convert(x, mode=mode) for x in v]
        assert list(converter.codes_batch(p, v, mode)) == one


def test_inl_of_a_known_ramp():
    assert testmode.inl_lsb(converter.Params()) < 0.1


def test_threshold_between_the_classes():
    cal = [(0.2, 0.3), (0.3, 0.5), (0.4, 0.9), (0.8, 1.2), (1.0, 1.6)]
    assert testmode.threshold(cal) == pytest.approx(0.6)
