"""Settling time of the op-amp's differential output after a switch-setting change.

benches/ota_settle.sp writes, in its run directory:
  settle.txt        wrdata (wr_singlescale, wr_vecnames): time, v(ap), v(an)  (the op-amp's pins)
  settle_steps.txt  one line per step: name, t_make (the new setting's make), t_stop (end of the
                    phase that the step must settle in), t_final (end of a later phase of the same
                    setting, after a long hold)

For each step the final value is the mean differential output over the FINAL_WINDOW before t_final,
which must itself lie within the tolerance (else the hold was not long enough and the step fails).
The settling time is the time from t_make to the last moment within [t_make, t_stop] that the output
is outside final +- tol, interpolated between samples; still outside at t_stop fails. (The window
ends with the phase: the next phase's clock edges kick the output again.) A step whose output never leaves the band by more than 10 x tol is not
a step and fails; so do a missing or garbled file.

Usage: python3 -m meas.settle [DIR] [--tol 0.2e-3]      (DIR defaults to $SIGNOFF_DIR)
prints t_settle_<name>_ns, step_<name>_mv for each step, then t_settle_ns = the worst, only when
every step gave a time; exits 1 otherwise.
"""
import argparse
import os
import sys

import numpy as np

FINAL_WINDOW = 5e-9


class SettleError(Exception):
    """A step whose settling time cannot be measured."""


def settle_time(t, v, t_make, t_stop, t_final, tol):
    """(settling time after t_make, step size) of waveform v(t) within [t_make, t_stop], against
    the final value before t_final."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 10:
        raise SettleError("time and value differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettleError("non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise SettleError("time is not increasing")
    if not tol > 0:
        raise SettleError("tolerance must be positive")
    if not (t[0] <= t_make < t_stop <= t_final <= t[-1] * (1 + 1e-12) and t_final - FINAL_WINDOW > t_make):
        raise SettleError(f"times {t_make:.4g}, {t_stop:.4g}, {t_final:.4g} s not in order inside the "
                          f"record {t[0]:.4g}..{t[-1]:.4g} s")
    tail = (t >= t_final - FINAL_WINDOW) & (t <= t_final)
    if np.count_nonzero(tail) < 3:
        raise SettleError("too few samples in the final window")
    final = float(np.mean(v[tail]))
    if np.max(np.abs(v[tail] - final)) > tol:
        raise SettleError("still moving at the end of the hold: no final value")
    sel = (t >= t_make) & (t <= t_stop)
    ts, err = t[sel], v[sel] - final
    v_make = float(np.interp(t_make, t, v))
    if np.max(np.abs(err)) < 10 * tol and abs(v_make - final) < 10 * tol:
        raise SettleError("the output never leaves the band: no step to measure")
    out = np.nonzero(np.abs(err) > tol)[0]
    if out.size == 0:
        return 0.0, final - v_make
    k = out[-1]
    if k == ts.size - 1:
        raise SettleError("still outside the band at the end of the phase")
    # crossing of |err| = tol between samples k (outside) and k + 1 (inside)
    e0, e1 = abs(err[k]), abs(err[k + 1])
    x = (e0 - tol) / (e0 - e1) if e0 != e1 else 0.0
    tc = ts[k] + x * (ts[k + 1] - ts[k])
    return tc - t_make, final - v_make


def read_wave(path):
    if not os.path.isfile(path):
        raise SettleError(f"{path}: missing")
    with open(path) as f:
        header = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise SettleError(f"{path}: unreadable ({e})") from None
    if [h.lower() for h in header] != ["time", "v(ap)", "v(an)"]:
        raise SettleError(f"{path}: header {header} is not time v(ap) v(an)")
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise SettleError(f"{path}: expected 3 columns and at least 10 rows, got {data.shape}")
    return data[:, 0], data[:, 1] - data[:, 2]


def read_steps(path):
    if not os.path.isfile(path):
        raise SettleError(f"{path}: missing")
    steps = []
    with open(path) as f:
        for line in f:
            tok = line.split()
            if not tok:
                continue
            if len(tok) != 4:
                raise SettleError(f"{path}: bad line '{line.strip()}'")
            try:
                steps.append((tok[0], float(tok[1]), float(tok[2]), float(tok[3])))
            except ValueError:
                raise SettleError(f"{path}: bad line '{line.strip()}'") from None
    if not steps:
        raise SettleError(f"{path}: no steps")
    return steps


def main(argv=None):
    ap = argparse.ArgumentParser(description="settling times from ota_settle's waveform")
    ap.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--tol", type=float, default=0.2e-3, help="band around the final value, V")
    a = ap.parse_args(argv)
    if not a.dir or not os.path.isdir(a.dir):
        print("meas.settle: no run directory (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        t, v = read_wave(os.path.join(a.dir, "settle.txt"))
        steps = read_steps(os.path.join(a.dir, "settle_steps.txt"))
    except SettleError as e:
        print(f"meas.settle: {e}", file=sys.stderr)
        return 1
    times, failed = [], 0
    for name, t_make, t_stop, t_final in steps:
        try:
            ts, step = settle_time(t, v, t_make, t_stop, t_final, a.tol)
        except SettleError as e:
            print(f"meas.settle: step {name}: {e}", file=sys.stderr)
            failed += 1
            continue
        print(f"t_settle_{name}_ns = {ts * 1e9:.3f}")
        print(f"step_{name}_mv = {step * 1e3:.2f}")
        times.append(ts)
    if failed:
        print(f"meas.settle: {failed} step(s) gave no time; t_settle_ns not printed", file=sys.stderr)
        return 1
    print(f"t_settle_ns = {max(times) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
