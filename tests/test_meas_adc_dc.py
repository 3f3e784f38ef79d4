"""meas/adc_dc.py: code error of the whole-converter bench."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import adc_dc  # noqa: E402

LSB = 0.8 / 1024


def log(codes, vins, res=None):
    res = res if res is not None else [0.0] * len(codes)
    return "\n".join([f"code_{k} = {c}" for k, c in enumerate(codes, 1)]
                     + [f"vin_{k} = {v}" for k, v in enumerate(vins, 1)]
                     + [f"res_{k} = {r}" for k, r in enumerate(res, 1)]) + "\n"


def ideal_conversion(vin):
    """Code and final residue (outn - outp, V) of the ideal charge model running ash_ctrl's schedule."""
    from model import charge, noise
    core = charge.Core()
    phases, code, src = noise.replay(vin, core)
    return code, -core.residue()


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


def test_fine_error_of_the_ideal_converter_is_zero_and_a_gain_error_shows():
    vins = [-0.35, -0.2101, -0.0703, 0.0702, 0.2099, 0.35]
    conv = [ideal_conversion(v) for v in vins]
    f = adc_dc.parse(log([c for c, _ in conv], vins, [r for _, r in conv]))
    assert adc_dc.worst(adc_dc.fine_errors(f)) == pytest.approx(0.0, abs=1e-6)
    # a converter 0.2 % short: it converts 0.998 vin; the fine error is -0.002 vin / LSB, of either
    # sign with vin (0.9 LSB at 0.35 V), where the code error alone may read 0.5
    conv = [ideal_conversion(0.998 * v) for v in vins]
    f = adc_dc.parse(log([c for c, _ in conv], vins, [r for _, r in conv]))
    fine = adc_dc.fine_errors(f)
    assert fine == pytest.approx([-0.002 * v / LSB for v in vins], abs=1e-6)
    assert adc_dc.worst(fine) == pytest.approx(0.002 * 0.35 / LSB, abs=1e-6)


def test_fine_error_missing_or_garbled_residue_fails():
    f = adc_dc.parse(log([512] * 6, [0.0] * 6))
    del f["res_3"]
    with pytest.raises(ValueError):
        adc_dc.fine_errors(f)
    with pytest.raises(ValueError):
        adc_dc.fine_errors(adc_dc.parse(log([512] * 6, [0.0] * 6, [0.0, 0.0, 0.5, 0.0, 0.0, 0.0])))
