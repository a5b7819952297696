import subprocess
import sys
from pathlib import Path

import pytest

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "flow_figures.py"
# tests/cases/flow_*: hand-written in the formats of the tools that the flow runs, each with a
# hand-counted answer
CASES = ROOT / "tests" / "cases"


def run(setup="flow_sta_setup.log", hold="flow_sta_hold_neg.log",
        route_log="flow_route_clean.log", route_drc="flow_route_clean.rpt",
        drc="flow_drc_density.lyrdb", drc_log="flow_drc_density.log", detail=None):
    args = [sys.executable, str(SCRIPT), "--setup", str(CASES / setup),
            "--hold", str(CASES / hold), "--route-log", str(CASES / route_log),
            "--route-drc", str(CASES / route_drc), "--drc", str(CASES / drc),
            "--drc-log", str(CASES / drc_log)]
    if detail:
        args += ["--detail", str(detail)]
    return subprocess.run(args, capture_output=True, text=True, timeout=60)


def figures(res):
    assert res.returncode == 0, res.stderr
    lines = res.stdout.splitlines()
    assert [ln.split(" = ")[0] for ln in lines] == ["setup_slack_ns", "hold_slack_ns",
                                                      "violations"]
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in lines}


def test_clean_block(tmp_path):
    """The worst slack line, not the first path's slack (123.1291); a negative hold slack keeps
    its sign; the router's last count (0 after 15); the chip's density items left out."""
    res = run(detail=tmp_path / "d.txt")
    f = figures(res)
    assert f["setup_slack_ns"] == pytest.approx(92.5891, abs=1e-4)
    assert f["hold_slack_ns"] == pytest.approx(-0.0831, abs=1e-4)
    assert f["violations"] == 0
    detail = (tmp_path / "d.txt").read_text()
    assert "drc_chip_density_items = 2" in detail


def test_violations_summed():
    """Router 3 (its last count, after 0), antenna nets 1 (the last check, after 2), DRC
    block items 1 + 2 by multiplicity; the two density items are not counted."""
    f = figures(run(route_log="flow_route_left.log", route_drc="flow_route_left.rpt",
                    drc="flow_drc_mixed.lyrdb", drc_log="flow_drc_mixed.log"))
    assert f["violations"] == 3 + 1 + 3


def test_setup_and_hold_not_swapped():
    """The hold log has no 'worst slack max' line, nor the setup log a 'min' one."""
    res = run(setup="flow_sta_hold_neg.log", hold="flow_sta_setup.log")
    assert res.returncode != 0 and res.stdout == ""


@pytest.mark.parametrize("kw", [
    {"setup": "flow_sta_unconstrained.log"},        # check_setup's warning
    {"setup": "flow_sta_inf.log"},                  # no path timed
    {"setup": "flow_sta_cut.log"},                  # no worst slack line
    {"hold": "flow_sta_missing.log"},               # no file
    {"route_log": "flow_route_unfinished.log"},     # router stopped mid-iteration
    {"route_drc": "flow_route_left.rpt"},           # report lists 3, log says 0
    {"route_log": "flow_route_left.log"},           # log says 3, report lists none
    {"route_drc": "flow_sta_setup.log"},            # not a violation report
    {"drc": "flow_drc_cut.lyrdb"},                  # truncated XML
    {"drc": "flow_drc_unknown.lyrdb", "drc_log": "flow_drc_one.log"},  # item of no category
    {"drc": "flow_drc_mixed.lyrdb"},                # 5 items, the log says 2
    {"drc_log": "flow_sta_setup.log"},              # no DRC total
])
def test_garbled_or_missing_fails(kw):
    res = run(**kw)
    assert res.returncode != 0
    assert res.stdout == ""
    assert "flow_figures.py:" in res.stderr
