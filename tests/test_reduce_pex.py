"""Tests of layout/reduce_pex.py on a made-up extraction (tests/cases/pex_*.spice)."""
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "reduce_pex.py")
spec = importlib.util.spec_from_file_location("reduce_pex", SCRIPT)
pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pex)

CASES = os.path.join(ROOT, "tests", "cases")
MAGIC = open(os.path.join(CASES, "pex_magic.spice")).read()
SCHEMATIC = open(os.path.join(CASES, "pex_schematic.spice")).read()


def cards(text):
    return {line.split()[0]: line for line in text.splitlines() if line and not line.startswith("*")}


def sizes(card):
    pairs = (word.split("=") for word in card.split() if "=" in word)
    return {k: pex.si(v) for k, v in pairs if k in ("w", "l", "ng", "as", "ad", "ps", "pd")}


def test_fingers_merged_and_named():
    out = cards(pex.reduce("pair", MAGIC, [SCHEMATIC]))
    tail = out["XM0"].split()
    assert tail[1:6] == ["s", "vbn", "vss", "vss", "sg13_lv_nmos"]
    size = sizes(out["XM0"])
    assert size["ng"] == 3 and size["w"] == pytest.approx(12e-6) and size["l"] == pytest.approx(0.5e-6)
    # X1 is drawn the other way round: its as is on s, the schematic's drain
    assert size["ad"] == pytest.approx(0.76e-12 * 3)
    assert size["as"] == pytest.approx((1.36 + 0.76 + 0.76) * 1e-12)
    assert size["ps"] == pytest.approx((8.68 + 4.38 + 4.38) * 1e-6)
    assert sizes(out["XM1A"])["ng"] == 2 and out["XM1A"].split()[1:4] == ["outp", "inp", "s"]
    assert sizes(out["XM1B"])["w"] == pytest.approx(8e-6)


def test_hierarchy_and_parameters():
    out = cards(pex.reduce("pair", MAGIC, [SCHEMATIC]))
    assert sizes(out["XS1_XMN"])["w"] == pytest.approx(2e-6) and sizes(out["XS1_XMN"])["ng"] == 2
    assert sizes(out["XS1_XMP"])["w"] == pytest.approx(4e-6)
    assert out["XI1_XN0"].split()[1:5] == ["enb", "en", "vss", "vss"]
    assert "pre_layout=0" in out["XI1_XP0"]


def test_wiring_kept_and_dummies():
    text = pex.reduce("pair", MAGIC, [SCHEMATIC])
    for line in MAGIC.splitlines():
        if line.split()[0][:2] in ("Cw", "Rf") or "rhigh" in line:
            assert line in text.splitlines()
    out = cards(text)
    assert "X7" not in out  # every terminal on vss
    assert out["X13"] == cards(MAGIC)["X13"]  # drain on source: as Magic wrote it
    assert sum(line.split()[0].startswith("X") and "mos" in line for line in text.splitlines()) == 8
    assert text.splitlines()[0].startswith("* pair:") and "generated" in text.splitlines()[0]
    assert text.splitlines()[1] == ".subckt pair inp inn outp outn en vbn vdd vss"
    assert text.splitlines()[-1] == ".ends pair"


def test_group_that_matches_nothing():
    short = MAGIC.replace("X6 outn inn s vss", "X6 outn inn s vdd")
    with pytest.raises(pex.Refused, match="matches no schematic device"):
        pex.reduce("pair", short, [SCHEMATIC])
    narrow = MAGIC.replace("w=4u l=0.5u pre_layout=0\nX6", "w=3u l=0.5u pre_layout=0\nX6")
    with pytest.raises(pex.Refused, match="matches no schematic device"):
        pex.reduce("pair", narrow, [SCHEMATIC])


def test_group_that_matches_two():
    twice = SCHEMATIC.replace("XM1B outn inn s vss sg13_lv_nmos w=8u l=0.5u ng=2",
                              "XM1B outn inn s vss sg13_lv_nmos w=8u l=0.5u ng=2\n"
                              "XM1C outn inn s vss sg13_lv_nmos w=8u l=0.5u ng=2")
    with pytest.raises(pex.Refused, match="more than one"):
        pex.reduce("pair", MAGIC, [twice])


def test_schematic_device_not_drawn():
    more = SCHEMATIC.replace("XR1 ", "XM9 outp vbn vss vss sg13_lv_nmos w=1u l=1u\nXR1 ")
    with pytest.raises(pex.Refused, match="XM9"):
        pex.reduce("pair", MAGIC, [more])


def test_command_fails_loudly(tmp_path):
    magic = tmp_path / "magic.spice"
    magic.write_text(MAGIC.replace("X6 outn inn s vss", "X6 outn inn s vdd"))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    out = tmp_path / "pair.spice"
    run = subprocess.run([sys.executable, SCRIPT, "pair", str(magic), str(out), str(schematic)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "matches no schematic device" in run.stderr and not out.exists()
