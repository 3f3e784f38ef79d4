"""tools/datasheet_plots.py: the comparator deck's overdrive and the ramp's DNL and INL."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet_plots as dp  # noqa: E402

DECK = open(os.path.join(ROOT, "benches", "comp.sp")).read()


def steps(text, name):
    """The PWL values of source name (V)."""
    line = next(x for x in text.splitlines() if x.startswith(name + " "))
    vals = line.split("(", 1)[1].rstrip(")").split()[1::2]
    return [float(x[:-1]) * 1e-3 if x.endswith("m") else float(x) for x in vals]


@pytest.mark.parametrize("od", [0.1, 4.0])
def test_overdrive_sets_only_the_small_steps(od):
    out = dp.overdrive_deck(DECK, od)
    for name, first_sign in (("vdp", 1), ("vdn", -1)):
        base, got = steps(DECK, name), steps(out, name)
        small = [abs(b) < 1e-2 for b in base]
        assert sum(small) == 3
        for b, g, s in zip(base, got, small):
            assert g == (pytest.approx(np.sign(b) * od / 2 * 1e-3) if s else b)
        # vd = vinp - vinn is +od first, then -od
        assert np.sign([g for g, s in zip(got, small) if s][0]) == first_sign
    assert len(out.splitlines()) == len(DECK.splitlines())


def test_overdrive_needs_the_bench_steps():
    with pytest.raises(ValueError):
        dp.overdrive_deck(DECK.replace("0.2m", "0.3m"), 1.0)


def test_linearity_of_an_ideal_and_a_wide_code():
    codes = np.repeat(np.arange(1024), 16)
    k, dnl, inl = dp.linearity(codes)
    assert k[0] == 1 and k[-1] == 1022
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)
    wide = np.concatenate([np.repeat(np.arange(512), 16), [511] * 8, np.repeat(np.arange(512, 1024), 16)])
    _, dnl, inl = dp.linearity(wide)
    assert dnl[510] == pytest.approx(0.5, abs=0.01)
    assert dnl[509] == pytest.approx(0.0, abs=0.01)
    assert inl.max() == pytest.approx(0.25, abs=0.01)
    assert inl.min() == pytest.approx(-0.25, abs=0.01)
