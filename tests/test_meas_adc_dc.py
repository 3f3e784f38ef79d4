"""meas/adc_dc.py: code error of the whole-converter bench."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import adc_dc  # noqa: E402

LSB = 0.8 / 1024


def log(codes, vins):
    return "\n".join([f"code_{k} = {c}" for k, c in enumerate(codes, 1)]
                     + [f"vin_{k} = {v}" for k, v in enumerate(vins, 1)]) + "\n"


def test_known_answers():
    # mid-scale: +0 V reads 512, half an LSB above the ideal line; bin centres read exactly
    assert adc_dc.ideal_code(0.0) == 511.5
    assert adc_dc.ideal_code(0.4) == pytest.approx(1023.5)
    f = adc_dc.parse(log([512, 0, 1023, 600, 100, 900],
                         [0.0, -511.5 * LSB, 511.5 * LSB, 88.5 * LSB, -411.5 * LSB, 388.5 * LSB]))
    errs = adc_dc.code_errors(f)
    assert errs == pytest.approx([0.5, 0, 0, 0, 0, 0], abs=1e-9)


def test_lsb_scale_and_sign():
    # an input of +0.2 V is 256 LSB above mid-scale; half that LSB (a factor of 2) or a swapped
    # sign gives errors of hundreds of LSB
    f = adc_dc.parse(log([768] * 6, [0.2 + 0.5 * LSB] * 6))
    assert adc_dc.worst(adc_dc.code_errors(f)) == pytest.approx(0.0, abs=1e-9)
    f = adc_dc.parse(log([256] * 6, [0.2 + 0.5 * LSB] * 6))
    assert adc_dc.worst(adc_dc.code_errors(f)) > 500


def test_worst_in_both_orders():
    assert adc_dc.worst([0.2, -0.9, 0.4]) == pytest.approx(0.9)
    assert adc_dc.worst([0.4, -0.9, 0.2][::-1]) == pytest.approx(0.9)
    assert adc_dc.worst([1.2, -0.3]) == pytest.approx(1.2)
    assert adc_dc.worst([-0.3, 1.2]) == pytest.approx(1.2)


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        adc_dc.code_errors(adc_dc.parse(log([512] * 5, [0.0] * 6)))      # a code missing
    with pytest.raises(ValueError):
        adc_dc.code_errors(adc_dc.parse(log([512.4] * 6, [0.0] * 6)))    # not a code
    with pytest.raises(ValueError):
        adc_dc.code_errors(adc_dc.parse(log([1100] * 6, [0.0] * 6)))     # out of range
    with pytest.raises(ValueError):
        adc_dc.code_errors(adc_dc.parse(log([512] * 6, [0.9] * 6)))      # input beyond full scale
    with pytest.raises(ValueError):
        adc_dc.parse("code_1 = 3\ncode_1 = 4\n")
    # the command: no figure and a non-zero exit on a garbled log, a missing log
    bad = tmp_path / "run.log"
    bad.write_text("code_1 = x\n")
    r = subprocess.run([sys.executable, "-m", "meas.adc_dc", str(bad)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "err_lsb" not in r.stdout
    r = subprocess.run([sys.executable, "-m", "meas.adc_dc", str(tmp_path / "none.log")], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "err_lsb" not in r.stdout
    good = tmp_path / "good.log"
    good.write_text(log([512] * 6, [0.0] * 6))
    r = subprocess.run([sys.executable, "-m", "meas.adc_dc", str(good)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and "err_lsb = 0.500" in r.stdout
