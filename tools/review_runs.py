#!/usr/bin/env python3
"""The corner runs of the plan's review (design review R2, R3, R4), outside CI.

Each is one `signoff sim` of one bench at one corner, in its own folder under build/review/, one at a
time (one ngspice thread each); the figures it prints are echoed, with the run's wall time, for the
review table (the project's review findings and what shows each handled). A run that fails to give its figures makes this script exit non-zero.

  R2  ota_settle at ss_cold: each op-amp device's Vds - Vdsat (vov_margin_min_mv)
  R3  adc_dc at ff_cold: each input's code error (err_1 .. err_6, err_lsb)
  R4  edge at ff_cold and ss_cold: smallest gap of the phase edge and of switches sharing a node
"""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ashledger.toml"
RUNS = [
    ("R2", "ota_settle", "ss_cold", ["vov_margin_min_mv", "t_settle_ns"]),
    ("R4", "edge", "ff_cold", ["gap_min_ns", "sw_gap_min_ns"]),
    ("R4", "edge", "ss_cold", ["gap_min_ns", "sw_gap_min_ns"]),
    ("R3", "adc_dc", "ff_cold", ["err_1", "err_2", "err_3", "err_4", "err_5", "err_6", "err_lsb"]),
]


def main(argv):
    only = set(argv[1:])
    bad = 0
    for rid, bench, corner, want in RUNS:
        if only and rid not in only:
            continue
        out = os.path.join(ROOT, "build", "review", f"{bench}_{corner}")
        t0 = time.time()
        # --samples 0: the nominal circuit alone (adc_dc's dc_mismatch row would add its samples)
        res = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                              "--out", out],
                             cwd=ROOT, capture_output=True, text=True)
        dt = time.time() - t0
        text = res.stdout + res.stderr
        # the figures as the deck and its post script printed them ('name = number' in run.log and
        # the post's output, which signoff sim's summary line shortens)
        figs = {}
        rundir = os.path.join(out, "spec", bench, corner)
        for name in ("run.log", "post.log"):
            path = os.path.join(rundir, name)
            if os.path.exists(path):
                figs.update(re.findall(r"^\s*([a-z_0-9]+)\s*=\s*(-?[0-9.eE+-]+)\s*$", open(path).read(), re.M))
        figs.update(re.findall(r"\b([a-z_0-9]+)=(-?[0-9.eE+-]+)", text))
        missing = [w for w in want if w not in figs]
        print(f"{rid} {bench} {corner} ({dt / 60:.1f} min): " +
              ", ".join(f"{w} = {figs[w]}" for w in want if w in figs) +
              (f"; MISSING {', '.join(missing)}" if missing else ""))
        if missing or res.returncode != 0:
            bad += 1
            sys.stderr.write(text[-2000:])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
