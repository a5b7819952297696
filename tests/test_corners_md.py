import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "corners_md.py")
spec = importlib.util.spec_from_file_location("corners_md", SCRIPT)
cm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cm)


def run_dir(tmp_path, values, logs):
    d = tmp_path / "amp"
    (d / "spec").mkdir(parents=True)
    (d / "spec" / "values.csv").write_text(values)
    for (bench, where, name), text in logs.items():
        f = d / "spec" / bench / where
        f.mkdir(parents=True, exist_ok=True)
        (f / name).write_text(text)
    return d


def test_known_tables(tmp_path):
    d = run_dir(tmp_path, "row,where,value,unit,netlist\nbw,typ,19.5,kHz,schematic\n"
                "bw,ff_hot_lv,17.25,kHz,schematic\npm,typ,92,deg,extracted\n",
                {("loop_dm", "typ", "run.log"): "op_qn_vds = 0.31\nnoise\n",
                 ("loop_dm", "ff_hot_lv", "run.log"): "op_qn_vds = 3.2e-1\nop_qn_vds = 0.25\n"})
    out = cm.render(str(d), ["op_qn_vds"])
    assert "| bw | kHz | 17.25 (schematic) | 19.5 (schematic) |" in out   # corners sorted
    assert "| pm | deg | no value | 92 (extracted) |" in out
    # the last value printed wins: 0.25 at ff_hot_lv, not 0.32
    assert "| op_qn_vds | 0.25 | 0.31 |" in out


def test_missing_and_garbled(tmp_path):
    with pytest.raises(cm.CornersError, match="not found"):
        cm.read_values(str(tmp_path))
    d = run_dir(tmp_path, "row;where;value\n", {})
    with pytest.raises(cm.CornersError, match="not a values table"):
        cm.read_values(str(d))
    r = subprocess.run([sys.executable, SCRIPT, "--title", "T", str(d)], capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 2 and r.stdout == ""
