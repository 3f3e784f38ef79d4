"""model/noise.py: the conversion's noise sum, on known answers."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import noise, schedule  # noqa: E402


def zero_figures(need):
    figs = {}
    for s, caps in need.items():
        for i, x in enumerate(caps):
            figs[f"n{s}_{x}_uv"] = 0.0
            for y in caps[i + 1:]:
                figs[f"n{s}_{x}_{y}_uv"] = 0.0
    return figs


NEED = {"2": ["ic", "rc"], "8": ["ic", "rc", "sc"]}
VINS = [-0.3301, 0.0501, 0.2101]


def test_kt_c_of_one_picofarad():
    # kT/C at 27 C on 1 pF: 64.36 uV; at 105 C on 8 pF: 25.6 uV
    assert noise.kt_c(1e-12, 27) == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.kt_c(8e-12, 105) == pytest.approx(25.55e-6, rel=1e-3)


def test_quantisation_alone_gives_60_96_db():
    assert noise.sndr_db(noise.LSB / math.sqrt(12)) == pytest.approx(60.96, abs=0.01)


def test_ideal_schedule_converts_every_input_within_half_an_lsb():
    for vin in np.linspace(-0.399, 0.399, 41):
        _, code, _ = noise.replay(float(vin))
        assert abs(code - (vin / noise.LSB + 511.5)) <= 0.5 + 1e-9, vin


def test_single_transfer_event_counts_at_full_weight():
    # one event a conversion: C_ic's transfer (setting 2) carries the residue to the end, weight 1
    figs = zero_figures(NEED)
    figs["n2_ic_uv"] = figs["n2_ic_rc_uv"] = 100.0      # C_rc silent: the pair sum is C_ic's
    total, per = noise.event_sum(figs, VINS, NEED)
    assert math.sqrt(total) * 1e6 == pytest.approx(100.0, rel=1e-6)
    assert set(per) == {"2", "8"} and per["8"] == 0.0


def test_held_reference_weights_halve_bit_by_bit():
    # an error on the reference sampled in setting 2 reaches the end as -sum s_k 2^-k (s = +1 SUB)
    for vin in VINS:
        w, code = noise.weights(vin)
        bits = [(code >> (9 - k)) & 1 for k in range(10)]
        want = -sum((2 * b - 1) * 2.0 ** -(k + 1) for k, b in enumerate(bits[:9]))
        assert w[(1, "2", "rc")] == pytest.approx(want, abs=1e-6), vin


def test_correlated_pair_uses_its_covariance():
    # unequal variances in both orders: var(x + y) above var x + var y means positive covariance
    figs = {"n8_ic_uv": 60.0, "n8_sc_uv": 40.0, "n8_ic_sc_uv": 100.0}
    k = noise.covariance(figs, "8", ["ic", "sc"])
    assert k[0, 0] == pytest.approx(3600e-12) and k[1, 1] == pytest.approx(1600e-12)
    assert k[0, 1] == pytest.approx((10000 - 3600 - 1600) / 2 * 1e-12)
    k2 = noise.covariance({"n8_sc_uv": 40.0, "n8_ic_uv": 60.0, "n8_sc_ic_uv": 100.0}, "8", ["sc", "ic"])
    assert k2[1, 1] == pytest.approx(3600e-12) and k2[0, 1] == pytest.approx(k[0, 1])


def test_missing_figure_fails():
    figs = zero_figures(NEED)
    del figs["n8_ic_rc_uv"]
    with pytest.raises(KeyError):
        noise.event_sum(figs, VINS, NEED)


def test_schedule_rejects_a_phase_out_of_range():
    with pytest.raises(ValueError):
        schedule.Schedule().setting(28, 0)


def test_ota_noise_deck_is_fresh():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_ota_noise.py"), "--check"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
