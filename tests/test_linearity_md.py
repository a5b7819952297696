import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "linearity_md.py")
spec = importlib.util.spec_from_file_location("linearity_md", SCRIPT)
lm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lm)
from waves import MeasError  # noqa: E402  (linearity_md puts meas/ on the path)

AMPS = ("3m", "5m", "7.5m", "10m")


def one_run(folder, vsig, thd, outp=(0.2, 1.0), points=45088, deck_vsig=None):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        f"gain_db = 40.07\nvin_mv = 2.97\nh2_dbc = -130\nh3_dbc = {thd - 0.5}\n"
        f"thd_db = {thd}\noutp_min_v = {outp[0]}\noutp_max_v = {outp[1]}\n"
        "outn_min_v = 0.25\noutn_max_v = 0.95\nsum_cm_mv = 1.6\n")
    (folder / "run.sp").write_text(f"* run\n.param vsig = 3m fsig = 1k\n.param vdd=1.2\n"
                                   f".param vsig={deck_vsig or vsig}\n.end\n")
    (folder / "run.log").write_text(f"Note: something\nc1_rise2 = 1e-5\npoints = {points:.10e}\n")


def sweep(tmp_path, thd, stamp=True):
    """thd[(corner, amplitude)] in dB; -90 where not given."""
    out = tmp_path / "lin"
    for c in lm.CORNERS:
        for a in AMPS:
            one_run(out / "spec" / "gain" / f"{c}_vsig_{a}", a, thd.get((c, a), -90.0))
    if stamp:
        (out / "stamp.txt").write_text("commit = abc1234\ndate = 2026-12-25T01:00Z\n")
    return out


@pytest.mark.parametrize("thd, fs", [
    ({("slow_cold", "10m"): -46.0, ("slow_cold", "7.5m"): -58.0}, "5"),
    ({("fast_hot", "10m"): -46.0, ("typ", "7.5m"): -61.0}, "7.5"),   # -61 meets
    ({("typ", "10m"): -59.9}, "7.5"),
    ({("typ", "5m"): -59.0, ("slow_cold", "7.5m"): -70.0}, "3"),     # a later pass is no help
])
def test_full_scale_worst_corner(tmp_path, thd, fs):
    md = lm.main([str(sweep(tmp_path, thd))])
    assert f"every smaller amplitude: {fs} mV peak." in md


def test_table_and_run(tmp_path):
    md = lm.main([str(sweep(tmp_path, {("slow_cold", "10m"): -46.25}))])
    assert "| slow_cold | 10 | 40.070 | -130.0 | -46.8 | -46.2 | 0.200 to 1.000 | 0.250 to 0.950 " \
        "| 45088 |" in md
    assert "| typ | 7.5 |" in md
    assert md.index("| typ | 3 |") < md.index("| typ | 10 |") < md.index("| slow_cold | 3 |")
    assert "commit abc1234, 2026-12-25T01:00Z" in md


def test_none_meets(tmp_path):
    md = lm.main([str(sweep(tmp_path, {("fast_hot", "3m"): -40.0}))])
    assert "No amplitude of this sweep holds THD <= -60 dB" in md


def test_failures(tmp_path):
    out = sweep(tmp_path, {})
    os.remove(out / "spec" / "gain" / "typ_vsig_5m" / "post.log")
    with pytest.raises(MeasError, match="post.log: file not found"):
        lm.main([str(out)])

    out = sweep(tmp_path / "b", {})
    post = out / "spec" / "gain" / "fast_hot_vsig_3m" / "post.log"
    post.write_text(post.read_text().replace("thd_db = -90.0", "thd_db = -9o"))
    with pytest.raises(MeasError, match="unparsable"):
        lm.main([str(out)])
    post.write_text(post.read_text().replace("thd_db = -9o\n", ""))
    with pytest.raises(MeasError, match="no thd_db"):
        lm.main([str(out)])

    out = sweep(tmp_path / "c", {})
    (out / "spec" / "gain" / "typ_vsig_10m" / "run.sp").write_text(".param vsig=3m\n")
    with pytest.raises(MeasError, match="simulated vsig"):
        lm.main([str(out)])

    out = sweep(tmp_path / "d", {})
    shutil.rmtree(out / "spec" / "gain" / "slow_cold_vsig_7.5m")
    with pytest.raises(MeasError, match="no run at slow_cold, 7.5 mV"):
        lm.main([str(out)])

    with pytest.raises(MeasError, match="stamp.txt: file not found"):
        lm.main([str(sweep(tmp_path / "e", {}, stamp=False))])


def test_cli_fails_without_output(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 1 and r.stdout == ""
    assert "no gain runs" in r.stderr
