import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402

# Limits, configuration and pending list; the tests write the run's values, report and stamp
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")

VALUES = """row,where,value,unit,netlist
gain,typ,40.02,dB,extracted
gain,slow_cold,39.98,dB,extracted
gain,fast_hot,40.01,dB,extracted
noise,typ,21.0,nV/rtHz,schematic
noise,slow_cold,18.0,nV/rtHz,schematic
noise,fast_hot,31.5,nV/rtHz,schematic
noise_stretch,typ,21.0,nV/rtHz,schematic
noise_stretch,slow_cold,18.0,nV/rtHz,schematic
noise_stretch,fast_hot,31.5,nV/rtHz,schematic
model_gain,typ,0.05,dB,extracted
"""


def make_run(tmp_path, values=VALUES, report=True, stamp=True):
    for f in os.listdir(CASE):
        shutil.copy(os.path.join(CASE, f), tmp_path / f)
    run = tmp_path / "build" / "signoff" / "amp"
    (run / "spec").mkdir(parents=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    if report:
        (run / "report.json").write_text(json.dumps({"verdict": "SIGNOFF OPEN", "checks": {
            "faults": {"items": [{"name": "f1", "status": "pass", "text": "caught by spec:gain"},
                                 {"name": "f2", "status": "fail", "text": "no row failed"}]}}}))
    if stamp:
        (tmp_path / "build" / "signoff" / "stamp.txt").write_text(
            "commit = 0123456789abcdef\ndate = 2026-12-24T12:00Z\n")
    (tmp_path / "records.md").write_text("# model records\n")
    return tmp_path


def run_ds(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return datasheet.main(["--build", "build", "--out", "ds.md", "--no-plots",
                           "--pending", "pending", "--model-records", "records.md",
                           "--config", "amp=amp.toml"])


def row(text, name):
    for line in text.splitlines():
        if line.startswith(f"| {name} |"):
            return [c.strip() for c in line.strip("|").split(" | ")]
    raise AssertionError(f"no row {name}")


def test_rows_states_and_sources(tmp_path, monkeypatch):
    make_run(tmp_path)
    assert run_ds(tmp_path, monkeypatch) == 0
    text = (tmp_path / "ds.md").read_text()
    g = row(text, "gain")
    assert g[1] == "39.7 to 40.3 dB"
    assert g[2] == "40.02 / 39.98 / 40.01"
    assert g[3] == "typ / slow_cold / fast_hot"
    assert "extracted layout" in g[4]
    assert g[5] == "met"
    n = row(text, "noise")
    assert n[5] == "missed"          # 31.5 at fast_hot against 30
    assert "schematic" in n[4]
    assert row(text, "noise_stretch")[5].startswith("stretch: not met")
    m = row(text, "model_gain")
    assert m[5].startswith("pending: ")   # listed in pending, though its one figure meets
    assert "commit 0123456789abcdef" in text
    assert "SIGNOFF OPEN" in text
    assert "- f1: caught: caught by spec:gain" in text
    assert "- f2: NOT caught: no row failed" in text


def test_missed_in_either_order(tmp_path, monkeypatch):
    # The worst corner first: still missed, and the other row still met
    lines = VALUES.splitlines()
    vals = "\n".join([lines[0], lines[6], lines[5], lines[4]] + lines[1:4] + lines[7:]) + "\n"
    make_run(tmp_path, values=vals)
    assert run_ds(tmp_path, monkeypatch) == 0
    text = (tmp_path / "ds.md").read_text()
    assert row(text, "noise")[5] == "missed"
    assert row(text, "noise")[2] == "21 / 18 / 31.5"   # printed in the corners' order
    assert row(text, "gain")[5] == "met"


def test_missing_values_fail(tmp_path, monkeypatch):
    make_run(tmp_path, values=None)
    assert run_ds(tmp_path, monkeypatch) == 1


def test_garbled_value_fails(tmp_path, monkeypatch):
    make_run(tmp_path, values=VALUES.replace("40.02", "forty"))
    assert run_ds(tmp_path, monkeypatch) == 1


def test_row_without_figure_and_not_pending_fails(tmp_path, monkeypatch):
    make_run(tmp_path, values="\n".join(l for l in VALUES.splitlines()
                                        if not l.startswith("gain,slow_cold")) + "\n")
    assert run_ds(tmp_path, monkeypatch) == 1


def test_missing_report_or_stamp_fails(tmp_path, monkeypatch):
    make_run(tmp_path, report=False)
    assert run_ds(tmp_path, monkeypatch) == 1
    shutil.rmtree(tmp_path / "build")
    make_run(tmp_path, stamp=False)
    assert run_ds(tmp_path, monkeypatch) == 1


def test_pending_line_without_reason_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    with open(tmp_path / "pending", "a") as f:
        f.write("amp:spec:gain\n")
    assert run_ds(tmp_path, monkeypatch) == 1


def test_three_sigma_row(tmp_path, monkeypatch):
    # Signoff writes mean - 3 sigma and mean + 3 sigma; |mean| + 3 sigma is the larger
    # magnitude, whichever sign and order: -6.1 to 5.6 -> 6.1 (met), 4.0 to 26.0 -> 26 (missed)
    make_run(tmp_path)
    with open(tmp_path / "limits.toml", "a") as f:
        f.write('\n[[spec]]\nname = "offset"\nfigure = "offset.offset_uv"\nmin = -25\nmax = 25\n'
                'unit = "uV"\nsamples = 30\nstatistic = "3sigma"\n')
    vals = VALUES + "".join(
        f'offset,"{c}, 3sigma of 30 samples",{v},uV,extracted\n'
        for c, v in [("typ", 5.6), ("typ", -6.1), ("slow_cold", -2.0), ("slow_cold", 1.0),
                     ("fast_hot", 26.0), ("fast_hot", 4.0)])
    (tmp_path / "build" / "signoff" / "amp" / "spec" / "values.csv").write_text(vals)
    assert run_ds(tmp_path, monkeypatch) == 0
    o = row((tmp_path / "ds.md").read_text(), "offset")
    assert o[2] == "6.1 (-6.1 to 5.6) / 2 (-2 to 1) / 26 (4 to 26)"
    assert o[5] == "missed"
