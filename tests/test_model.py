import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "meas")
CASES = os.path.join(ROOT, "tests", "cases")
BIN = os.path.join(ROOT, "build", "model", "Vtb_sprquad")
sys.path.insert(0, MEAS)
import waves  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"meas_{name}", os.path.join(MEAS, f"{name}.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mb = load("model_bench")

F_CHOP = 1e5
T_DEAD = 2 / 6.4e6  # the clock generator's dead time, 312.5 ns

# An ideal charge balance: huge A0 (GBW 10 MHz), no Cp_sum, no Rfb, no swap charge, no offset,
# Rb and r_rs so large that they leak nothing. Cin/Cfb = 80 (38.06 dB).
IDEAL = {"cin": 20e-12, "cfb": 250e-15, "cp_sum": 0.0, "rb": 1e20, "r_rs": 1e20, "rfb": 0.0,
         "ron_in": 0.0,
         "ron_fb": 0.0,
         "a0": 1e9, "fp": 1e-2, "gm1": 300e-6, "cp_fold": 0.0, "cp_load": 0.0,
         "q_off12_p": 0.0, "q_off12_n": 0.0, "q_net12_p": 0.0, "q_net12_n": 0.0,
         "q_off21_p": 0.0, "q_off21_n": 0.0, "q_net21_p": 0.0, "q_net21_n": 0.0,
         "vos_in": 0.0, "vos_qn": 0.0, "vos_qp": 0.0}
# Near the amplifier at typ (round figures of the model bench's block runs).
TYP = dict(IDEAL, cfb=200e-15, cp_sum=4e-12, rb=13e6, r_rs=111e3, rfb=121e3, ron_in=63.0,
           ron_fb=107.0,
           a0=3e4, fp=83.0, gm1=308e-6, cp_fold=160e-15, cp_load=145e-15)


@pytest.fixture(scope="module")
def model_bin():
    r = subprocess.run(["make", "-s", "build/model/Vtb_sprquad"], cwd=ROOT, capture_output=True,
                       text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    assert os.access(BIN, os.X_OK)
    return BIN


def write_params(path, params, drop=(), extra=""):
    with open(path, "w") as fh:
        fh.write("# test parameters\n\n")
        for k, v in params.items():
            if k not in drop:
                fh.write(f"{k} = {v!r}\n")
        fh.write(extra)
    return str(path)


def run(binary, params_path, out, vsig=3e-3, fsig=1e3, tstop=2e-3, tstep=1e-7, vdd=1.2,
        skip=(), **more):
    args = {"params": params_path, "vdd": vdd, "vsig": vsig, "fsig": fsig, "tstop": tstop,
            "tstep": tstep, "out": out, **more}
    cmd = [binary] + [f"+{k}={v}" for k, v in args.items() if k not in skip]
    return subprocess.run(cmd, capture_output=True, text=True, timeout=120)


def gain_run(binary, tmp_path, params, **kw):
    p = write_params(tmp_path / "m.params", params)
    out = str(tmp_path / "m.dat")
    r = run(binary, p, out, **kw)
    assert r.returncode == 0, r.stdout + r.stderr
    return mb.gain_of(out)


def dc_run(binary, tmp_path, params, tstop=2e-3):
    """Mean and peak-to-peak of vod over the last 0.5 ms (whole chopping periods), no signal."""
    p = write_params(tmp_path / "m.params", params)
    out = str(tmp_path / "m.dat")
    r = run(binary, p, out, vsig=0.0, tstop=tstop, tstep=2e-8)
    assert r.returncode == 0, r.stdout + r.stderr
    d = waves.read_wrdata(out)
    t, v = d["time"], d["vod"]
    t0, t1 = waves.end_window(t, 0.5e-3)
    inside = (t >= t0) & (t <= t1)
    return waves.mean(t, v, t0, t1), float(np.ptp(v[inside]))


# ---- THE MODEL: KNOWN ANSWERS ----------------------------------------------------------------

@pytest.mark.parametrize("cin, cfb", [(20e-12, 250e-15), (10e-12, 200e-15)])
def test_ideal_gain_is_cin_over_cfb(model_bin, tmp_path, cin, cfb):
    g, ph = gain_run(model_bin, tmp_path, dict(IDEAL, cin=cin, cfb=cfb))
    assert abs(g - 20 * math.log10(cin / cfb)) < 0.01, g
    assert abs(ph) < 2.0, ph


def test_sign_and_gain_near_the_amplifier(model_bin, tmp_path):
    g, ph = gain_run(model_bin, tmp_path, TYP)
    # In phase (a sign slip reads 180); gain 40 dB less A0 beta's 0.04 dB, plus the time
    # constants' 4 f_chop (R_f Cfb - Ron_in Cin), ~0.09 dB
    assert abs(ph) < 5.0, ph
    tau_f = (TYP["rfb"] + TYP["ron_fb"]) * TYP["cfb"] - TYP["ron_in"] * TYP["cin"]
    beta = TYP["cfb"] / (TYP["cin"] + TYP["cfb"] + TYP["cp_sum"])
    want = 40 + 20 * math.log10((1 + 4 * F_CHOP * tau_f) / (1 + 1 / (TYP["a0"] * beta)))
    assert abs(g - want) < 0.02, (g, want)


def test_time_constants_move_the_gain(model_bin, tmp_path):
    # Gain up by 4 f_chop (R_f Cfb - Ron_in Cin): doubling Rfb doubles the rise (a swapped sign
    # lowers it)
    g0, _ = gain_run(model_bin, tmp_path, dict(IDEAL, cfb=200e-15))
    g1, _ = gain_run(model_bin, tmp_path, dict(IDEAL, cfb=200e-15, rfb=100e3))
    g2, _ = gain_run(model_bin, tmp_path, dict(IDEAL, cfb=200e-15, rfb=200e3))
    d1, d2 = g1 - g0, g2 - g0
    assert d1 == pytest.approx(20 * math.log10(1 + 4 * F_CHOP * 100e3 * 200e-15), rel=0.15)
    assert d2 == pytest.approx(2 * d1, rel=0.1)
    # the input's own time constant takes it back: Ron_in Cin = Rfb Cfb
    g3, _ = gain_run(model_bin, tmp_path, dict(IDEAL, cfb=200e-15, rfb=200e3, ron_in=2e3))
    assert abs(g3 - g0) < 0.1 * d2, (g3, g0)
    # and alone lowers the gain by as much
    g4, _ = gain_run(model_bin, tmp_path, dict(IDEAL, cfb=200e-15, cp_sum=1e-12, ron_in=2e3))
    assert g4 - g0 == pytest.approx(-d2, rel=0.15)


@pytest.mark.parametrize("vos_qn, vos_qp", [(2e-3, 0.0), (0.0, -1.5e-3)])
def test_quads_indirect_term_is_an_offset(model_bin, tmp_path, vos_qn, vos_qp):
    # 2 Cp Vos at each of two edges a period: 4 f_chop Cp Vos of DC current, cancelled by gm1
    # times the demodulated summing-node error, which the OTA sees with the wrong sign for half
    # of each dead time; at the output times (Cin + Cfb + Cp_sum) / Cfb
    p = dict(TYP, vos_qn=vos_qn, vos_qp=vos_qp)
    mean, _ = dc_run(model_bin, tmp_path, p)
    i_q = 4 * F_CHOP * (p["cp_fold"] * vos_qn + p["cp_load"] * vos_qp)
    e = i_q / p["gm1"] / (1 - 2 * (T_DEAD / 2) * 2 * F_CHOP)
    want = e * (p["cin"] + p["cfb"] + p["cp_sum"]) / p["cfb"]
    assert mean == pytest.approx(want, rel=0.06), (mean, want)


def test_input_offset_is_chopped(model_bin, tmp_path):
    # vos_in, commutated by the quads: a square current into Cc, a triangle of 2 pi GBW vos T/2
    # peak to peak at the output, no DC
    vos = 0.3e-3
    mean, pp = dc_run(model_bin, tmp_path, dict(TYP, vos_in=vos))
    gbw = TYP["a0"] * TYP["fp"]
    want = 2 * math.pi * gbw * vos / (2 * F_CHOP)
    assert pp == pytest.approx(want, rel=0.05), (pp, want)
    assert abs(mean) < 1e-3 * pp, mean


def test_swap_charge_left_behind_is_an_offset(model_bin, tmp_path):
    # a charge q that the swap 1 -> 2 leaves on sp and -q after 2 -> 1: a square current at
    # f_chop into the summing node, demodulated. At the swap 1 -> 2 a positive vid moves Cin's
    # plate on sp from +vid to -vid, a charge -2 Cin vid: so q reads as an input offset of
    # -q / (2 Cin), and -q / (2 Cfb) at the output
    q = 1e-15
    p = dict(TYP, q_net12_p=q, q_net21_p=-q)
    mean, _ = dc_run(model_bin, tmp_path, p)
    want = -q / (2 * p["cfb"])
    assert mean == pytest.approx(want, rel=0.1), (mean, want)
    mean_r, _ = dc_run(model_bin, tmp_path, dict(TYP, q_net12_p=-q, q_net21_p=q))
    assert mean_r == pytest.approx(-mean, rel=0.02)


def test_outputs_clip_at_the_rails(model_bin, tmp_path):
    # 20 mV peak asks for 2 V of vod: each output stops at 0 and vdd, so |vod| <= vdd
    p = write_params(tmp_path / "m.params", TYP)
    out = str(tmp_path / "m.dat")
    r = run(model_bin, p, out, vsig=20e-3, tstop=2e-3, vdd=1.08)
    assert r.returncode == 0, r.stderr
    d = waves.read_wrdata(out)
    assert np.max(np.abs(d["vod"])) == pytest.approx(1.08, abs=1e-9)


# The loop open (A0 = 1e-3, vod ~ 0) and no signal: the summing nodes' charge Q = C vs, C = Cin +
# Cfb + Cp_sum = 24.2 pF, leaks to VCMI alone. RS is high to the 384th clock after the release at
# 1 us: 61.0 us.
OPEN = dict(TYP, rb=2e6, r_rs=2e6, a0=1e-3, cp_fold=0.0, cp_load=0.0)
C_ISLAND = OPEN["cin"] + OPEN["cfb"] + OPEN["cp_sum"]
T_RS_FALL = 1e-6 + 384 / 6.4e6


def decay_run(binary, tmp_path, params, **more):
    p = write_params(tmp_path / "m.params", params)
    out = str(tmp_path / "m.dat")
    r = run(binary, p, out, vsig=0.0, tstop=0.2e-3, tstep=1e-7, **more)
    assert r.returncode == 0, r.stdout + r.stderr
    return waves.read_wrdata(out)


def decay_tau(d, t0, t1):
    """Time constant of the summing nodes' charge over [t0, t1], by a fit of its log."""
    t, q = d["time"], d["qs"]
    inside = (t >= t0) & (t <= t1)
    assert np.all(q[inside] > 0)
    slope = np.polyfit(t[inside], np.log(q[inside]), 1)[0]
    return -1 / slope


@pytest.mark.parametrize("r_rs", [2e6, 0.5e6])
def test_summing_nodes_leak_faster_while_rs_is_high(model_bin, tmp_path, r_rs):
    # (r_rs || Rb) C while RS is high: 24.2 us, or 9.68 us at 0.5 MOhm; Rb C = 48.4 us after
    d = decay_run(model_bin, tmp_path, dict(OPEN, r_rs=r_rs), vs0=10e-3)
    t, rs = d["time"], d["rs"]
    fall = t[np.argmax(rs < 0.5)]
    assert fall == pytest.approx(T_RS_FALL, abs=0.2e-6)
    assert np.all(rs[t < fall - 0.1e-6] == 1) and np.all(rs[t > fall] == 0)
    # The start: Q = C vs0, read 0.1 us later
    assert d["qs"][1] == pytest.approx(C_ISLAND * 10e-3, rel=0.02)
    assert d["vs"][1] == pytest.approx(10e-3, rel=0.02)
    r_fast = r_rs * OPEN["rb"] / (r_rs + OPEN["rb"])
    assert decay_tau(d, 5e-6, 55e-6) == pytest.approx(r_fast * C_ISLAND, rel=0.03)
    assert decay_tau(d, 70e-6, 195e-6) == pytest.approx(OPEN["rb"] * C_ISLAND, rel=0.03)


def test_summing_nodes_start_at_zero_without_vs0(model_bin, tmp_path):
    d = decay_run(model_bin, tmp_path, OPEN)
    assert np.max(np.abs(d["qs"])) == 0.0 and np.max(np.abs(d["vs"])) == 0.0
    d = decay_run(model_bin, tmp_path, OPEN, vs0=-4e-3)
    assert d["qs"][1] == pytest.approx(-4e-3 * C_ISLAND, rel=0.01)


# ---- THE MODEL'S SELF-CHECK (+check, THE LOGIC BENCH) -----------------------------------------

def check_run(binary, tmp_path, params, **kw):
    p = write_params(tmp_path / "m.params", params)
    kw.setdefault("tstop", 3e-3)
    kw.setdefault("tstep", 1e-6)
    args = {"params": p, "vdd": 1.2, "vsig": 3e-3, "fsig": 1e3, "out": str(tmp_path / "m.dat")}
    args.update(kw)
    cmd = [binary] + [f"+{k}={v}" for k, v in args.items()] + ["+check"]
    return subprocess.run(cmd, capture_output=True, text=True, timeout=120)


def check_figures(r):
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"^tb_sprquad: checked to ", r.stdout, re.M), r.stdout
    figs = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    fails = re.findall(r"^tb_sprquad: FAIL at .*: (.*)$", r.stdout, re.M)
    return {k: float(v) for k, v in figs.items()}, fails


def test_check_known_gains(model_bin, tmp_path):
    # IDEAL: Cin / Cfb = 80, 38.062 dB; TYP: 100, 40 dB with Rfb's +0.04 dB
    f, fails = check_figures(check_run(model_bin, tmp_path, IDEAL))
    assert f["ideal_db"] == pytest.approx(38.062, abs=1e-3)
    assert f["gain_db"] == pytest.approx(38.062, abs=0.01)
    assert abs(f["phase_deg"]) < 1.0 and f["failures"] == 0 and fails == []
    f, fails = check_figures(check_run(model_bin, tmp_path, TYP))
    assert f["gain_db"] == pytest.approx(40.04, abs=0.05)
    assert f["failures"] == 0 and fails == []
    assert f["chop_periods"] == 299  # 10 us periods from the release at 1 us to 3 ms
    assert f["out_min_v"] == pytest.approx(0.6 - 0.15, abs=0.01)
    assert f["out_max_v"] == pytest.approx(0.6 + 0.15, abs=0.01)


def test_check_catches_a_low_gain(model_bin, tmp_path):
    # A0 = 100 against 1 / beta ~ 100: the gain falls by about half (-5.6 dB)
    f, fails = check_figures(check_run(model_bin, tmp_path, dict(TYP, a0=100.0)))
    assert f["gain_db"] < 36.0
    assert "gain away from 20 log10(Cin / Cfb)" in fails and f["failures"] == len(fails)


def test_check_catches_a_railed_output(model_bin, tmp_path):
    f, fails = check_figures(check_run(model_bin, tmp_path, TYP, vsig=15e-3))
    assert "output at a rail" in fails and f["failures"] >= 1


def test_check_catches_a_swapped_sign(model_bin, tmp_path):
    # A copy of the bench with the model's outputs swapped: the same gain, phase 180 deg
    src = tmp_path / "src"
    src.mkdir()
    tb = (Path(ROOT) / "model" / "tb_sprquad.sv").read_text()
    swapped = tb.replace(".outp(outp), .outn(outn)", ".outp(outn), .outn(outp)")
    assert swapped != tb
    (src / "tb_sprquad.sv").write_text(swapped)
    r = subprocess.run(["verilator", "--binary", "--timing", "--top-module", "tb_sprquad",
                        "-Mdir", str(tmp_path / "obj"), "-o", "../Vswapped",
                        str(src / "tb_sprquad.sv"), os.path.join(ROOT, "model", "sprquad.sv"),
                        os.path.join(ROOT, "rtl", "clkgen.sv")],
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    f, fails = check_figures(check_run(str(tmp_path / "Vswapped"), tmp_path, TYP))
    assert abs(abs(f["phase_deg"]) - 180.0) < 10.0
    assert fails == ["phase away from 0"] and f["failures"] == 1


@pytest.mark.parametrize("kw, text", [
    (dict(tstop=1.5e-3), "needs a whole period"),
    (dict(vsig=0.0), "needs +vsig > 0"),
])
def test_check_needs_a_signal_it_can_fit(model_bin, tmp_path, kw, text):
    must_stop(check_run(model_bin, tmp_path, TYP, **kw), text)


# ---- THE MODEL: INPUTS THAT MUST STOP IT -----------------------------------------------------

def must_stop(r, text):
    assert r.returncode != 0, r.stdout
    assert text in (r.stdout + r.stderr), r.stdout + r.stderr


def test_missing_parameter_file(model_bin, tmp_path):
    must_stop(run(model_bin, str(tmp_path / "none.params"), str(tmp_path / "m.dat")),
              "cannot open the parameter file")
    must_stop(run(model_bin, "x", str(tmp_path / "m.dat"), skip=("params",)),
              "no parameter file")


@pytest.mark.parametrize("name", ["cin", "r_rs", "vos_qp", "q_net21_n"])
def test_missing_name(model_bin, tmp_path, name):
    p = write_params(tmp_path / "m.params", IDEAL, drop=(name,))
    must_stop(run(model_bin, p, str(tmp_path / "m.dat")), f"no value for '{name}'")


@pytest.mark.parametrize("line, text", [
    ("cin = 2.0e-11x\n", "not a number"),
    ("cin = abc\n", "not a number"),
    ("cin = 1e\n", "not a number"),
    ("cin = \n", "not 'name = value'"),
    ("cin 2e-11\n", "not 'name = value'"),
    ("cin = 1 = 2\n", "two '='"),
    ("cin = 1e999\n", "not a finite number"),
    ("c-in = 1\n", "bad name"),
    ("cgate = 1e-12\n", "unknown name 'cgate'"),
])
def test_garbled_file(model_bin, tmp_path, line, text):
    p = write_params(tmp_path / "m.params", IDEAL, drop=("cin",), extra=line)
    must_stop(run(model_bin, p, str(tmp_path / "m.dat")), text)


def test_repeated_name(model_bin, tmp_path):
    p = write_params(tmp_path / "m.params", IDEAL, extra="a0 = 1e5\n")
    must_stop(run(model_bin, p, str(tmp_path / "m.dat")), "a0 given twice")


@pytest.mark.parametrize("params, text", [
    (dict(IDEAL, cfb=0.0), "cin and cfb must be > 0"),
    (dict(IDEAL, rb=1e3), "under 1000 steps"),
    (dict(IDEAL, r_rs=0.0), "r_rs must be > 0"),
    (dict(TYP, r_rs=2e3), "under 100 steps"),
    (dict(IDEAL, q_off12_p=1e-15), "needs cp_sum > 0"),
    (dict(IDEAL, a0=1e12), "GBW too high"),
])
def test_parameters_out_of_range(model_bin, tmp_path, params, text):
    p = write_params(tmp_path / "m.params", params)
    must_stop(run(model_bin, p, str(tmp_path / "m.dat")), text)


@pytest.mark.parametrize("skip, bad, text", [
    ("vsig", None, "give +vsig="),
    ("out", None, "give +out="),
    (None, ("fsig", "1k"), "+fsig=1k is not a number"),
    (None, ("tstep", "0"), "+tstep=0 must be > 0"),
    (None, ("vs0", "10m"), "+vs0=10m is not a number"),
])
def test_plusargs(model_bin, tmp_path, skip, bad, text):
    p = write_params(tmp_path / "m.params", IDEAL)
    args = {"params": p, "vdd": "1.2", "vsig": "3e-3", "fsig": "1e3", "tstop": "1e-4",
            "tstep": "1e-7", "out": str(tmp_path / "m.dat")}
    if bad:
        args[bad[0]] = bad[1]
    cmd = [model_bin] + [f"+{k}={v}" for k, v in args.items() if k != skip]
    must_stop(subprocess.run(cmd, capture_output=True, text=True, timeout=60), text)


# ---- THE BENCH: DECK ASSEMBLY ----------------------------------------------------------------

DECKS = os.path.join(CASES, "model_deck")


def test_assemble_inlines_and_drops_cells(tmp_path):
    text = mb.assemble(os.path.join(DECKS, "benches", "top.sp"),
                       os.path.join(DECKS, "header.spice"), os.path.join(DECKS, "cells.spice"),
                       {"v_cmi": 0.3125}, root="/the/root")
    lines = text.splitlines()
    assert lines[0] == "* model bench: top.sp"
    assert lines[1].endswith("header.spice") and lines[1].startswith(".include ")
    assert lines[2].endswith("cells.spice")
    # the fixture is inlined, with the assembly it includes; the leaf cell's file is dropped
    assert "rload out 0 1k" in lines
    assert ".subckt amp in out vdd" in lines
    assert "* (leaf.sp: in the netlist)" in lines
    assert not any("leafbody" in ln for ln in lines)
    assert 'simulation="/the/root/build/x.so"' in text
    # an include inside .control is inlined too
    assert "print done" in lines
    # the passed values, then the header's parameters, then .end
    assert lines[-4:] == [".param v_cmi = 0.3125", ".param vdd=1.08", ".param vexc=1.0", ".end"]
    assert sum(1 for ln in lines if ln.strip().lower() == ".end") == 1


def test_assemble_failures(tmp_path):
    hdr, net = os.path.join(DECKS, "header.spice"), os.path.join(DECKS, "cells.spice")
    bad = tmp_path / "b.sp"
    bad.write_text("* title\n.include missing.inc\n.end\n")
    with pytest.raises(waves.MeasError, match="not found"):
        mb.assemble(str(bad), hdr, net)
    cyc = tmp_path / "c.sp"
    cyc.write_text("* title\n.include c.sp\n.end\n")
    with pytest.raises(waves.MeasError, match="included by itself"):
        mb.assemble(str(cyc), hdr, net)
    noend = tmp_path / "n.sp"
    noend.write_text("* title\nr1 a 0 1k\n")
    with pytest.raises(waves.MeasError, match="exactly one .end"):
        mb.assemble(str(noend), hdr, net)
    notitle = tmp_path / "t.sp"
    notitle.write_text("r1 a 0 1k\n.end\n")
    with pytest.raises(waves.MeasError, match="title"):
        mb.assemble(str(notitle), hdr, net)
    noparam = tmp_path / "h.spice"
    noparam.write_text("* header\n.temp 27\n")
    with pytest.raises(waves.MeasError, match="no .param"):
        mb.assemble(os.path.join(DECKS, "benches", "top.sp"), str(noparam), net)


# ---- THE BENCH: NGSPICE LOGS -----------------------------------------------------------------

# tests/cases/model_*.log: captured from the model bench's runs, cut
def read_case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_figures_from_a_captured_log():
    text = read_case("model_ota.log")
    f = mb.figures(text, ["a0", "fp_hz", "beta", "cp_fa", "gm1", "op_vcmi"], "model_ota.log")
    for k in f:
        assert math.isfinite(f[k])
    assert f["beta"] == pytest.approx(0.00827672, rel=1e-5)
    assert f["a0"] == pytest.approx(1.4314878367e+06, rel=1e-9)
    assert 1e-14 < f["cp_fa"] < 1e-12
    mb.check_log(text, "model_ota.log")


def test_figures_last_line_wins_and_missing_fails():
    text = "x = 1\nnoise\nx = 2.5e-3\n y = -4\n"
    assert mb.figures(text, ["x", "y"], "t") == {"x": 2.5e-3, "y": -4.0}
    with pytest.raises(waves.MeasError, match="no figure 'z'"):
        mb.figures(text, ["z"], "t")
    # a garbled value is no figure
    with pytest.raises(waves.MeasError, match="no figure 'x'"):
        mb.figures("x = 1.0.0\n", ["x"], "t")


@pytest.mark.parametrize("line", [
    "Error: no such vector fp_hz",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node",
    "meas ac fp_hz failed!",
    "Error on line 12 :",
])
def test_log_error_lines_fail(line):
    text = read_case("model_inj.log") + line + "\n"
    mb.check_log(read_case("model_inj.log"), "model_inj.log")
    with pytest.raises(waves.MeasError):
        mb.check_log(text, "model_inj.log")


# ---- THE BENCH: PARAMETERS -------------------------------------------------------------------

def block_figures(beta=0.0095):
    ota = {"a0": 3e4, "fp_hz": 80.0, "gm1": 3e-4, "beta": beta,
           "cp_fa": 150e-15, "cp_fb": 170e-15, "cp_la": 140e-15, "cp_lb": 130e-15}
    cnet = {"cin_p": 20.1e-12, "cin_n": 19.9e-12, "cfb_p": 201e-15, "cfb_n": 199e-15,
            "rfb_p": 106e3, "rfb_n": 108e3, "rb_p": 14e6, "rb_n": 16e6}
    chop = {"ron_in_ohm": 63.0, "ron_fb_ohm": 107.0}
    inj = {k: (i + 1) * 1e-17 for i, k in enumerate(mb.PARAMS) if k.startswith("q_")}
    sreset = {"r_rs_p": 110e3, "r_rs_n": 114e3}
    return ota, cnet, chop, inj, sreset


def test_model_params_known():
    ota, cnet, chop, inj, sreset = block_figures()
    p = mb.model_params(ota, cnet, chop, inj, sreset)
    assert list(p) == mb.PARAMS
    assert p["ron_in"] == 63.0 and p["ron_fb"] == 107.0
    assert p["cin"] == pytest.approx(20e-12) and p["cfb"] == pytest.approx(200e-15)
    assert p["cp_sum"] == pytest.approx(200e-15 / 0.0095 - 20e-12 - 200e-15)
    assert p["rb"] == pytest.approx(15e6) and p["rfb"] == pytest.approx(107e3)
    assert p["r_rs"] == pytest.approx(112e3)
    assert p["cp_fold"] == pytest.approx(160e-15) and p["cp_load"] == pytest.approx(135e-15)
    assert p["q_net21_n"] == inj["q_net21_n"] and p["q_off12_p"] == inj["q_off12_p"]
    assert p["vos_in"] == p["vos_qn"] == p["vos_qp"] == 0.0


def test_model_params_failures():
    ota, cnet, chop, inj, sreset = block_figures(beta=0.011)   # Cfb / beta < Cin + Cfb
    with pytest.raises(waves.MeasError, match="negative"):
        mb.model_params(ota, cnet, chop, inj, sreset)
    ota, cnet, chop, inj, sreset = block_figures()
    ota["gm1"] = -3e-4
    with pytest.raises(waves.MeasError, match="gm1"):
        mb.model_params(ota, cnet, chop, inj, sreset)
    ota, cnet, chop, inj, sreset = block_figures()
    sreset["r_rs_n"] = -120e3
    with pytest.raises(waves.MeasError, match="r_rs"):
        mb.model_params(ota, cnet, chop, inj, sreset)


def test_params_file_round_trip_and_failures(tmp_path):
    ota, cnet, chop, inj, sreset = block_figures()
    p = mb.model_params(ota, cnet, chop, inj, sreset)
    path = str(tmp_path / "m.params")
    mb.write_params(path, p, "two\nlines")
    assert mb.read_params(path) == p
    with open(path) as fh:
        body = fh.read()
    for edit, msg in ((body.replace("gm1 =", "gm2 ="), "unknown"),
                      (body + "gm1 = 1\n", "twice"),
                      (body.replace("cin = ", "cin = x"), "unparsable"),
                      ("\n".join(ln for ln in body.splitlines() if not ln.startswith("rb ")),
                       "no value for rb")):
        with open(path, "w") as fh:
            fh.write(edit)
        with pytest.raises(waves.MeasError, match=msg):
            mb.read_params(path)
    with pytest.raises(waves.MeasError, match="not found"):
        mb.read_params(str(tmp_path / "none.params"))


def test_gain_of_known(tmp_path):
    # vod = 80 vid delayed by 10 degrees, 1.2 ms at 0.1 us: 38.06 dB, -10 deg
    t = np.arange(0, 1.2e-3 + 1e-12, 1e-7)
    vid = 3e-3 * np.sin(2 * np.pi * 1e3 * t)
    vod = 80 * 3e-3 * np.sin(2 * np.pi * 1e3 * t - np.radians(10))
    path = tmp_path / "g.dat"
    with open(path, "w") as fh:
        fh.write("time vid vod\n")
        for row in zip(t, vid, vod):
            fh.write("%.12e %.12e %.12e\n" % row)
    g, ph = mb.gain_of(str(path))
    assert g == pytest.approx(20 * math.log10(80), abs=1e-4)
    assert ph == pytest.approx(-10, abs=0.01)
    with pytest.raises(waves.MeasError, match="shorter than the window"):
        mb.gain_of(str(path), periods=2)


def test_environment_required(monkeypatch):
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(var, raising=False)
    with pytest.raises(waves.MeasError, match="SIGNOFF_HEADER is not set"):
        mb.environment()


def test_missing_model_binary(tmp_path):
    with pytest.raises(waves.MeasError, match="not built"):
        mb.run_model("x", "y", 1.2, 3e-3, 1e3, 1e-3, 1e-7, binary=str(tmp_path / "none"))


# ---- THE RECORDS' READINGS (tools/model_records.py, WITHOUT ITS PLOTS) ----------------------

def load_tool(name):
    spec = importlib.util.spec_from_file_location(f"tool_{name}",
                                                  os.path.join(ROOT, "tools", f"{name}.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("a1, a2", [(1.0, 0.01), (0.01, 1.0)])
def test_spectrum_tones_known(a1, a2):
    rec = load_tool("model_records")
    t = np.arange(0, 12e-3, 0.5e-6)
    y = (0.2 + a1 * np.sin(2 * np.pi * 1e3 * t) + a2 * np.sin(2 * np.pi * 2e3 * t + 0.3)
         + 0.05 * np.cos(2 * np.pi * 1e5 * t))
    f, amp = rec.spectrum(t, y, 2e-3, 12e-3)
    assert f[1] == pytest.approx(100.0)
    assert amp[0] == pytest.approx(0.2, abs=1e-9)
    assert rec.tone(f, amp, 1e3) == pytest.approx(a1, rel=1e-9)
    assert rec.tone(f, amp, 2e3) == pytest.approx(a2, rel=1e-9)
    assert rec.tone(f, amp, 1e5) == pytest.approx(0.05, rel=1e-9)


def test_spectrum_failures():
    rec = load_tool("model_records")
    t = np.arange(0, 12e-3, 0.5e-6)
    y = np.sin(2 * np.pi * 1e3 * t)
    with pytest.raises(waves.MeasError, match="do not fill"):
        rec.spectrum(t, y, 2e-3, 13e-3)
    tu = t.copy()
    tu[5000] += 0.1e-6
    with pytest.raises(waves.MeasError, match="not evenly spaced"):
        rec.spectrum(tu, y, 2e-3, 12e-3)
    f, amp = rec.spectrum(t, y, 2e-3, 12e-3)
    with pytest.raises(waves.MeasError, match="not on a bin"):
        rec.tone(f, amp, 1.05e3)
    with pytest.raises(waves.MeasError, match="no tone"):
        rec.tone(f, 0 * amp, 1e3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_start_readings_known(sign):
    # An error of 10 mV falling with tau = 20 us from 1 us, a square wave of 3 mV at f_chop on
    # the output: within 1% from 1 us + tau ln 100 = 93.1 us
    rec = load_tool("model_records")
    t = np.arange(0, 0.3e-3 + 1e-12, 1e-8)
    err = sign * 10e-3 * np.exp(-np.maximum(t - 1e-6, 0) / 20e-6)
    vod = 3e-3 * np.sign(np.sin(2 * np.pi * 1e5 * t + 0.1))
    f = rec.start_figures({"time": t, "qs": err * 24e-12, "vod": vod}, 24e-12, 10e-3)
    assert f["err_rel"] == pytest.approx(sign * 10e-3, rel=1e-6)
    assert f["err_fall"] == pytest.approx(sign * 10e-3 * math.exp(-60e-6 / 20e-6), rel=1e-3)
    assert f["settle"] == pytest.approx(1e-6 + 20e-6 * math.log(100), abs=2e-8)
    assert f["vod_fall"] == pytest.approx(3e-3) and f["vod_end"] == pytest.approx(3e-3)
    assert rec.volts(-1.58e-6) == "-1.58 uV" and rec.volts(8.58e-3) == "8.58 mV"
    assert rec.volts(8.3e-10) == "0.83 nV"


def test_start_readings_failures():
    rec = load_tool("model_records")
    t = np.arange(0, 1e-3, 1e-7)
    y = 10e-3 * np.exp(-t / 1e-3)   # still outside 1% at the end
    with pytest.raises(waves.MeasError, match="outside"):
        rec.settle_time(t, y, 0.1e-3)
    with pytest.raises(waves.MeasError, match="no sample at"):
        rec.value_at(t, y, 2e-3)
    with pytest.raises(waves.MeasError, match="no sample in"):
        rec.peak_over(t, y, 2e-3, 3e-3)


def test_shorten_gain_deck():
    # the transistors' comparison cuts the gain deck's one transient line to 0.6 ms; a deck
    # without it, or with two, fails
    assert mb.shorten("x\n" + mb.TRAN_GAIN + "\ny\n") == "x\n" + mb.TRAN_TR + "\ny\n"
    with open(os.path.join(mb.BENCHES, "gain.sp")) as fh:
        assert mb.shorten(fh.read()).count(mb.TRAN_TR) == 1
    for bad in ("x\n", mb.TRAN_GAIN + "\n" + mb.TRAN_GAIN + "\n"):
        with pytest.raises(waves.MeasError, match="need one"):
            mb.shorten(bad)
