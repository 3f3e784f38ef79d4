"""Loop gain and phase margin of a fully differential amplifier from Tian-probe AC runs.

The probe breaks each output line between the op-amp pin (node a) and everything it drives (node b):
a series voltage source V(b) - V(a) = vz and a current source injecting iz into node a. Four AC runs
per network (benches/ota_loop.sp writes one file each):

    dmv  vz = +1 on the p line, -1 on the n line, iz = 0
    dmi  iz = +1 into the p line, -1 into the n line, vz = 0
    cmv  vz = +1 on both lines, iz = 0
    cmi  iz = +1 into both lines, vz = 0

Each file has a header line of vector names and the columns frequency, then real and imaginary parts
of v(ap) v(an) v(bp) v(bn) i(vprp) i(vprn) (ngspice wrdata with wr_singlescale and wr_vecnames;
i(vpr) is the current into the source's + pin, node b). For one mode (DM: p minus n, CM: p plus n):

    voltage run:  Tv = -va / vb
    current run:  inet = current from the junction into the network = -i(vpr);
                  Ti = -(inet - iinj) / inet   (iinj = the injected combination, 2)
    T = (Tv Ti - 1) / (Tv + Ti + 2)             (Middlebrook, Tian et al. 2001)

which is exact for a single loop with any impedances on both sides of the break (derivation in
tests/test_meas_loop.py, which builds T from them). T is defined for a closed loop of 1/(1 + T): a
negative-feedback loop has T real and positive at low frequency. The phase margin is 180 deg +
arg T at each frequency where |T| falls through 1; the worst such crossing is the loop's margin.

Usage: python3 -m meas.loop --nets 1,2,...,reset [DIR]   (DIR defaults to $SIGNOFF_DIR)
prints pm_dm_s<net> = ..., pm_cm_s<net> = ..., and pm_dm_deg, pm_cm_deg = the worst over all nets
only when every net gave a margin; exits 1 if any did not.
"""
import argparse
import os
import sys

import numpy as np

COLUMNS = ["v(ap)", "v(an)", "v(bp)", "v(bn)", "i(vprp)", "i(vprn)"]
RUNS = ("dmv", "dmi", "cmv", "cmi")


class LoopError(Exception):
    """A network whose loop gain or margin cannot be measured."""


def read_run(path):
    """Read one wrdata file; return frequency and a dict of complex vectors named as COLUMNS."""
    if not os.path.isfile(path):
        raise LoopError(f"{path}: missing (the AC run did not complete)")
    with open(path) as f:
        header = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise LoopError(f"{path}: unreadable data ({e})") from None
    want = ["frequency"] + [c for c in COLUMNS for _ in (0, 1)]
    if [h.lower() for h in header] != want:
        raise LoopError(f"{path}: header {header} is not {want}")
    if data.shape[0] < 10 or data.shape[1] != len(want):
        raise LoopError(f"{path}: expected {len(want)} columns and at least 10 points, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: non-finite values")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopError(f"{path}: frequency not positive and increasing")
    vec = {c: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, c in enumerate(COLUMNS)}
    return freq, vec


def tian(va, vb, inet, iinj):
    """Loop gain T from the voltage-run voltages either side of the break (va amplifier side, vb
    network side) and the current-run current into the network (inet) with iinj injected."""
    va, vb, inet = (np.asarray(x, dtype=complex) for x in (va, vb, inet))
    if np.any(vb == 0) or np.any(inet == 0):
        raise LoopError("a probe quantity is exactly zero: the loop is not closed through the probe")
    tv = -va / vb
    ti = -(inet - iinj) / inet
    den = tv + ti + 2
    if np.any(den == 0):
        raise LoopError("degenerate probe data")
    return (tv * ti - 1) / den


def loop_gain(files, mode):
    """T(f) of one network in mode 'dm' or 'cm' from its four run files {run: path}."""
    sign = {"dm": -1.0, "cm": 1.0}[mode]
    fv, v = read_run(files[mode + "v"])
    fi, i = read_run(files[mode + "i"])
    if fv.shape != fi.shape or not np.allclose(fv, fi, rtol=1e-9):
        raise LoopError("voltage and current runs have different frequencies")
    va = v["v(ap)"] + sign * v["v(an)"]
    vb = v["v(bp)"] + sign * v["v(bn)"]
    inet = -(i["i(vprp)"] + sign * i["i(vprn)"])
    # the injected combination: +1 - (-1) in DM, +1 + 1 in CM
    return fv, tian(va, vb, inet, 2.0)


def phase_margin(freq, T):
    """Worst phase margin (deg) and its crossover frequency over every downward |T| = 1 crossing.

    Raises LoopError if the loop is not negative feedback at the lowest frequency, or if |T| never
    falls through 1 within the sweep."""
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if freq.shape != T.shape or freq.size < 3:
        raise LoopError("frequency and loop gain differ in length or are too short")
    if not np.all(np.isfinite(T)):
        raise LoopError("loop gain has non-finite values")
    if T[0].real <= 0:
        raise LoopError(f"loop gain at {freq[0]:.3g} Hz is {T[0]:.3g}: not negative feedback")
    mag = 20 * np.log10(np.abs(T))
    ph = np.unwrap(np.angle(T))
    ph = ph - 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    ph = np.degrees(ph)
    lf = np.log10(freq)
    found = []
    for k in range(len(freq) - 1):
        if mag[k] >= 0 > mag[k + 1]:
            x = mag[k] / (mag[k] - mag[k + 1])
            fc = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
            pc = ph[k] + x * (ph[k + 1] - ph[k])
            found.append((180.0 + pc, fc))
    if not found:
        raise LoopError(f"|T| never falls through 1 between {freq[0]:.3g} and {freq[-1]:.3g} Hz")
    return min(found)


def net_files(directory, net):
    return {r: os.path.join(directory, f"loop_{net}_{r}.txt") for r in RUNS}


def main(argv=None):
    ap = argparse.ArgumentParser(description="phase margins from ota_loop's Tian-probe runs")
    ap.add_argument("--nets", required=True, help="comma-separated network names, e.g. 1,2,reset")
    ap.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    a = ap.parse_args(argv)
    if not a.dir or not os.path.isdir(a.dir):
        print("meas.loop: no run directory (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    nets = [n.strip() for n in a.nets.split(",") if n.strip()]
    if not nets:
        print("meas.loop: no networks named", file=sys.stderr)
        return 2
    worst = {"dm": [], "cm": []}
    failed = []
    for net in nets:
        files = net_files(a.dir, net)
        for mode in ("dm", "cm"):
            try:
                f, T = loop_gain(files, mode)
                pm, fc = phase_margin(f, T)
            except LoopError as e:
                print(f"meas.loop: network {net} {mode}: {e}", file=sys.stderr)
                failed.append((net, mode))
                continue
            print(f"pm_{mode}_s{net} = {pm:.2f}")
            print(f"fc_{mode}_s{net}_mhz = {fc / 1e6:.4g}")
            worst[mode].append(pm)
    if failed:
        print(f"meas.loop: {len(failed)} network(s) gave no margin; pm_dm_deg and pm_cm_deg not printed",
              file=sys.stderr)
        return 1
    print(f"pm_dm_deg = {min(worst['dm']):.2f}")
    print(f"pm_cm_deg = {min(worst['cm']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
