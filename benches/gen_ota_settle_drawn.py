#!/usr/bin/env python3
"""Writes benches/ota_settle_drawn.sp: benches/ota_settle.sp without its device probes.

signoff renumbers the devices of an extracted netlist, so the settling bench's Vds - Vdsat probes
(@n.xota.xm...) cannot run on the drawn op-amp (signoff/ash_ota.toml, row ota_settle_drawn). The
drawn deck is the same deck with every `save @...` line and the probe block dropped; the schematic
configuration keeps the probes (row vov_margin). Its fixture, the core with its switches and the
bias, is not drawn: the deck carries their schematics itself, the core's TG renamed fixture_tg, so
that every cell of the drawn configuration that the bench uses is drawn (ash_tg stays a cell there
for the CMFB's LVS).

    python3 benches/gen_ota_settle_drawn.py          (writes benches/ota_settle_drawn.sp)
    python3 benches/gen_ota_settle_drawn.py --check  (exits 1 if the committed deck is stale)
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SRC = os.path.join(ROOT, "benches", "ota_settle.sp")
OUT = os.path.join(ROOT, "benches", "ota_settle_drawn.sp")
START = "* Vds - Vdsat of every device"
END = 'echo "vov_margin_min_mv = $&vmin"'


def fixture():
    """ash_core and ash_tg's schematics, the TG renamed."""
    out = []
    for cell in ("ash_tg", "ash_core"):
        text = open(os.path.join(ROOT, "cells", f"{cell}.spice")).read()
        out += re.sub(r"\bash_tg\b", "fixture_tg", text).splitlines()
    return out


def drawn(text):
    lines = text.splitlines()
    try:
        a = next(i for i, ln in enumerate(lines) if ln.startswith(START))
        b = next(i for i, ln in enumerate(lines) if ln.strip() == END)
    except StopIteration:
        raise SystemExit(f"{SRC}: probe block markers not found")
    if b < a:
        raise SystemExit(f"{SRC}: probe block markers out of order")
    kept = lines[:a] + lines[b + 1:]
    kept = [ln for ln in kept if not ln.startswith("save @")]
    if any("@" in ln and not ln.startswith("*") for ln in kept):
        raise SystemExit(f"{SRC}: a device probe stands outside the probe block")
    first, rest = kept[0], kept[1:]
    head = [first, "* written by benches/gen_ota_settle_drawn.py from benches/ota_settle.sp: edit that",
            "* fixture on its schematic: the core (its TG as fixture_tg) and the bias",
            ".include $ROOT/cells/ash_bias.spice"] + fixture()
    return "\n".join(head + rest) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    text = drawn(open(SRC).read())
    if a.check:
        ok = os.path.exists(OUT) and open(OUT).read() == text
        print("benches/ota_settle_drawn.sp " + ("is current" if ok else "is stale"))
        sys.exit(0 if ok else 1)
    with open(OUT, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
