"""Figures of the controller's OpenROAD flow (flow/run.sh), read from the flow's own reports.

  route_violations     violations left after detailed routing: the entries of 5_route_drc.rpt,
                       which must agree with the route's own count in logs/.../5_2_route.json
  setup_slack_slow_ns  worst setup slack at the slow corner on the extracted route (6_corners.rpt,
  hold_slack_slow_ns   written by flow/corners.tcl: report_checks for each check and corner)
  setup_slack_fast_ns
  hold_slack_fast_ns

Usage: python3 -m meas.flow WORK (the flow's folder, build/flow). Prints "name = value" lines;
exits non-zero, printing no figure, on a missing file, a missing section or a garbled line.
"""
import os
import re
import sys

PLATFORM, DESIGN = "ihp-sg13g2", "ash_ctrl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^== (setup|hold) (slow|fast)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\w+)\s*$")
DRC_LINE = re.compile(r"^\s*(violation type:|srcs:|congestion information:|comment:|bbox = )")


def route_violations(path):
    """Entries of detailed_route's DRC report; each must carry its box."""
    with open(path) as f:
        lines = f.read().splitlines()
    count = boxes = 0
    for ln in lines:
        if not ln.strip():
            continue
        m = DRC_LINE.match(ln)
        if not m:
            raise ValueError(f"{path}: garbled line: {ln!r}")
        if m.group(1) == "violation type:":
            count += 1
        elif m.group(1) == "bbox = ":
            if not re.search(r"\(\s*-?[\d.]+,\s*-?[\d.]+\s*\)\s*-\s*\(\s*-?[\d.]+,\s*-?[\d.]+\s*\)"
                             r" on Layer \S+", ln):
                raise ValueError(f"{path}: garbled box: {ln!r}")
            boxes += 1
    if boxes != count:
        raise ValueError(f"{path}: {count} violations, {boxes} boxes")
    return count


def route_count(path):
    """detailed_route's last count, detailedroute__route__drc_errors in the route's metrics."""
    with open(path) as f:
        text = f.read()
    m = re.findall(r'"detailedroute__route__drc_errors"\s*:\s*(-?\d+)\s*[,}]', text)
    if len(m) != 1:
        raise ValueError(f"{path}: no single detailedroute__route__drc_errors")
    return int(m[0])


def corner_slacks(path):
    """Worst slack of each (check, corner) section of corners.tcl's report."""
    with open(path) as f:
        lines = f.read().splitlines()
    found, key = {}, None
    for ln in lines:
        m = SECTION.match(ln)
        if m:
            key = (m.group(1), m.group(2))
            if key in found:
                raise ValueError(f"{path}: section {ln!r} twice")
            found[key] = []
            continue
        if ln.startswith("=="):
            raise ValueError(f"{path}: garbled section line: {ln!r}")
        if key is None:
            if ln.strip():
                raise ValueError(f"{path}: text before the first section: {ln!r}")
            continue
        m = CORNER.match(ln)
        if m and m.group(1) != key[1]:
            raise ValueError(f"{path}: a path of corner {m.group(1)} under {key[1]}")
        if "slack" in ln and "(" in ln:
            s = SLACK.match(ln)
            if not s:
                raise ValueError(f"{path}: garbled slack line: {ln!r}")
            v = float(s.group(1))
            if (v < 0) != (s.group(2) == "VIOLATED"):
                raise ValueError(f"{path}: slack {v} marked {s.group(2)}")
            found[key].append(v)
    out = {}
    for check in CHECKS:
        for corner in CORNERS:
            vals = found.get((check, corner))
            if not vals:
                raise ValueError(f"{path}: no {check} path at the {corner} corner")
            out[f"{check}_slack_{corner}_ns"] = min(vals)
    return out


def figures(work):
    rep = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    log = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    drc = route_violations(os.path.join(rep, "5_route_drc.rpt"))
    logged = route_count(os.path.join(log, "5_2_route.json"))
    if drc != logged:
        raise ValueError(f"5_route_drc.rpt lists {drc} violations, the route's metrics {logged}")
    out = {"route_violations": drc}
    slacks = corner_slacks(os.path.join(rep, "6_corners.rpt"))
    for corner in CORNERS:
        for check in CHECKS:
            out[f"{check}_slack_{corner}_ns"] = slacks[f"{check}_slack_{corner}_ns"]
    return out


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m meas.flow WORK")
    try:
        out = figures(argv[1])
    except (OSError, ValueError) as e:
        print(f"meas.flow: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
