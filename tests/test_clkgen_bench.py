import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULT = "tests/faults/clkgen_q_edge.patch"
TB_DIR = "build/clkgen_tb"
CHECKS = ["x", "overlap", "complement", "agree", "dead", "q_edge", "pulse", "halves", "period",
          "table", "reset", "release", "rs", "change"]


def copy_project(dst):
    """The files that make clkgen-bench reads, and its built binaries if there are any."""
    shutil.copy2(ROOT / "Makefile", dst / "Makefile")
    for d in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / d, dst / d)
    (dst / "tests" / "faults").mkdir(parents=True)
    shutil.copy2(ROOT / FAULT, dst / FAULT)
    built = ROOT / TB_DIR
    if built.is_dir():
        shutil.copytree(built, dst / TB_DIR, symlinks=True)
    return dst


def bench(cwd):
    env = dict(os.environ, MAKEFLAGS="")
    return subprocess.run(["make", "-s", "-j2", "clkgen-bench"], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=600)


def figures(stdout):
    """The two figures, from exactly the two lines that the target prints."""
    lines = stdout.strip().splitlines()
    assert len(lines) == 2, stdout
    m1 = re.fullmatch(r"failures = (\d+)", lines[0])
    m2 = re.fullmatch(r"reset_failures = (\d+)", lines[1])
    assert m1 and m2, stdout
    return int(m1.group(1)), int(m2.group(1))


def check_counts(log):
    """{check: failures} from a run of tb/clkgen_tb.sv."""
    counts = dict(re.findall(r"^  (\w+) +(\d+) failures$", log.read_text(), re.M))
    assert sorted(counts) == sorted(CHECKS), counts
    return {k: int(v) for k, v in counts.items()}


def model_failures(log, allowed):
    """The model bench's failures, each of them one of the allowed messages."""
    text = log.read_text()
    n = int(re.search(r"^failures = (\d+)$", text, re.M).group(1))
    shown = re.findall(r"^tb_sprquad: FAIL at .*: (.*)$", text, re.M)
    assert set(shown) <= set(allowed), shown
    return n


def test_clean_copy_counts_nothing(tmp_path):
    cwd = copy_project(tmp_path)
    r = bench(cwd)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == (0, 0)


def test_planted_fault_counts_q_edge_failures(tmp_path):
    cwd = copy_project(tmp_path)
    patch = (cwd / FAULT).read_text()
    assert patch.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", FAULT], cwd=cwd, check=True, capture_output=True)
    r = bench(cwd)
    assert r.returncode == 0, r.stderr
    failures, reset_failures = figures(r.stdout)
    assert failures > 0
    icarus = check_counts(cwd / TB_DIR / "main_icarus.log")
    verilator = check_counts(cwd / TB_DIR / "main_verilator.log")
    assert icarus == verilator
    assert icarus["q_edge"] > 0 and icarus["table"] > 0
    # q1 and q2 stay complementary, 32 clocks high, period 64: the other checks count nothing
    for k in CHECKS:
        if k not in ("q_edge", "table"):
            assert icarus[k] == 0, (k, icarus)
    model = model_failures(cwd / TB_DIR / "model_verilator.log",
                           {"quad edge outside the chopper dead time"})
    assert model > 0
    assert failures == sum(icarus.values()) + sum(verilator.values()) + model
    # The reset test's table check after the release sees the late q edges too.
    assert reset_failures > 0


def test_planted_short_rs_counts_rs_failures(tmp_path):
    # Planted case: RS falls on the 383rd clock after each release, one clock early
    cwd = copy_project(tmp_path)
    rtl = cwd / "rtl" / "clkgen.sv"
    text = rtl.read_text()
    assert text.count("RS_CLOCKS = 384") == 1
    rtl.write_text(text.replace("RS_CLOCKS = 384", "RS_CLOCKS = 383"))
    r = bench(cwd)
    assert r.returncode == 0, r.stderr
    failures, reset_failures = figures(r.stdout)
    icarus = check_counts(cwd / TB_DIR / "main_icarus.log")
    verilator = check_counts(cwd / TB_DIR / "main_verilator.log")
    assert icarus == verilator
    assert icarus["rs"] > 0
    for k in CHECKS:
        if k != "rs":
            assert icarus[k] == 0, (k, icarus)
    model = model_failures(cwd / TB_DIR / "model_verilator.log", {"RS fall"})
    assert model == 1
    assert failures == sum(icarus.values()) + sum(verilator.values()) + model
    assert reset_failures > 0


