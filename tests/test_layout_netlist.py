"""Tests of the netlist reading in layout/ash_ota.py: sizes from .subckt lines, children flattened."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("ash_ota_layout", os.path.join(ROOT, "layout", "ash_ota.py"))
lay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lay)

DECK = """* two levels
.subckt leaf a b en vss wn=1u nf=1 l=0.13u
XMN a en b vss sg13_lv_nmos w={wn} l={l} ng={nf}
+ as={nf > 1 ? wn*0.38 : wn*0.34}
.ends leaf
.subckt top in out vss
XM0 out in vss vss sg13_lv_nmos w=184u l=0.5u ng=46 ad=34.96p
XS1 in mid en vss leaf wn=2u nf=2
XR1 mid out vss rhigh w=0.5u l=203u
XC1 out vss cap_cmim w=7.30u l=7.30u
.ends top
"""


def test_suffixes():
    assert lay.si("740.00n") == pytest.approx(0.74e-6)
    assert lay.si("2.516e-13") == pytest.approx(2.516e-13)
    assert lay.si("46") == 46


def test_subckt_lines(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(DECK)
    found = lay.subckts(str(path))
    assert found["leaf"][0] == ["a", "b", "en", "vss"]
    assert found["leaf"][1] == {"wn": "1u", "nf": "1", "l": "0.13u"}
    name, nodes, model, params = found["top"][2][0]
    assert (name, nodes, model) == ("XM0", ["out", "in", "vss", "vss"], "sg13_lv_nmos")
    assert params["w"] == "184u" and params["ng"] == "46"
    # braces with spaces inside stay one parameter
    assert found["leaf"][2][0][2] == "sg13_lv_nmos"


def test_cells_flatten_with_their_sizes():
    ports, devs = lay.devices("ash_cmfb")
    assert ports[:2] == ["outp", "outn"]
    tgs = [d for d in devs if ".XM" in d[0]]
    assert tgs and all(d[1] in ("sg13_lv_nmos", "sg13_lv_pmos") for d in tgs)
    for name, model, nets, size in devs:
        assert size["w"] > 0 and size["l"] > 0 and size["ng"] >= 1, name
        if model.startswith("sg13_lv_"):
            assert nets[3] == ("vss" if model.endswith("nmos") else "vdd"), name
