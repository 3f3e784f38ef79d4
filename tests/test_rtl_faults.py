"""The controller bench against a planted controller fault (tests/faults/ctrl_addadd_untracked.patch)."""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "ctrl_addadd_untracked.patch")


def vflags():
    """VFLAGS as the Makefile gives them."""
    text = open(os.path.join(ROOT, "Makefile")).read()
    m = re.search(r"^VFLAGS\s*:=\s*(.+)$", text, re.M)
    assert m, "VFLAGS not found in the Makefile"
    return m.group(1).split()


def start_build(tmp, name, rtl, inc):
    """Verilator build in tmp/name; -O0 C++ keeps the build short."""
    obj = os.path.join(tmp, name)
    cmd = (["verilator"] + vflags() + ["-I" + inc, os.path.join(ROOT, "tb", "tb_ash_ctrl.sv"), rtl,
                                       "--top-module", "tb_ash_ctrl", "-Mdir", obj, "-o", "Vtb",
                                       "-CFLAGS", "-O0"])
    log = open(os.path.join(tmp, name + ".log"), "w")
    return subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT), os.path.join(obj, "Vtb")


def figures(exe):
    out = subprocess.run([exe], capture_output=True, text=True, timeout=600).stdout
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-0-9.]+)$", out, re.M)}


def test_planted_addadd_fault_fails_the_bench(tmp_path):
    """ADD/ADD in column R as 11 8 3 6 11 12, column kept: failures > 0, the pair-end check among
    them; the same bench on the unpatched controller: failures = 0."""
    tmp = str(tmp_path)
    assert shutil.which("verilator"), "verilator not on PATH"
    inc = os.path.join(tmp, "inc")
    subprocess.run([sys.executable, os.path.join(ROOT, "tb", "gen_tb_include.py"), inc], check=True)
    os.makedirs(os.path.join(tmp, "rtl"))
    bad = os.path.join(tmp, "rtl", "ash_ctrl.sv")
    shutil.copy(os.path.join(ROOT, "rtl", "ash_ctrl.sv"), bad)
    with open(PATCH) as f:
        subprocess.run(["patch", "-s", "-p1", "-d", tmp], stdin=f, check=True)
    builds = [start_build(tmp, "bad", bad, inc),
              start_build(tmp, "good", os.path.join(ROOT, "rtl", "ash_ctrl.sv"), inc)]
    for (proc, _), name in zip(builds, ("bad", "good")):
        assert proc.wait(timeout=900) == 0, open(os.path.join(tmp, name + ".log")).read()[-3000:]
    bad_fig = figures(builds[0][1])
    good_fig = figures(builds[1][1])
    assert good_fig["failures"] == 0 and good_fig["codes_checked"] == 1024, good_fig
    assert bad_fig["failures"] > 0, bad_fig
    assert bad_fig["pair_end_failures"] > 0, bad_fig
