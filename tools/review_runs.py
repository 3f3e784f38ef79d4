#!/usr/bin/env python3
"""The corner runs of the plan's review (design review R2, R3, R4), outside CI.

Each is one `signoff sim` of one bench at one corner, in its own folder under build/review/, one at a
time by default, or N at once with -jN (one ngspice thread each); the figures it prints are echoed, with the run's wall time, for the
review table (the project's review findings and what shows each handled). A run that fails to give its figures makes this script exit non-zero.

  R2  ota_settle at ss_cold: each op-amp device's Vds - Vdsat (vov_margin_min_mv)
  R3  adc_dc at ff_cold: each input's code error (err_1 .. err_6, err_lsb)
  R4  edge at ff_cold and ss_cold: smallest gap of the phase edge and of switches sharing a node
  N3  adc_dc on twelve bin-centre inputs of its own (two decks of six, around the major carries) at
      tt and ss_hot: each code, its error and the error resolved below one LSB (err_fine)
  R10 adc_dc in test mode at tt (TEST high from the start): six conversions, three pairs of the
      cycle (canc/unc R with b9 forced 1, then 0, then canc/unc S with b9 forced 1): each code and
      the comparator's own b9 decision (CMP during phase 2), to show a pair where CMP opposes b9
"""
import concurrent.futures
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


LSB = 0.8 / 1024
N3_CODES = ([40, 180, 255, 256, 400, 511], [512, 620, 767, 768, 850, 985])
N3_WANT = [f"{k}_{i}" for k in ("code", "err", "err_fine") for i in range(1, 7)] + ["err_lsb", "err_fine_lsb"]


def write_variant(name, deck):
    """build/review/NAME.sp and a configuration of its own that runs it as adc_dc (not committed:
    made here each time)."""
    os.makedirs(os.path.join(ROOT, "build", "review"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "review", f"{name}.sp"), "w") as f:
        f.write(deck)
    cfg = os.path.join("build", "review", f"{name}.toml")
    base = open(os.path.join(ROOT, CONFIG)).read()
    with open(os.path.join(ROOT, cfg), "w") as f:
        f.write(base.replace('deck = "benches/adc_dc.sp"', f'deck = "build/review/{name}.sp"'))
    return cfg


def n3_config(half):
    """A configuration of its own for adc_dc on six of the twelve inputs: the deck with v1 .. v6 set to
    bin centres."""
    codes = N3_CODES[half]
    name = f"adc_dc_n3{'ab'[half]}"
    deck = open(os.path.join(ROOT, "benches", "adc_dc.sp")).read()
    vals = " ".join(f"v{k} = {(c - 511.5) * LSB:.7f}" for k, c in enumerate(codes, 1))
    deck, n = re.subn(r"^\.param v1 = .*$", f".param {vals}", deck, flags=re.M)
    if n != 1:
        raise RuntimeError("benches/adc_dc.sp: its .param v1 .. v6 line was not found")
    return write_variant(name, deck)


R10_WANT = [f"code_{i}" for i in range(1, 7)] + [f"cmp_b9_{i}" for i in range(1, 7)]


def r10_config():
    """adc_dc with TEST high from the supply's ramp on, and CMP read in each conversion's phase 2."""
    deck = open(os.path.join(ROOT, "benches", "adc_dc.sp")).read()
    deck, n1 = re.subn(r"^vtst_src tsta 0 0$", "vtst_src tsta 0 pwl(0 0 {tramp} {vdd})", deck, flags=re.M)
    deck, n2 = re.subn(r"^\.param v1 = .*$", ".param v1 = 0 v2 = 0 v3 = 0 v4 = 0 v5 = 0 v6 = 0", deck, flags=re.M)
    meas = []
    for k in range(1, 7):
        meas += [f"let ta = tc1+{k - 1}*tconv+2.5*tph", f"meas tran cb{k} find v(CMP) at=$&ta",
                 f'echo "cmp_b9_{k} = $&cb{k}"']
    deck, n4 = re.subn(r"^save v\(vdd\) ", "save v(CMP) v(vdd) ", deck, count=1, flags=re.M)
    deck, n3 = re.subn(r'^(echo "code_1 = \$&c1")$', "\n".join(meas) + "\n\\1", deck, flags=re.M)
    if (n1, n2, n3, n4) != (1, 1, 1, 1):
        raise RuntimeError("benches/adc_dc.sp: its test pin, inputs, save line or first echo line was not found")
    return write_variant("adc_dc_r10", deck)


def main(argv):
    only = {a for a in argv[1:] if not a.startswith("-j")}
    bad = 0
    runs = [(r, b, c, w, CONFIG) for r, b, c, w in RUNS]
    if "N3" in only:
        runs += [("N3", "adc_dc", c, N3_WANT, n3_config(h)) for c in ("tt", "ss_hot") for h in (0, 1)]
    if "R10" in only:
        runs += [("R10", "adc_dc", "tt", R10_WANT, r10_config())]
    runs = [r for r in runs if not only or r[0] in only]

    def one(run):
        rid, bench, corner, want, config = run
        out = os.path.join(ROOT, "build", "review", f"{bench}_{corner}_{os.path.basename(config)[:-5]}")
        t0 = time.time()
        # --samples 0: the nominal circuit alone (adc_dc's dc_mismatch row would add its samples)
        res = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
                              "-j", "1", "--out", out],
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
        line = (f"{rid} {bench} {corner} {os.path.basename(config)} ({dt / 60:.1f} min): " +
                ", ".join(f"{w} = {figs[w]}" for w in want if w in figs) +
                (f"; MISSING {', '.join(missing)}" if missing else ""))
        return line, bool(missing or res.returncode != 0), text

    # -jN: N runs at once (one ngspice thread each); one at a time by default
    jobs = max([int(a[2:]) for a in argv[1:] if re.fullmatch(r"-j\d+", a)] or [1])
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for line, failed, text in pool.map(one, runs):
            print(line, flush=True)
            if failed:
                bad += 1
                sys.stderr.write(text[-2000:])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
