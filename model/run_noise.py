"""Command bench `noise`: the conversion's noise sum at the run's corner, an estimate from .noise.

Runs benches/ota_noise.sp (the op-amp in the core's networks) and benches/comp_noise.sp (the
comparator) through the sign-off's $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, then sums
the events with model.noise. Prints each deck's figures, then events_uv, comp_uv, quant_uv,
total_uv and sndr_est_db (input referred, -1 dBFS). Exits non-zero, printing no sum, when a
simulation fails or a figure is missing or garbled.
"""
import os
import re
import subprocess
import sys

from . import noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text):
    """'name = number' lines; a name printed twice must agree; a garbled number fails."""
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        try:
            val = float(m.group(2))
        except ValueError:
            raise ValueError(f"garbled figure: {line.strip()}")
        if val != val:
            raise ValueError(f"{m.group(1)} is not a number")
        if m.group(1) in out and out[m.group(1)] != val:
            raise ValueError(f"{m.group(1)} printed twice with different values")
        out[m.group(1)] = val
    return out


def simulate(deck, name, header, netlist, where):
    """Run one bench deck in where, with the sign-off's header and netlist; its figures."""
    with open(os.path.join(ROOT, "benches", deck)) as f:
        body = f.read().split("\n", 1)[1]
    path = os.path.join(where, f"{name}.sp")
    with open(path, "w") as f:
        f.write(f"* {name}: benches/{deck} with the sign-off's header and cells\n")
        f.write(f".include {header}\n.include {netlist}\n")
        f.write(body.replace("$ROOT", ROOT))
    run = subprocess.run(["ngspice", "-b", path], cwd=where, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(where, f"{name}.log"), "w") as f:
        f.write(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise RuntimeError(f"{name}: ngspice failed (see {name}.log)")
    return figures(log)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        where = os.environ.get("SIGNOFF_DIR", ".")
        ota = simulate("ota_noise.sp", "ota_noise", header, netlist, where)
        comp = simulate("comp_noise.sp", "comp_noise", header, netlist, where)
        if "noise_uv" not in comp:
            raise ValueError("comp_noise printed no noise_uv")
        est = noise.estimate(ota, comp["noise_uv"])
    except (KeyError, OSError, RuntimeError, ValueError) as e:
        print(f"noise: {e}", file=sys.stderr)
        return 1
    for k, v in ota.items():
        print(f"{k} = {v:.4g}")
    for s, v in sorted(est["per"].items(), key=lambda kv: int(kv[0])):
        print(f"events_s{s}_uv = {v:.2f}")
    for k in ("events_uv", "comp_uv", "quant_uv", "total_uv", "sndr_est_db"):
        print(f"{k} = {est[k]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