def test_rtl_that_does_not_compile_gives_no_figure(tmp_path):
    cwd = copy_project(tmp_path)
    rtl = cwd / "rtl" / "clkgen.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    r = bench(cwd)
    assert r.returncode != 0
    assert "failures =" not in r.stdout


# ---- STAND-IN RUNS OF tb/clkgen_bench.sh ----
# Every log must hold its one figure and its end.

MAIN_END = "clkgen_tb: 31076 clocks, 65 releases of the reset"
RESET_END = "clkgen_reset_tb: released at 1000.0 ns, 1901 samples"
MODEL_END = "tb_sprquad: checked to 0.003 s"


def vvp_printing(path, lines):
    """A vvp program that prints these lines."""
    src = path.with_suffix(".v")
    body = "".join(f'    $display("{line}");\n' for line in lines)
    src.write_text(f"module t;\n  initial begin\n{body}    $finish;\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-o", str(path), str(src)], check=True)


def script_printing(path, lines, rc=0):
    """A stand-in for a Verilator binary: prints these lines, exits with rc."""
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "".join(f"echo '{line}'\n" for line in lines)
    path.write_text(f"#!/bin/sh\n{text}exit {rc}\n")
    path.chmod(0o755)


def stand_ins(d, main=None, reset=None, vl_main=None, vl_reset=None, vl_rc=0, model=None):
    main = [MAIN_END, "failures = 3"] if main is None else main
    model = ["gain_db = 40.0", "failures = 7", MODEL_END] if model is None else model
    reset = [RESET_END, "reset_failures = 2"] if reset is None else reset
    vl_main = [MAIN_END, "failures = 5"] if vl_main is None else vl_main
    vl_reset = [RESET_END, "reset_failures = 1"] if vl_reset is None else vl_reset
    d.mkdir(parents=True, exist_ok=True)
    vvp_printing(d / "main.vvp", main)
    vvp_printing(d / "reset.vvp", reset)
    script_printing(d / "vl_main" / "Vclkgen_tb", vl_main)
    script_printing(d / "vl_reset" / "Vclkgen_reset_tb", vl_reset, vl_rc)
    script_printing(d / "vl_model" / "Vtb_sprquad", model)
    (d / "model.params").write_text("cin = 2e-11\n")


def run_script(d, seeds=("1", "2")):
    return subprocess.run(["bash", str(ROOT / "tb" / "clkgen_bench.sh"), str(d), *seeds],
                          capture_output=True, text=True, timeout=60)


def test_script_sums_every_run(tmp_path):
    stand_ins(tmp_path)
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    # failures: 3 (Icarus) + 5 (Verilator) + 7 (the model); reset: 2 (Icarus) + 1 for each of
    # zeros, ones and the two seeds.
    assert figures(r.stdout) == (15, 6)


@pytest.mark.parametrize("case", [
    dict(vl_main=[MAIN_END]),                                      # no figure
    dict(vl_main=[MAIN_END, "failures = 0", "failures = 0"]),      # two figures
    dict(main=["failures = 0"]),                                   # stopped before its end
    dict(main=["clkgen_tb: 31076 clocks, 64 releases of the reset", "failures = 0"]),
    dict(reset=[RESET_END, "reset_failures = x"]),                 # garbled
    dict(vl_reset=[RESET_END, "reset_failures = 0"], vl_rc=1),     # a run that exits 1
    dict(model=["failures = 0"]),                                  # model stopped before its end
    dict(model=[MODEL_END]),                                       # model without its figure
])
def test_script_stops_without_figure(tmp_path, case):
    stand_ins(tmp_path, **case)
    r = run_script(tmp_path)
    assert r.returncode != 0
    assert "failures =" not in r.stdout


def test_script_needs_seeds(tmp_path):
    stand_ins(tmp_path)
    r = run_script(tmp_path, seeds=())
    assert r.returncode != 0
    assert "failures =" not in r.stdout
