"""Tests of meas/flow.py on made-up flow folders with known answers."""
import json

import pytest

from meas import flow

PATH = """Startpoint: sw[14]$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by cksw)
Endpoint: sw[14] (output port clocked by cksw)
Path Group: cksw
Path Type: {kind}
Corner: {corner}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          0.000    0.000   clock cksw (rise edge)
                                  {arrival}   data arrival time
-----------------------------------------------------------------------------
                                  {slack:.3f}   slack ({state})

"""


def corners_report(slacks, corner_of=None):
    text = ""
    for (check, corner), vals in slacks.items():
        text += f"== {check} {corner}\n"
        for v in vals:
            text += PATH.format(kind="max" if check == "setup" else "min",
                                corner=(corner_of or corner), arrival="1.050", slack=v,
                                state="VIOLATED" if v < 0 else "MET")
    return text


KNOWN = {("setup", "slow"): [3.36, -0.4], ("hold", "slow"): [0.37],
         ("setup", "fast"): [4.37, 0.221], ("hold", "fast"): [0.123, 2.0]}

DRC = """violation type: Metal2.b
\tsrcs: net:_101_ net:_102_
\tbbox = ( 41.04, 60.27 ) - ( 41.3, 60.48 ) on Layer Metal2
violation type: Short
\tsrcs: net:sw[3] net:VDD
\tcongestion information: 0.5
\tbbox = ( 12, 30.1 ) - ( 12.2, 30.3 ) on Layer Metal3
"""


def make_work(tmp_path, corners=None, drc=DRC, drc_count=2):
    rep = tmp_path / "reports" / "ihp-sg13g2" / "ash_ctrl" / "base"
    log = tmp_path / "logs" / "ihp-sg13g2" / "ash_ctrl" / "base"
    rep.mkdir(parents=True)
    log.mkdir(parents=True)
    (rep / "6_corners.rpt").write_text(corners if corners is not None else corners_report(KNOWN))
    (rep / "5_route_drc.rpt").write_text(drc)
    (log / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 171, "detailedroute__route__drc_errors": drc_count}))
    return tmp_path


def test_known_reports(tmp_path):
    out = flow.figures(str(make_work(tmp_path)))
    assert out == {"route_violations": 2, "setup_slack_slow_ns": -0.4, "hold_slack_slow_ns": 0.37,
                   "setup_slack_fast_ns": 0.221, "hold_slack_fast_ns": 0.123}


def test_clean_route(tmp_path):
    assert flow.figures(str(make_work(tmp_path, drc="", drc_count=0)))["route_violations"] == 0


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main(["flow", str(make_work(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = -0.4" in lines and "route_violations = 2" in lines


@pytest.mark.parametrize("name", ["6_corners.rpt", "5_route_drc.rpt", "5_2_route.json"])
def test_missing_file_fails(tmp_path, capsys, name):
    work = make_work(tmp_path)
    next(work.rglob(name)).unlink()
    assert flow.main(["flow", str(work)]) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_section_fails(tmp_path):
    slacks = dict(KNOWN)
    del slacks[("hold", "fast")]
    with pytest.raises(ValueError, match="no hold path at the fast corner"):
        flow.figures(str(make_work(tmp_path, corners=corners_report(slacks))))


@pytest.mark.parametrize("bad", ["                                  -0.4O   slack (VIOLATED)",
                                 "                                  0.40   slack (VIOLATED)",
                                 "== setup slw"])
def test_garbled_slack_fails(tmp_path, bad):
    text = corners_report(KNOWN).replace("                                  -0.400   slack (VIOLATED)", bad)
    assert text != corners_report(KNOWN)
    with pytest.raises(ValueError):
        flow.figures(str(make_work(tmp_path, corners=text)))


def test_path_of_other_corner_fails(tmp_path):
    text = corners_report({("setup", "slow"): [1.0]}, corner_of="fast")
    with pytest.raises(ValueError, match="corner fast under slow"):
        flow.corner_slacks(str(make_work(tmp_path, corners=text) / "reports/ihp-sg13g2/ash_ctrl/base/6_corners.rpt"))


@pytest.mark.parametrize("drc", [DRC.replace("on Layer Metal3", "on Lay"),
                                 DRC + "violation type: Short\n",
                                 DRC + "????\n"])
def test_garbled_drc_fails(tmp_path, drc):
    with pytest.raises(ValueError):
        flow.figures(str(make_work(tmp_path, drc=drc)))


def test_drc_disagreeing_with_route_log_fails(tmp_path):
    with pytest.raises(ValueError, match="lists 0 violations, the route's metrics 3"):
        flow.figures(str(make_work(tmp_path, drc="", drc_count=3)))
