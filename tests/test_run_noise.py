"""model/run_noise.py's reading of a deck's printed figures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import run_noise  # noqa: E402


def test_reads_figures_and_skips_other_lines():
    f = run_noise.figures("Circuit: x\nn8_ic_uv = 62.9\n  en_white_nv =  6.4 \nno figure here\n")
    assert f == {"n8_ic_uv": 62.9, "en_white_nv": 6.4}


def test_garbled_or_conflicting_figures_fail():
    with pytest.raises(ValueError):
        run_noise.figures("n8_ic_uv = 6x.9\n")
    with pytest.raises(ValueError):
        run_noise.figures("a = 1\na = 2\n")
    with pytest.raises(ValueError):
        run_noise.figures("a = nan\n")
