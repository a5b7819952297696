import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "merge_fingers.py")
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

NET = """* blk, extracted by Magic
.subckt blk a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=10u w=2u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=2p pd=6u as=5p ps=20u w=2u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=10u w=4u l=1u pre_layout=0
X3 a vss b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=10u w=2u l=1u pre_layout=0
Cw0 a b 1.5e-15
.ends blk
"""


def devices(lines):
    out = []
    for line in lines:
        if line.startswith("Xm"):
            p = line.split()
            kv = dict(t.split("=") for t in p[6:])
            out.append((p[1:5], {k: float(mf.value(v)) for k, v in kv.items()
                                 if k != "pre_layout"}))
    return out


def test_known_merge():
    """X0 and X1 are one device's two fingers, X1 with drain and source swapped: merged as
    drain a (areas 1p + 5p, perimeters 4u + 20u), source b (3p + 2p, 10u + 6u), w 4u, ng 2.
    X2 (another w) and X3 (another gate) stay apart; the capacitor and .ends are kept."""
    out = mf.merge(NET.splitlines())
    devs = devices(out)
    assert len(devs) == 3
    nets, p = devs[0]
    assert nets == ["a", "g", "b", "vss"]
    assert p["w"] == pytest.approx(4e-6) and p["ng"] == 2 and p["l"] == pytest.approx(1e-6)
    assert (p["ad"], p["as"]) == (pytest.approx(6e-12), pytest.approx(5e-12))
    assert (p["pd"], p["ps"]) == (pytest.approx(24e-6), pytest.approx(16e-6))
    assert devs[1][1]["ng"] == 1 and devs[1][1]["w"] == pytest.approx(4e-6)
    assert devs[2][0] == ["a", "vss", "b", "vss"]
    assert "Cw0 a b 1.5e-15" in out and out[-1] == ".ends blk"


def test_values():
    assert mf.value("3.4p") == pytest.approx(3.4e-12)
    assert mf.value("0.39558m") == pytest.approx(3.9558e-4)
    assert mf.value("2u") == pytest.approx(2e-6)
    with pytest.raises(mf.MergeError):
        mf.value("abc")


@pytest.mark.parametrize("bad, msg", [
    ("X9 a g b vss sg13_lv_nmos ad=1p w=2u", "without l"),
    ("X9 a g b vss sg13_lv_nmos w=2u l=1u ng=2", "multi-finger"),
    ("X9 a g b sg13_lv_nmos w=2u l=1u", "not read"),
    ("X9 a g b vss sg13_lv_nmos w=2u l=1u junk", "not a parameter"),
])
def test_garbled_device(bad, msg):
    lines = NET.splitlines()
    lines.insert(2, bad)
    with pytest.raises(mf.MergeError, match=msg):
        mf.merge(lines)


def test_missing_and_empty(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 2 and r.stdout == ""
    f = tmp_path / "x.spice"
    f.write_text("* nothing\n")
    r = subprocess.run([sys.executable, SCRIPT, str(f)], capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 2 and "no .subckt" in r.stderr
