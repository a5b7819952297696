import importlib.util
import math
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # one core for numpy, here and in children
os.environ.setdefault("OMP_NUM_THREADS", "1")
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEAS = os.path.join(ROOT, "meas")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, MEAS)
import waves  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"meas_{name}", os.path.join(MEAS, f"{name}.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


gain, offset, psrr, noise, startup, quadgap, startup_sig = (load(n) for n in (
    "gain", "offset", "psrr", "noise", "startup", "quadgap", "startup_sig"))


# ---- HELPERS ---------------------------------------------------------------------------------

def write_dat(path, cols, scale="time", fmt="% .15e "):
    """Write a wrdata file as ngspice 45 does (wr_singlescale, wr_vecnames); fmt '% .8e ' is
    ngspice's own precision."""
    names = list(cols)
    assert names[0] == scale
    n = len(cols[scale])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{c:<16}" for c in names) + "\n")
        for i in range(n):
            fh.write("".join(fmt % cols[c][i] for c in names) + "\n")


def grid(t_end, lo, hi, seed, extra=()):
    """Non-uniform time points from 0 to t_end: random steps in [lo, hi] (fixed seed) joined
    with the corner points `extra` (as ngspice puts breakpoints on source corners)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(lo, hi, int(1.2 * 2 * t_end / (lo + hi)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_end]
    extra = np.asarray(extra, float)
    t = np.union1d(np.concatenate((t, [t_end])), extra[(extra >= 0) & (extra <= t_end)])
    return t


def triangle(t, f, amp):
    """Triangle of peak amp at f, zero mean over whole periods, corners at k / (2 f)."""
    x = (t * f) % 1.0
    return amp * (4 * np.abs(x - 0.5) - 1)


def tri_corners(f, t_end):
    return np.arange(0, t_end * 2 * f + 1) / (2 * f)


def cli(script, *args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, os.path.join("meas", f"{script}.py"), *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        k, v = line.split(" = ")
        out[k] = float(v)
    return out


def must_fail(script, *args, match=None):
    r = cli(script, *args)
    assert r.returncode != 0, r.stdout
    assert r.stdout == "", "a failed run printed figures"
    if match:
        assert match in r.stderr, r.stderr
    return r


# ---- WAVES -----------------------------------------------------------------------------------

def test_read_wrdata_ngspice_format(tmp_path):
    # header and rows exactly as ngspice 45 wrote them for an RC deck (a scratch RC deck, not kept)
    p = tmp_path / "rc.dat"
    p.write_text(" time            v(in)           v(out)          v(in)-v(out)   \n"
                 " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
                 " 1.00000000e-07  6.28318489e-04  6.28249382e-08  6.28255664e-04 \n"
                 " 2.99729607e-03 -1.69885044e-02 -1.49100278e-01  1.32111774e-01 \n")
    d = waves.read_wrdata(str(p))
    assert list(waves.column(d, "in")) == [0.0, 6.28318489e-04, -1.69885044e-02]
    assert waves.column(d, "v(in)-v(out)")[2] == 1.32111774e-01


@pytest.mark.parametrize("body, msg", [
    (" time a\n 0 1\n 1\n", "1 fields"),              # truncated row
    (" time a\n 0 1\n 1 2 3\n", "3 fields"),          # long row
    (" time a\n 0 1\n 1 nan\n", "non-finite"),
    (" time a\n 0 1\n 1 inf\n", "non-finite"),
    (" time a\n 0 1\n 1 1.0x\n", "unparsable"),
    (" time a\n 0 1\n\n 1 2\n", "fields"),            # blank line inside the data
    (" time a\n 0 1\n 2 1\n 1 2\n", "decreases"),
    (" frequency a\n 0 1\n 1 2\n", "header"),
    (" time a a\n 0 1 1\n 1 2 2\n", "repeated"),
    (" time a\n 0 1\n", "at least 2"),
    ("", "empty"),
])
def test_read_wrdata_garbled(tmp_path, body, msg):
    p = tmp_path / "x.dat"
    p.write_text(body)
    with pytest.raises(waves.MeasError, match=msg):
        waves.read_wrdata(str(p))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(waves.MeasError, match="not found"):
        waves.read_wrdata(str(tmp_path / "none.dat"))
    d = {"time": np.zeros(2), "_path": "x"}
    with pytest.raises(waves.MeasError, match="no column 'vod'"):
        waves.column(d, "vod")


def test_integrate_interpolates_window_ends():
    t = np.array([0.0, 0.1, 0.7, 1.0])
    # y = t is linear, so the trapezoid is exact: (0.75^2 - 0.25^2) / 2 = 0.25
    assert waves.integrate(t, t.copy(), 0.25, 0.75) == pytest.approx(0.25, rel=1e-12)
    assert waves.mean(t, 3 * t + 1, 0.2, 0.6) == pytest.approx(3 * 0.4 + 1, rel=1e-12)


def test_phasor_nonuniform_amplitude_and_phase():
    t = grid(2e-3, 1e-7, 2e-6, seed=1)
    y = 0.7 * np.cos(2 * np.pi * 1e3 * t - 0.5) + 0.2 + 0.1 * np.cos(2 * np.pi * 3e3 * t)
    c = waves.phasor(t, y, 1e3, 0.0, 2e-3)
    assert abs(c) == pytest.approx(0.7, rel=1e-5)
    assert np.angle(c) == pytest.approx(-0.5, abs=1e-5)
    with pytest.raises(waves.MeasError, match="not a whole number"):
        waves.phasor(t, y, 1e3, 0.0, 1.5e-3)
    with pytest.raises(waves.MeasError, match="too few samples"):
        waves.phasor(t[::200], y[::200], 1e3, 0.0, 2e-3)


def test_crossings_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    tc, d = waves.crossings(t, np.array([0.0, 1.0, 1.0, 0.0]), 0.25)
    assert list(tc) == [0.25, 2.75] and list(d) == [1, -1]


def test_moving_mean_exact_for_linear():
    t = grid(1e-3, 1e-7, 3e-6, seed=2)
    tk, a = waves.moving_mean(t, 5.0 * t, 1e-5)
    assert tk[0] >= 1e-5
    assert np.allclose(a, 5.0 * (tk - 0.5e-5), rtol=0, atol=1e-12)


def test_moving_mean_matches_window_integral():
    # y = t^2 on coarse random steps: each average must be the trapezoid over its own window,
    # with y interpolated at t_k - P (as waves.integrate does)
    t = grid(1e-4, 1e-6, 4e-6, seed=8)
    y = (t / 1e-4) ** 2
    tk, a = waves.moving_mean(t, y, 1e-5)
    ref = [waves.integrate(t, y, x - 1e-5, x) / 1e-5 for x in tk]
    assert np.allclose(a, ref, rtol=1e-12, atol=1e-15)


def test_tone_fit_part_of_a_period():
    # 0.45 of a period on an offset, a slope, a 50 mV triangle at 100 kHz and 20 mV at 101 kHz
    t = grid(0.5e-3, 0.02e-6, 0.2e-6, seed=3, extra=tri_corners(1e5, 0.5e-3))
    y = 2e-3 * np.cos(2 * np.pi * 1e3 * t + 0.7) + 0.3 - 40 * t + triangle(t, 1e5, 0.05) \
        + 0.02 * np.sin(2 * np.pi * 101e3 * t)
    c = waves.tone_fit(t, y, 1e3, 0.05e-3, 0.5e-3, period=1e-5, extra=(101e3,))
    assert abs(c) == pytest.approx(2e-3, rel=2e-3)
    assert np.angle(c) == pytest.approx(0.7, abs=2e-3)
    with pytest.raises(waves.MeasError, match="outside the record"):  # two periods' averages
        waves.tone_fit(t, y, 1e3, 0.015e-3, 0.5e-3, period=1e-5)
    with pytest.raises(waves.MeasError, match="too short a part"):
        waves.tone_fit(t, y, 1e3, 0.2e-3, 0.5e-3, period=1e-5)
    with pytest.raises(waves.MeasError, match="too few samples"):
        waves.tone_fit(t[::40], y[::40], 1e3, 0.05e-3, 0.45e-3, period=1e-5)


def test_wrap():
    assert waves.wrap_deg(180) == 180 and waves.wrap_deg(-180) == 180
    assert waves.wrap_deg(190) == -170 and waves.wrap_deg(-0.0) == 0


# ---- GAIN ------------------------------------------------------------------------------------

FCHOP = 1e5
HALF = 0.5 / FCHOP  # quad transitions every half chopping period


def gate_pair(t_tr, sval, edge, lv):
    """PWL corner lists of a quad's two gates. At transition k (time t_tr[k]) the gate that is
    on hands over to the other: sval[k] > 0 is an overlap of sval[k] (incoming on at
    t - s/2, outgoing off at t + s/2), < 0 a gap of -sval[k]; times are where each gate
    crosses its own midpoint, edges take `edge`. lv = ((off, on) of gate 1, (off, on) of 2)."""
    on = [[True], [False]]  # state before the first transition
    times = [[], []]
    for k, (tk, s) in enumerate(zip(t_tr, sval)):
        out_g, in_g = (0, 1) if k % 2 == 0 else (1, 0)
        times[in_g].append((tk - s / 2, True))
        times[out_g].append((tk + s / 2, False))
    pwl = []
    for g in (0, 1):
        off, onv = lv[g]
        level = onv if on[g][0] else off
        pts = [(0.0, level)]
        for tm, to_on in times[g]:
            a, b = (off, onv) if to_on else (onv, off)
            pts += [(tm - edge / 2, a), (tm + edge / 2, b)]
        pwl.append(np.array(pts))
    return pwl


def gain_case(tmp_path, sval_n, sval_p, vod_sign=1.0, t_end=2e-3, drop=None, fmt="% .15e ",
              t_first=2.5e-6, dips=(5e-3, 12e-3), harm=()):
    """gain.dat with vid = 3 mV at 1 kHz, vod = vod_sign 100 vid + 20 mV triangle at f_chop +
    5 mV DC, and quad gates with the given per-transition overlaps (>0) or gaps (<0). The fold
    nodes sit at 0.45 V with one dip each (dips = depth on fa, depth on fb). harm: (order,
    amplitude) pairs added to vod, each a sine in phase with nothing in particular. outp swings
    0.6 +- 0.45 V and outn 0.55 -+ 0.4 V."""
    t_tr = t_first + HALF * np.arange(int((t_end - t_first) / HALF) + 1)
    t_tr = t_tr[t_tr <= t_end * (1 + 1e-12)]
    reps = lambda s: np.resize(np.array(s, float), len(t_tr))  # noqa: E731
    edge = 2e-9
    # gates with unequal levels, so that only each gate's own midpoint gives the edge times
    gn = gate_pair(t_tr, reps(sval_n), edge, ((0.0, 0.6), (0.0, 0.5)))
    gp = [np.column_stack((p[:, 0], p[:, 1])) for p in
          gate_pair(t_tr, reps(sval_p), edge, ((1.2, 0.55), (1.2, 0.7)))]
    corners = np.concatenate([g[:, 0] for g in gn + gp] + [tri_corners(FCHOP, t_end)])
    t = grid(t_end, 0.05e-6, 0.5e-6, seed=3, extra=corners)
    vid = 3e-3 * np.sin(2 * np.pi * 1e3 * t + 0.3)
    cols = {"time": t, "vid": vid,
            "vod": vod_sign * 100 * vid + triangle(t, FCHOP, 0.02) + 5e-3}
    for name, g in zip(("g1n", "g2n", "g1p", "g2p"), gn + gp):
        cols[name] = np.interp(t, g[:, 0], g[:, 1])
    for x, depth, tk in (("a", dips[0], t_end - 0.7e-3), ("b", dips[1], t_end - 0.3e-3)):
        cols[f"v{'f'}{x}"] = 0.45 - depth * np.exp(-((t - tk) / 20e-9) ** 2)
    # the source behind the bridge: 3 mV at the pins is 0.992 of it, 0.25 deg ahead
    cols["vsrc"] = 3e-3 / 0.992 * np.sin(2 * np.pi * 1e3 * t + 0.3 - math.radians(0.25))
    # summing nodes: VCMI 0.35 V; sp 2 mV above it and sn 1 mV below until 1.4 ms (outside the
    # last 0.5 ms), then sp 3 mV and sn 1 mV above it, each with a 4 mV square at f_chop
    sq = 4e-3 * np.sign(np.sin(2 * np.pi * FCHOP * t + 0.1))
    late = t >= t_end - 0.6e-3
    cols["vsp"] = 0.35 + np.where(late, 3e-3, 2e-3) + sq
    cols["vsn"] = 0.35 + np.where(late, 1e-3, -1e-3) - sq
    cols["vcmi"] = np.full_like(t, 0.35)
    for k, a in harm:
        cols["vod"] = cols["vod"] + a * np.sin(2 * np.pi * k * 1e3 * t + 0.7 * k)
    cols["voutp"] = 0.6 + 0.45 * np.sin(2 * np.pi * 1e3 * t)
    cols["voutn"] = 0.55 - 0.4 * np.sin(2 * np.pi * 1e3 * t)
    if drop:
        del cols[drop]
    write_dat(tmp_path / "gain.dat", cols, fmt=fmt)
    return tmp_path


NS = 1e-9


@pytest.mark.parametrize("sn, sp, want", [
    # overlaps 1 and 3 ns on quad_n, gap 2 / overlap 1 ns on quad_p
    ([1 * NS, 3 * NS], [-2 * NS, 1 * NS], (1, 3, 0, 0, 1, 2)),
    # the same values in the other order
    ([3 * NS, 1 * NS], [1 * NS, -2 * NS], (1, 3, 0, 0, 1, 2)),
    # a gap of 2 ns on quad_n against an overlap of 2 ns on quad_p (a swapped edge)
    ([-2 * NS], [2 * NS], (0, 0, 2, 2, 2, 0)),
    # one short overlap among many
    ([2 * NS] * 37 + [0.5 * NS] + [2 * NS] * 30, [2 * NS], (0.5, 2, 0, 2, 2, 0)),
])
def test_gain_known(tmp_path, sn, sp, want):
    r = gain.main(["--dir", str(gain_case(tmp_path, sn, sp)), "--periods", "1"])
    assert r["gain_db"] == pytest.approx(40.0, abs=1e-4)
    assert r["vin_mv"] == pytest.approx(3.0, rel=1e-4)
    assert r["vout_mv"] == pytest.approx(300.0, rel=1e-4)
    assert r["phase_deg"] == pytest.approx(0.0, abs=0.01)
    names = ("tov_n_min_ns", "tov_n_max_ns", "gap_n_max_ns",
             "tov_p_min_ns", "tov_p_max_ns", "gap_p_max_ns")
    got = tuple(r[n] for n in names)
    assert got == pytest.approx(want, abs=1e-4), dict(zip(names, got))
    assert r["dip_fold_mv"] == pytest.approx(12.0, abs=1e-3)
    assert r["gain_bridge_db"] == pytest.approx(40.0 + 20 * math.log10(0.992), abs=1e-3)
    assert r["vsrc_mv"] == pytest.approx(3.0 / 0.992, rel=1e-4)
    assert r["sum_cm_mv"] == pytest.approx(2.0, abs=0.02)
    assert r["sum_dm_mv"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("dips", [(5e-3, 12e-3), (12e-3, 5e-3)])
def test_gain_dip_worst_of_both_nodes(tmp_path, dips):
    r = gain.main(["--dir", str(gain_case(tmp_path, [2 * NS], [2 * NS], dips=dips))])
    assert r["dip_fold_mv"] == pytest.approx(12.0, abs=1e-3)


def test_gain_transitions_cut_by_the_window(tmp_path):
    # transitions at 1 ms and 2 ms straddle the window's ends: only whole ones count, so the
    # 4 ns overlaps and gaps are not read as 2 ns
    d = gain_case(tmp_path, [4 * NS], [-4 * NS], t_first=5e-6)
    r = gain.main(["--dir", str(d)])
    assert (r["tov_n_min_ns"], r["tov_n_max_ns"]) == pytest.approx((4, 4), abs=1e-4)
    assert (r["tov_p_max_ns"], r["gap_p_max_ns"]) == pytest.approx((0, 4), abs=1e-4)


def test_gain_inverted_reads_180(tmp_path):
    r = gain.main(["--dir", str(gain_case(tmp_path, [2 * NS], [2 * NS], vod_sign=-1.0))])
    assert r["gain_db"] == pytest.approx(40.0, abs=1e-4)
    assert -180 < r["phase_deg"] <= 180
    assert abs(abs(r["phase_deg"]) - 180) < 0.01


def test_gain_cli_two_periods_and_signoff_dir(tmp_path):
    d = gain_case(tmp_path, [1 * NS, 3 * NS], [-2 * NS], fmt="% .8e ")
    r = cli("gain", "--periods", "2", "--fsig", "1e3", "--fchop", "1e5", env_dir=d)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert list(f) == ["gain_db", "vin_mv", "vout_mv", "phase_deg", "gain_bridge_db",
                       "vsrc_mv", "h2_dbc", "h3_dbc", "thd_db", "outp_min_v", "outp_max_v",
                       "outn_min_v", "outn_max_v", "sum_cm_mv", "sum_dm_mv", "tov_n_min_ns",
                       "tov_n_max_ns", "gap_n_max_ns", "tov_p_min_ns", "tov_p_max_ns",
                       "gap_p_max_ns", "dip_fold_mv"]
    assert f["gain_db"] == pytest.approx(40.0, abs=1e-3)
    # 8 digits of time at 2 ms resolve 10 ps
    assert (f["tov_n_min_ns"], f["tov_n_max_ns"]) == pytest.approx((1, 3), abs=0.03)
    assert f["gap_p_max_ns"] == pytest.approx(2, abs=0.03) and f["tov_p_max_ns"] == 0


def test_gain_on_real_ngspice_output(tmp_path):
    """An RC low-pass (omega RC = 0.1 at 1 kHz) and pulse gates of known overlap, simulated by
    ngspice with adaptive steps: gain -10 log10(1.01) dB, phase -atan(0.1)."""
    (tmp_path / "gain.cir").write_text("""gain.py check on ngspice output
Vid vid 0 sin(0 3m 1k)
R1 vid vod 1k
C1 vod 0 15.91549431n
Vg1n g1n 0 pulse(0 0.6 0 1n 1n 4.999u 10u)
Vg2n g2n 0 pulse(0 0.6 4.999u 1n 1n 5.003u 10u)
Vg1p g1p 0 pulse(1.2 0.6 0 1n 1n 4.999u 10u)
Vg2p g2p 0 pulse(1.2 0.6 5.001u 1n 1n 4.996u 10u)
Vvfa vfa 0 pulse(0.45 0.44 1.5m 1n 1n 10n 10m)
Vvfb vfb 0 dc 0.45
Vsrc vsrc 0 sin(0 6m 1k)
Vsp vsp 0 dc 0.352
Vsn vsn 0 dc 0.349
Vcmi vcmi 0 dc 0.35
Voutp voutp 0 sin(0.6 0.3 1k)
Voutn voutn 0 sin(0.6 -0.2 1k)
.control
set wr_singlescale
set wr_vecnames
tran 100n 3m 0 1u
let vod = v(vod)
wrdata gain.dat vid vod g1n g2n g1p g2p vfa vfb vsrc vsp vsn vcmi voutp voutn
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "gain.cir"], cwd=tmp_path, capture_output=True,
                   timeout=60, check=True)
    r = gain.main(["--dir", str(tmp_path), "--periods", "2"])
    assert r["gain_db"] == pytest.approx(-10 * math.log10(1.01), abs=1e-4)
    assert r["phase_deg"] == pytest.approx(-math.degrees(math.atan(0.1)), abs=1e-3)
    assert r["gain_bridge_db"] == pytest.approx(-10 * math.log10(1.01) - 20 * math.log10(2),
                                                abs=1e-4)
    assert (r["sum_cm_mv"], r["sum_dm_mv"]) == pytest.approx((0.5, 3.0), abs=1e-6)
    # g2n on 4.9995..10.0035 us against g1n 0.0005..5.0005: overlaps 1 and 3 ns;
    # g2p on 5.0015..9.9985 us: gaps 1 and 2 ns
    assert (r["tov_n_min_ns"], r["tov_n_max_ns"], r["gap_n_max_ns"]) == \
        pytest.approx((1, 3, 0), abs=0.01)
    assert (r["tov_p_min_ns"], r["tov_p_max_ns"], r["gap_p_max_ns"]) == \
        pytest.approx((0, 0, 2), abs=0.01)
    assert r["dip_fold_mv"] == pytest.approx(10, abs=0.01)  # the fold node's 10 mV dip
    assert (r["outp_min_v"], r["outp_max_v"], r["outn_min_v"], r["outn_max_v"]) == \
        pytest.approx((0.3, 0.9, 0.4, 0.8), abs=1e-4)
    assert r["thd_db"] < -80  # a linear RC


def test_gain_failures(tmp_path):
    must_fail("gain", "--dir", tmp_path, match="not found")
    must_fail("gain", match="SIGNOFF_DIR")  # no --dir and no $SIGNOFF_DIR
    gain_case(tmp_path, [2 * NS], [2 * NS], drop="g2p")
    must_fail("gain", "--dir", tmp_path, match="no column 'g2p'")

    gain_case(tmp_path, [2 * NS], [2 * NS])
    must_fail("gain", "--dir", tmp_path, "--periods", "3", match="shorter than the window")
    must_fail("gain", "--dir", tmp_path, "--fchop", "1.5e3", match="not a whole number")
    lines = (tmp_path / "gain.dat").read_text().splitlines()
    (tmp_path / "gain.dat").write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    must_fail("gain", "--dir", tmp_path, match="fields")
    bad = lines[:]
    bad[100] = bad[100].replace(bad[100].split()[2], "nan", 1)
    (tmp_path / "gain.dat").write_text("\n".join(bad) + "\n")
    must_fail("gain", "--dir", tmp_path, match="non-finite")


@pytest.mark.parametrize("harm", [
    ((2, 3e-3), (3, 0.3e-3), (5, 0.6e-3), (6, 30e-3)),
    ((2, 0.3e-3), (3, 3e-3), (4, 0.6e-3), (7, 30e-3)),
])
def test_gain_harmonics_known(tmp_path, harm):
    # vod's fundamental is 300 mV; harmonics 6 and 7 lie outside 2..5 and must not count
    r = gain.main(["--dir", str(gain_case(tmp_path, [2 * NS], [2 * NS], harm=harm))])
    a = dict(harm)
    assert r["h2_dbc"] == pytest.approx(20 * math.log10(a[2] / 0.3), abs=0.01)
    assert r["h3_dbc"] == pytest.approx(20 * math.log10(a[3] / 0.3), abs=0.01)
    inband = sum(v * v for k, v in harm if k <= 5)
    assert r["thd_db"] == pytest.approx(10 * math.log10(inband / 0.09), abs=0.01)
    assert r["gain_db"] == pytest.approx(40.0, abs=1e-3)
    # outp and outn swing apart, so a swapped pair reads wrong
    assert (r["outp_min_v"], r["outp_max_v"], r["outn_min_v"], r["outn_max_v"]) == \
        pytest.approx((0.15, 1.05, 0.15, 0.95), abs=1e-6)


def test_gain_harmonics_floor_and_failures(tmp_path):
    t = grid(1e-3, 0.05e-6, 0.5e-6, seed=11, extra=tri_corners(FCHOP, 1e-3))
    pure = 0.3 * np.sin(2 * np.pi * 1e3 * t) + triangle(t, FCHOP, 0.02)
    h2, h3, thd = gain.harmonics(t, pure, 1e3, 0.0, 1e-3)
    assert max(h2, h3, thd) < -100  # the chopping triangle is no harmonic of 1 kHz
    with pytest.raises(waves.MeasError, match="no fundamental"):
        gain.harmonics(t, 0 * t, 1e3, 0.0, 1e-3)
    with pytest.raises(waves.MeasError, match="not a whole number"):
        gain.harmonics(t, pure, 1e3, 0.0, 0.75e-3)
    gain_case(tmp_path, [2 * NS], [2 * NS], drop="voutn")
    must_fail("gain", "--dir", tmp_path, match="no column 'voutn'")


def test_gain_no_transition(tmp_path):
    d = gain_case(tmp_path, [2 * NS], [2 * NS])
    data = waves.read_wrdata(str(d / "gain.dat"))
    data["g1p"] = np.full_like(data["time"], 1.2)  # quad_p gate stuck off
    write_dat(d / "gain.dat", {k: v for k, v in data.items() if k != "_path"})
    with pytest.raises(waves.MeasError, match="g1p swings"):
        gain.main(["--dir", str(d)])



# ---- QUADGAP --------------------------------------------------------------------------------

Q_PER = 2e-6  # chopping period of the quads' block bench
Q_SWAPS = 0.1e-6 + 0.5 * Q_PER * np.arange(5)  # q1 rises at 0.1, 2.1, 4.1 us
Q_END = 4.2e-6  # the last two periods hold the swaps at 1.1, 2.1 and 3.1 us whole
GAP_RATE = 3e-6 / 84e-15  # a fold node with no device on falls at ib / Cp (V/s)


def swap_node(t, levels, ext, sign, bump, gap=0.0):
    """A switched node: at swap k its level before, levels[k], is first pushed against `sign`
    by bump, then reaches levels[k] + sign ext[k] at 2 ns, moves on at GAP_RATE for `gap`,
    and returns to levels[k + 1] with 2 ns of time constant."""
    v = np.full_like(t, levels[0])
    for k, ts in enumerate(Q_SWAPS):
        lo, hi = levels[k], levels[k + 1]
        peak = lo + sign * (ext[k] + GAP_RATE * gap)
        t_peak = ts + 2 * NS + gap
        corner_t = ts + np.array([0.3 * NS, 1 * NS, 2 * NS, t_peak - ts])
        corner_v = np.array([lo, lo - sign * bump, lo + sign * ext[k], peak])
        on = (t >= ts) & (t <= t_peak)
        v[on] = np.interp(t[on], corner_t, corner_v)
        after = t > t_peak
        v[after] = hi + (peak - hi) * np.exp(-(t[after] - t_peak) / (2 * NS))
    return v


def quadgap_case(tmp_path, fold, load, gap=0.0, drop=None, fmt="% .15e "):
    """quad.dat with q1 swapping at Q_SWAPS (100 ps edges) and swap_node nodes: fold = (fa's
    dips, fb's) and load = (la's rises, lb's), one value a swap; each node's level alternates
    by 10 mV between the phases and carries an 80 mV bump the other way."""
    dense = [ts + np.linspace(-1 * NS, 40 * NS, 2001) for ts in Q_SWAPS]
    corners = np.concatenate([ts + np.array([-0.05, 0, 0.05, 0.3, 1, 2, 2 + gap / NS]) * NS
                              for ts in Q_SWAPS])
    t = np.union1d(grid(Q_END, 5 * NS, 20 * NS, seed=7), np.concatenate(dense + [corners]))
    q1 = np.zeros_like(t)
    for k, ts in enumerate(Q_SWAPS):
        q1 = np.where(t >= ts - 0.05 * NS, np.interp(t, [ts - 0.05 * NS, ts + 0.05 * NS],
                                                      [1.2 * (k % 2), 1.2 * (1 - k % 2)]), q1)
    cols = {"time": t, "v(q1)": q1}
    for names, exts, base, sign in ((("fa", "fb"), fold, 0.45, -1.0),
                                    (("la", "lb"), load, 1.0, 1.0)):
        levels = base + 0.01 * (np.arange(len(Q_SWAPS) + 1) % 2)
        for x, ext in zip(names, exts):
            cols[f"v({x})"] = swap_node(t, levels, ext, sign, 0.08, gap)
    if drop:
        del cols[drop]
    write_dat(tmp_path / "quad.dat", cols, fmt=fmt)
    return tmp_path


QG_ARGS = ["--fchop", "5e5", "--periods", "2", "--fold", "fa,fb", "--load", "la,lb"]
# Per swap at 0.1 .. 4.1 us; the first and last lie outside the judged swaps and are the largest
QG_FA = (0.3, 0.040, 0.060, 0.050, 0.3)
QG_FB = (0.3, 0.070, 0.030, 0.020, 0.3)
QG_LA = (0.3, 0.045, 0.035, 0.090, 0.3)
QG_LB = (0.3, 0.025, 0.055, 0.015, 0.3)


@pytest.mark.parametrize("swap", [False, True])
def test_quadgap_known(tmp_path, swap):
    """Worst excursion in the gap's direction a node, from the level before each swap; the
    bump the other way, the swaps outside the window and the level after do not count."""
    fold, load = (QG_FB, QG_FA), (QG_LB, QG_LA)
    if not swap:
        fold, load = fold[::-1], load[::-1]
    r = quadgap.main(["--dir", str(quadgap_case(tmp_path, fold, load))] + QG_ARGS)
    want = {"dip_fa_mv": 60, "dip_fb_mv": 70, "rise_la_mv": 90, "rise_lb_mv": 55}
    if swap:
        want = {"dip_fa_mv": 70, "dip_fb_mv": 60, "rise_la_mv": 55, "rise_lb_mv": 90}
    want.update(dip_fold_mv=70, rise_load_mv=90, n_swaps=3)
    assert r == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("gap_ns", [0.0, 0.1, 1.0])
def test_quadgap_sees_gap(tmp_path, gap_ns):
    """A fold node left with no device for gap_ns falls GAP_RATE gap_ns (3.57 mV in 0.1 ns)
    below what the coupling alone gives; the load nodes the same way up."""
    d = quadgap_case(tmp_path, (QG_FA, QG_FB), (QG_LA, QG_LB), gap=gap_ns * NS)
    r = quadgap.main(["--dir", str(d)] + QG_ARGS)
    extra = 1e3 * GAP_RATE * gap_ns * NS
    assert r["dip_fold_mv"] == pytest.approx(70 + extra, abs=1e-6)
    assert r["rise_load_mv"] == pytest.approx(90 + extra, abs=1e-6)


def test_quadgap_cli_and_kinds(tmp_path):
    d = quadgap_case(tmp_path, (QG_FA, QG_FB), (QG_LA, QG_LB), fmt="% .8e ")
    r = cli("quadgap", "--dir", d, "--fchop", "5e5", "--periods", "2", "--load", "lb")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == pytest.approx({"rise_lb_mv": 55, "rise_load_mv": 55,
                                               "n_swaps": 3}, abs=1e-4)


def test_quadgap_failures(tmp_path):
    must_fail("quadgap", "--dir", tmp_path, *QG_ARGS, match="not found")
    d = quadgap_case(tmp_path, (QG_FA, QG_FB), (QG_LA, QG_LB), drop="v(lb)")
    must_fail("quadgap", "--dir", d, *QG_ARGS, match="no column 'lb'")
    must_fail("quadgap", "--dir", d, "--fchop", "5e5", match="no node")
    must_fail("quadgap", "--dir", d, "--fold", "fa", "--fchop", "1e6", "--periods", "4",
              match="not 500 ns apart")
    must_fail("quadgap", "--dir", d, "--fold", "fa", "--fchop", "5e5", "--periods", "3",
              match="shorter than the window")
    must_fail("quadgap", "--dir", d, "--fold", "fa", "--fchop", "5e5", "--phase", "fb",
              match="no swap")
    lines = (d / "quad.dat").read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[1], "nan", 1)
    (d / "quad.dat").write_text("\n".join(lines) + "\n")
    must_fail("quadgap", "--dir", d, "--fold", "fa", "--fchop", "5e5", match="non-finite")


# ---- OFFSET ----------------------------------------------------------------------------------

def offset_case(tmp_path, v0, slope=0.0, t_end=0.5e-3, ripple=0.05):
    t = grid(t_end, 0.05e-6, 1.0e-6, seed=4, extra=tri_corners(FCHOP, t_end))
    vod = v0 + slope * t + triangle(t, FCHOP, ripple)
    write_dat(tmp_path / "offset.dat", {"time": t, "vod": vod})
    return tmp_path


@pytest.mark.parametrize("v0", [2e-3, -2e-3])
def test_offset_known(tmp_path, v0):
    # slope 1 V/s: the last 10 periods (100 us) sit 100 uV above the 10 before: settle 1 uV
    r = offset.main(["--dir", str(offset_case(tmp_path, v0, slope=1.0)), "--periods", "10"])
    t_end = 0.5e-3
    # the mean of the last 100 us and of the same window 5 us earlier: centres 450 and 445 us
    m1 = v0 + 1.0 * (t_end - 50e-6 - 2.5e-6)
    assert r["offset_uv"] == pytest.approx(1e6 * m1 / 100, abs=1e-6)
    assert r["settle_uv"] == pytest.approx(1.0, abs=1e-6)
    # triangle peaks at k x 10 us, troughs between: max at 500 us, min at 405 us
    assert r["ripple_mv"] == pytest.approx(100.0 + 0.095, abs=1e-6)


def square(t, f):
    """+1 in the first half of each period of f, -1 in the second."""
    return np.where((t * f) % 1.0 < 0.5, 1.0, -1.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_offset_decaying_square(tmp_path, sign):
    """A 300 mV square at f_chop decaying with tau = 350 us on 2 mV of offset (the start of a
    run whose summing nodes relax through Rb): a one-window mean reads ~ +-0.46 mV (+-4.6 uV at the
    input) off; the half-period-shifted pair of windows reads 2 mV within 0.1 uV (input)."""
    t_end, tau = 0.35e-3, 350e-6
    edges = np.arange(0, t_end * 2 * FCHOP + 1) / (2 * FCHOP)
    t = grid(t_end, 0.02e-6, 0.2e-6, seed=6,
             extra=np.concatenate((edges, edges + 1e-10, edges - 1e-10)))
    vod = 2e-3 + sign * 0.15 * np.exp(-t / tau) * square(t, FCHOP)
    write_dat(tmp_path / "offset.dat", {"time": t, "vod": vod})
    r = offset.main(["--dir", str(tmp_path), "--periods", "10"])
    assert r["offset_uv"] == pytest.approx(20.0, abs=0.1)
    one = waves.mean(t, vod, t_end - 100e-6, t_end)
    assert abs(1e6 * one / 100 - 20.0) > 3  # the plain mean is 4.6 uV off


def test_offset_gain_and_periods(tmp_path):
    d = offset_case(tmp_path, 3e-3)
    r = offset.main(["--dir", str(d), "--gain", "50", "--periods", "4"])
    assert r["offset_uv"] == pytest.approx(60.0, abs=1e-6)
    assert r["settle_uv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slope", [1.0, -2.0])
def test_offset_windows_apart(tmp_path, slope):
    # 3-period windows whose starts lie 10 periods apart: the drift over 100 us, as from two
    # 10-period windows side by side (1 uV at 1 V/s), in a 0.27 ms record
    d = offset_case(tmp_path, 2e-3, slope=slope, t_end=0.27e-3)
    r = offset.main(["--dir", str(d), "--periods", "3", "--spacing", "10"])
    m1 = 2e-3 + slope * (0.27e-3 - 15e-6 - 2.5e-6)
    assert r["offset_uv"] == pytest.approx(1e6 * m1 / 100, abs=1e-6)
    assert r["settle_uv"] == pytest.approx(abs(slope), abs=1e-6)
    near = offset.main(["--dir", str(d), "--periods", "3"])
    assert near["settle_uv"] == pytest.approx(0.3 * abs(slope), abs=1e-6)


def test_offset_failures(tmp_path):
    must_fail("offset", "--dir", tmp_path, match="not found")
    d = offset_case(tmp_path, 1e-3, t_end=0.15e-3)
    must_fail("offset", "--dir", d, "--periods", "10", match="shorter than the window")
    must_fail("offset", "--dir", d, "--periods", "3", "--spacing", "13",
              match="shorter than the window")  # 16.5 periods in 15
    must_fail("offset", "--dir", d, "--periods", "3", "--spacing", "2", match="overlap")
    t = grid(0.5e-3, 2e-6, 4e-6, seed=5)
    write_dat(d / "offset.dat", {"time": t, "vod": np.zeros_like(t)})
    must_fail("offset", "--dir", d, match="too few samples")
    write_dat(d / "offset.dat", {"time": t, "vout": np.zeros_like(t)})
    must_fail("offset", "--dir", d, match="no column 'vod'")
    (d / "offset.dat").write_text(" time vod\n 0 1\n 1e-6 2\n 2e-6\n")
    must_fail("offset", "--dir", d, match="fields")


# ---- PSRR ------------------------------------------------------------------------------------

def psrr_case(tmp_path, ftone, fread, psrr_db, t_end=1.5e-3):
    """vdd = 1.2 V + 10 mV at ftone; vod carries 100 x (10 mV / 10^(psrr/20)) at fread and a
    50 mV triangle at f_chop, and beside an alias 30 mV at ftone and 20 mV at f_chop - fread."""
    t = grid(t_end, 0.02e-6, 0.2e-6, seed=6, extra=tri_corners(FCHOP, t_end))
    a_out = 100 * 10e-3 / 10 ** (psrr_db / 20)
    w = lambda f: 2 * np.pi * f * t  # noqa: E731
    vdd = 1.2 + 10e-3 * np.sin(w(ftone) + 0.2)
    vod = a_out * np.sin(w(fread) - 1.0) + triangle(t, FCHOP, 0.05)
    if ftone != fread:
        vod += 0.03 * np.sin(w(ftone)) + 0.02 * np.sin(w(FCHOP - fread))
    write_dat(tmp_path / "psrr.dat", {"time": t, "vdd": vdd, "vod": vod})
    return tmp_path, t, vdd, vod


def whole_period_db(t, vdd, vod, ftone, fread, t1, length):
    """Rejection read by Fourier over whole periods of all the tones, the window ending at t1,
    averaged with the window half a chopping period earlier."""
    def shifted(y, f):
        return abs(sum(waves.phasor(t, y, f, t1 - length - s, t1 - s) for s in (0, 0.5e-5)))
    return 20 * math.log10(100 * shifted(vdd, ftone) / shifted(vod, fread))


def cut_record(d, t_end):
    data = waves.read_wrdata(str(d / "psrr.dat"))
    keep = data["time"] <= t_end * (1 + 1e-12)
    write_dat(d / "psrr.dat", {k: data[k][keep] for k in ("time", "vdd", "vod")})


@pytest.mark.parametrize("ftone, fread, db, length", [
    ("1e3", "1e3", 60.0, 1e-3),        # psrr_lf: the tone itself
    ("101e3", "1e3", 50.0, 1e-3),      # psrr_chop: f_chop + 1 kHz read at its 1 kHz alias
    ("101.5e3", "1.5e3", 45.0, 2e-3),  # f_chop + 1.5 kHz at 1.5 kHz
])
def test_psrr_known(tmp_path, ftone, fread, db, length):
    # The fit over 0.1 to 0.5 ms against the whole-period read of the same record's last whole
    # periods (a factor of 2 would read 6 dB off)
    d, t, vdd, vod = psrr_case(tmp_path, float(ftone), float(fread), db, t_end=0.1e-3 + length)
    whole = whole_period_db(t, vdd, vod, float(ftone), float(fread), t[-1], length)
    assert whole == pytest.approx(db, abs=0.01)
    cut_record(d, 0.5e-3)
    r = psrr.main(["--dir", str(d), "--ftone", ftone, "--fread", fread, "--fchop", "1e5",
                   "--window", "0.4e-3"])
    assert r["psrr_db"] == pytest.approx(whole, abs=0.03)
    assert r["vdd_tone_mv"] == pytest.approx(10.0, rel=1e-4)
    assert r["vin_equiv_uv"] == pytest.approx(1e4 / 10 ** (db / 20), rel=4e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_psrr_decaying_offset_and_ripple(tmp_path, sign):
    """A 60 dB reading on what the run's start leaves: a 0.2 mV kick decaying with tau = 10 us
    from 61 us, 100 uV of offset decaying with tau = 350 us on a 0.1 V/s drift, and a 50 mV
    triangle and a 20 mV square decaying with tau = 350 us at f_chop. The fit over 0.1 to 0.5
    ms reads 60 dB within 0.1 dB; the whole-period read over 0.5 to 1.5 ms within 0.2 dB."""
    t_end, tau = 1.5e-3, 350e-6
    edges = np.arange(0, t_end * 2 * FCHOP + 1) / (2 * FCHOP)
    t = grid(t_end, 0.02e-6, 0.2e-6, seed=8,
             extra=np.concatenate((edges, edges + 1e-10, edges - 1e-10)))
    vdd = 1.2 + 10e-3 * np.sin(2 * np.pi * 1e3 * t + 0.2)
    kick = np.where(t > 61e-6, np.exp(-(t - 61e-6) / 10e-6), 0.0)
    start = 0.2e-3 * kick + 100e-6 * np.exp(-t / tau) + 0.1 * t \
        + 0.02 * np.exp(-t / tau) * square(t, FCHOP)
    vod = 1e-3 * np.sin(2 * np.pi * 1e3 * t - 1.0) + triangle(t, FCHOP, 0.05) + sign * start
    write_dat(tmp_path / "psrr.dat", {"time": t, "vdd": vdd, "vod": vod})
    whole = whole_period_db(t, vdd, vod, 1e3, 1e3, t_end, 1e-3)
    assert whole == pytest.approx(60.0, abs=0.2)
    cut_record(tmp_path, 0.5e-3)
    r = psrr.main(["--dir", str(tmp_path), "--ftone", "1e3", "--fread", "1e3",
                   "--window", "0.4e-3"])
    assert r["psrr_db"] == pytest.approx(60.0, abs=0.1)

    # A drift of 0.1 V/s alone moves the tone's phasor by 1.9% in a fit without the slope
    keep = t <= 0.5e-3
    tk = t[keep]
    vk = 1e-3 * np.sin(2 * np.pi * 1e3 * tk) + 0.1 * tk
    inside = tk >= 0.1e-3
    a = np.stack([np.sin(2 * np.pi * 1e3 * tk), np.cos(2 * np.pi * 1e3 * tk), np.ones_like(tk)], 1)
    x, *_ = np.linalg.lstsq(a[inside], vk[inside], rcond=None)
    assert abs(complex(x[1], -x[0]) + 1e-3j) > 0.015e-3
    c = waves.tone_fit(tk, vk, 1e3, 0.1e-3, 0.5e-3, period=1e-5)
    assert abs(c + 1e-3j) < 1e-8


def test_psrr_failures(tmp_path):
    must_fail("psrr", "--dir", tmp_path, "--ftone", "1e3", "--fread", "1e3", "--window", "4e-4",
              match="not found")
    d, *_ = psrr_case(tmp_path, 101e3, 1e3, 50.0, t_end=0.5e-3)
    must_fail("psrr", "--dir", d, "--ftone", "101e3", "--fread", "1e3", "--window", "0.5e-3",
              match="shorter than the window")  # two chopping periods' averages before it
    must_fail("psrr", "--dir", d, "--ftone", "101e3", "--fread", "1e3", "--window", "0.3e-3",
              match="too short a part of a period")
    must_fail("psrr", "--dir", d, "--ftone", "101e3", "--fread", "1e3", match="--window")
    must_fail("psrr", "--dir", d, "--ftone", "101e3", "--fread", "1e3", "--fchop", "abc",
              "--window", "0.4e-3")
    data = waves.read_wrdata(str(d / "psrr.dat"))
    t = data["time"]
    write_dat(d / "psrr.dat", {"time": t, "vod": data["vod"]})
    must_fail("psrr", "--dir", d, "--ftone", "101e3", "--fread", "1e3", "--window", "0.4e-3",
              match="no column 'vdd'")
    coarse = np.linspace(0, 0.5e-3, 201)  # 2.5 us steps: 4 a chopping period
    write_dat(d / "psrr.dat", {"time": coarse, "vdd": np.interp(coarse, t, data["vdd"]),
                               "vod": np.interp(coarse, t, data["vod"])})
    must_fail("psrr", "--dir", d, "--ftone", "101e3", "--fread", "1e3", "--window", "0.4e-3",
              match="too few samples")
    write_dat(d / "psrr.dat", {"time": t, "vdd": 0 * t + 1.2, "vod": data["vod"]})
    must_fail("psrr", "--dir", d, "--ftone", "101e3", "--fread", "1e3", "--window", "0.4e-3",
              match="no tone")


# ---- NOISE -----------------------------------------------------------------------------------

# Captured ngspice 45 output of noise1 `print all`
RC_CASE = os.path.join(CASES, "meas_noise_fchop_rc.txt")    # ngspice 45, R + subckt R, D
PSP_CASE = os.path.join(CASES, "meas_noise_fchop_psp.txt")  # ngspice 45, sg13_lv_nmos + rppd
# h_iq / h_vin = 1 / gm1: with no dead time the quads' terms read as the current over gm1
QUAD = {"gm1": 200e-6, "fchop": 1e5, "h_vin": 100.0, "h_iq": 5e5, "cp_fa": 300e-15, "cp_fb": 100e-15, "cp_la": 200e-15,
        "cp_lb": 50e-15, "g0_fa": 1e-6, "g0_fb": 0.3e-6, "g0_la": 0.5e-6, "g0_lb": 2e-6}


def noise_case(tmp_path, case=RC_CASE, quad=None, vn_rising=False, text=None):
    shutil.copy(case, tmp_path / "noise_fchop.txt")
    if text is not None:
        (tmp_path / "noise_fchop.txt").write_text(text)
    q = QUAD if quad is None else quad
    (tmp_path / "quad.txt").write_text("".join(f"{k} = {v:.9g}\n" for k, v in q.items()))
    f = np.logspace(0, 4, 41)
    if vn_rising:  # worst at the top of the band
        vn_qn, vn_qp = 2e-6 * np.sqrt(f / 1e4), 3e-6 * (f / 1e4)
    else:          # worst at 1 Hz (flicker)
        vn_qn, vn_qp = 2e-6 / np.sqrt(f) + 10e-9, 3e-6 / f + 5e-9
    write_dat(tmp_path / "quad_vn.dat", {"frequency": f, "vn_qn": vn_qn, "vn_qp": vn_qp},
              scale="frequency")
    return tmp_path, f, vn_qn, vn_qp


def expected_quads(f, vn_qn, vn_qp, inoise):
    """Indirect 2 fchop Cp Vn / gm1 and direct g0 Vn / (2 gm1) terms of each node, written out
    apart from the script: a node's two terms add linearly, the nodes in power."""
    k = 2 * QUAD["fchop"] / QUAD["gm1"]
    vn = {"fa": vn_qn, "fb": vn_qn, "la": vn_qp, "lb": vn_qp}
    ind = {x: k * QUAD[f"cp_{x}"] * vn[x] for x in vn}
    dirt = {x: QUAD[f"g0_{x}"] * vn[x] / (2 * QUAD["gm1"]) for x in vn}
    per = {x: max(ind[x] + dirt[x]) for x in vn}
    sq = sum((ind[x] + dirt[x]) ** 2 for x in vn)
    tot = np.sqrt(inoise ** 2 + sq)
    return per, max(tot), max(np.sqrt(sq)), ({x: max(v) for x, v in ind.items()},
                                             {x: max(v) for x, v in dirt.items()})


@pytest.mark.parametrize("rising", [False, True])
def test_noise_known_rc(tmp_path, rising):
    d, f, vn_qn, vn_qp = noise_case(tmp_path, vn_rising=rising)
    r = noise.main(["--tdead", "0", "--dir", str(d), "--group", "diode=^d\\.", "--group", "bridge=^rd$"])
    g = 3.053917e-09 / 2.995435e-08  # onoise / inoise of the capture
    assert r["noise_diode_nv"] == pytest.approx(1e9 * 2.726014e-09 / g, rel=1e-6)
    assert r["noise_bridge_nv"] == pytest.approx(1e9 * 4.150860e-10 / g, rel=1e-6)
    assert r["noise_other_nv"] == pytest.approx(1e9 * 1.312617e-09 / g, rel=1e-6)
    assert r["noise_fchop_nv"] == pytest.approx(29.95435, rel=1e-6)
    per, tot, quads, (ind, dirt) = expected_quads(f, vn_qn, vn_qp, 2.995435e-08)
    for x in ("fa", "fb", "la", "lb"):
        assert r[f"noise_quad_{x}_nv"] == pytest.approx(1e9 * per[x], rel=1e-9)
        assert r[f"noise_quad_ind_{x}_nv"] == pytest.approx(1e9 * ind[x], rel=1e-9)
        assert r[f"noise_quad_dir_{x}_nv"] == pytest.approx(1e9 * dirt[x], rel=1e-9)
        assert r[f"g0_{x}_us"] == pytest.approx(1e6 * QUAD[f"g0_{x}"], rel=1e-9)
    # at 1 Hz, fa: indirect 2e5 x 300f x 2.01u / 200u = 0.603 nV, direct 1u x 2.01u / 400u
    # = 5.025 nV (a factor 2 in either formula moves this)
    if not rising:
        assert r["noise_quad_ind_fa_nv"] == pytest.approx(0.603, rel=1e-3)
        assert r["noise_quad_dir_fa_nv"] == pytest.approx(5.025, rel=1e-3)
        assert r["noise_quad_fa_nv"] == pytest.approx(5.628, rel=1e-3)
    assert r["noise_quads_nv"] == pytest.approx(1e9 * quads, rel=1e-9)
    assert r["noise_nv"] == pytest.approx(1e9 * tot, rel=1e-9)
    assert (r["cp_fa_ff"], r["cp_fb_ff"], r["cp_la_ff"], r["cp_lb_ff"], r["gm1_us"]) == \
        pytest.approx((300, 100, 200, 50, 200), rel=1e-9)


def test_noise_psp_components_and_first_match(tmp_path):
    """PSP and r3_cmc components carry spaces and a repeated name (_flicker twice): ignored.
    A device goes to the first group that matches: with xota first, xm1 gets nothing."""
    d, *_ = noise_case(tmp_path, case=PSP_CASE)
    g = 5.322732e-08 / 5.080261e-08
    r = noise.main(["--tdead", "0", "--dir", str(d), "--group", "mos=xm1", "--group", "res=xota"])
    assert r["noise_mos_nv"] == pytest.approx(1e9 * 5.268965e-08 / g, rel=1e-6)
    assert r["noise_res_nv"] == pytest.approx(1e9 * 7.546406e-09 / g, rel=1e-6)
    assert r["noise_other_nv"] == 0.0
    with pytest.raises(waves.MeasError, match="mos match no device"):
        noise.main(["--tdead", "0", "--dir", str(d), "--group", "res=xota", "--group", "mos=xm1"])


def test_noise_cli_names(tmp_path):
    d, *_ = noise_case(tmp_path)
    r = cli("noise", "--tdead", "0", "--dir", d, "--group", "diode=^d\\.")
    assert r.returncode == 0, r.stderr
    assert list(figures(r.stdout)) == [
        "noise_diode_nv", "noise_other_nv", "noise_fchop_nv",
        *[f"noise_quad_{k}{x}_nv" for x in ("fa", "fb", "la", "lb") for k in ("ind_", "dir_", "")],
        "noise_quads_nv", "noise_nv",
        *[f"{k}_{x}_{u}" for x in ("fa", "fb", "la", "lb") for k, u in (("cp", "ff"), ("g0", "us"))],
        "gm1_us", "quad_factor_ref", "quad_factor_dead"]


def test_noise_split_thermal_flicker(tmp_path):
    """The PSP capture: xm1's total 5.268965e-08 with flicker 5.232708e-08 (its second
    _flicker line; the first is 0): thermal = sqrt(total^2 - flicker^2), both over the gain."""
    d, *_ = noise_case(tmp_path, case=PSP_CASE)
    g = 5.322732e-08 / 5.080261e-08
    r = noise.main(["--tdead", "0", "--dir", str(d), "--split", "xm1"])
    fl = 5.232708e-08 / g
    th = math.sqrt(5.268965e-08 ** 2 - 5.232708e-08 ** 2) / g
    assert r["noise_dev_ota_m1_flicker_nv"] == pytest.approx(1e9 * fl, rel=1e-6)
    assert r["noise_dev_ota_m1_thermal_nv"] == pytest.approx(1e9 * th, rel=1e-6)
    assert not any(k.startswith("noise_dev_ota_r1") for k in r)  # not matched
    r = noise.main(["--tdead", "0", "--dir", str(d), "--split", "xota"])  # the resistor has no flicker line
    assert r["noise_dev_ota_r1_flicker_nv"] == 0.0
    assert r["noise_dev_ota_r1_thermal_nv"] == pytest.approx(1e9 * 7.546406e-09 / g, rel=1e-6)
    with pytest.raises(waves.MeasError, match="matches no device"):
        noise.main(["--tdead", "0", "--dir", str(d), "--split", "nothing_here"])
    with pytest.raises(waves.MeasError, match="bad regex"):
        noise.main(["--tdead", "0", "--dir", str(d), "--split", "(unclosed"])


def test_device_label():
    assert noise.device_label("n.xdut.xota.xm_in_p.nsg13_lv_pmos") == "ota_in_p"
    assert noise.device_label("n.xdut.xqn.xm_qn_ap.nsg13_lv_nmos") == "qn_qn_ap"
    # an extracted cell's devices and the resistors that tie its substrate stay apart
    assert noise.device_label("n.xdut.xqp.x10.nsg13_lv_pmos") == "qp_10"
    assert noise.device_label("r.xdut.xqp.rsubstrate") == "qp_rsubstrate"
    assert noise.device_label("r.xdut.xqp.rfloat0") == "qp_rfloat0"
    with pytest.raises(waves.MeasError, match="no instance path"):
        noise.device_label("rd")


def test_noise_offset_terms(tmp_path):
    """With Vos in place of Vn: fa indirect 2 x 1e5 x 300f x 3m / 200u = 0.9 uV, direct
    1u x 3m / 400u = 7.5 uV; lb (2 mV on quad_p) direct 2u x 2m / 400u = 10 uV."""
    d, *_ = noise_case(tmp_path)
    r = noise.main(["--tdead", "0", "--dir", str(d), "--vos-qn", "3e-3", "--vos-qp", "2e-3"])
    assert r["offset_ind_fa_uv"] == pytest.approx(0.9, rel=1e-9)
    assert r["offset_dir_fa_uv"] == pytest.approx(7.5, rel=1e-9)
    assert r["offset_dir_lb_uv"] == pytest.approx(10.0, rel=1e-9)
    assert r["offset_ind_lb_uv"] == pytest.approx(2 * 1e5 * 50e-15 * 2e-3 / 200e-6 * 1e6, rel=1e-9)
    nodes = [r[f"offset_ind_{x}_uv"] + r[f"offset_dir_{x}_uv"] for x in ("fa", "fb", "la", "lb")]
    assert r["offset_quads_uv"] == pytest.approx(math.sqrt(sum(v * v for v in nodes)), rel=1e-9)
    # swapping the two pairs' Vos changes the figure (quad_n's on fa/fb, quad_p's on la/lb)
    r2 = noise.main(["--tdead", "0", "--dir", str(d), "--vos-qn", "2e-3", "--vos-qp", "3e-3"])
    assert r2["offset_dir_fa_uv"] == pytest.approx(5.0, rel=1e-9)
    assert r2["offset_dir_lb_uv"] == pytest.approx(15.0, rel=1e-9)
    with pytest.raises(waves.MeasError, match="go together"):
        noise.main(["--tdead", "0", "--dir", str(d), "--vos-qn", "3e-3"])
    with pytest.raises(waves.MeasError, match="must be > 0"):
        noise.main(["--tdead", "0", "--dir", str(d), "--vos-qn=-3e-3", "--vos-qp", "2e-3"])


@pytest.mark.parametrize("order", ["as_is", "fold_swapped", "cp_swapped"])
def test_noise_quad_terms_per_node(tmp_path, order):
    """Vos 3 mV on quad_n, 2 mV on quad_p, in uV: fa 0.9 + 7.5 = 8.4, fb 0.3 + 2.25 = 2.55,
    la 0.4 + 2.5 = 2.9, lb 0.1 + 10 = 10.1; the nodes in power 13.69243 (the eight terms in power
    would give 12.98586). Swapping fa's and fb's values swaps their sums; swapping their Cp alone
    pairs each indirect term with the other direct term: fa 0.3 + 7.5, fb 0.9 + 2.25."""
    quad = dict(QUAD)
    sums = {"fa": 8.4, "fb": 2.55, "la": 2.9, "lb": 10.1}
    if order == "fold_swapped":
        for k in ("cp", "g0"):
            quad[f"{k}_fa"], quad[f"{k}_fb"] = QUAD[f"{k}_fb"], QUAD[f"{k}_fa"]
        sums["fa"], sums["fb"] = 2.55, 8.4
    elif order == "cp_swapped":
        quad["cp_fa"], quad["cp_fb"] = QUAD["cp_fb"], QUAD["cp_fa"]
        sums["fa"], sums["fb"] = 7.8, 3.15
    d, *_ = noise_case(tmp_path, quad=quad)
    r = noise.main(["--tdead", "0", "--dir", str(d), "--vos-qn", "3e-3", "--vos-qp", "2e-3"])
    for x, v in sums.items():
        assert r[f"offset_ind_{x}_uv"] + r[f"offset_dir_{x}_uv"] == pytest.approx(v, rel=1e-9)
    total = math.sqrt(sum(v * v for v in sums.values()))
    assert r["offset_quads_uv"] == pytest.approx(total, rel=1e-9)
    if order != "cp_swapped":
        assert r["offset_quads_uv"] == pytest.approx(13.69243, rel=1e-6)
    # The noise figures pair the terms the same way, node by node; every node's worst is at 1 Hz
    for x in sums:
        assert r[f"noise_quad_{x}_nv"] == pytest.approx(
            r[f"noise_quad_ind_{x}_nv"] + r[f"noise_quad_dir_{x}_nv"], rel=1e-9)
    nodes = [r[f"noise_quad_{x}_nv"] for x in sums]
    assert r["noise_quads_nv"] == pytest.approx(math.sqrt(sum(v * v for v in nodes)), rel=1e-9)


def test_noise_referred_through_the_circuit(tmp_path):
    """h_iq = 1.21 / gm1 x h_vin and a 312.5 ns dead time at 100 kHz: every quad term is the
    current over gm1 times 1.21 / (1 - 0.0625) = 1.29067."""
    d, f, vn_qn, vn_qp = noise_case(tmp_path, quad=dict(QUAD, h_iq=1.21 * 5e5))
    r = noise.main(["--tdead", "312.5e-9", "--dir", str(d), "--vos-qn", "3e-3", "--vos-qp",
                    "2e-3"])
    assert r["quad_factor_ref"] == pytest.approx(1.21, rel=1e-9)
    assert r["quad_factor_dead"] == pytest.approx(1 / 0.9375, rel=1e-9)
    per, tot, quads, _ = expected_quads(f, vn_qn, vn_qp, 2.995435e-08)
    assert r["noise_quads_nv"] == pytest.approx(1e9 * quads * 1.290667, rel=1e-6)
    assert r["offset_dir_fa_uv"] == pytest.approx(7.5 * 1.290667, rel=1e-6)
    assert r["noise_quad_ind_fa_nv"] == pytest.approx(0.603 * 1.290667, rel=1e-3)
    with pytest.raises(waves.MeasError, match="dead time"):
        noise.main(["--tdead", "5e-6", "--dir", str(d)])  # 2 tdead fchop = 1
    with pytest.raises(waves.MeasError, match="dead time"):
        noise.main(["--tdead=-1e-9", "--dir", str(d)])
    must_fail("noise", "--dir", d, match="tdead")  # the dead time must be given
    d, *_ = noise_case(tmp_path, quad={k: v for k, v in QUAD.items() if k != "h_iq"})
    with pytest.raises(waves.MeasError, match="missing h_iq"):
        noise.main(["--tdead", "0", "--dir", str(d)])
    d, *_ = noise_case(tmp_path, quad=dict(QUAD, h_vin=0.0))
    with pytest.raises(waves.MeasError, match="h_vin > 0"):
        noise.main(["--tdead", "0", "--dir", str(d)])


REFERRAL_DECK = """quad referral check: Cin, Cfb, Cp on a summing node, an integrating OTA
vin in 0 dc 0 ac {ac_in}
cin in s 20p
cfb out s 0.2p
cp s 0 {cp}
rb s 0 15meg
g1 o 0 s 0 200u
co o 0 1p
ro o 0 1g
iq 0 o dc 0 ac {ac_iq}
e1 out 0 o 0 1
.control
ac lin 1 100k 100k
let h = abs(v(out))
print h
.endc
.end
"""


def referral_run(tmp_path, cp, ac_in, ac_iq):
    (tmp_path / "ref.cir").write_text(REFERRAL_DECK.format(cp=cp, ac_in=ac_in, ac_iq=ac_iq))
    out = subprocess.run(["ngspice", "-b", "ref.cir"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60, check=True).stdout
    vals = [float(x.split("=")[1]) for x in out.splitlines() if x.strip().startswith("h =")]
    assert len(vals) == 1, out
    return vals[0]


@pytest.mark.parametrize("cps", [("4p", "8p"), ("8p", "4p")])
def test_noise_quads_follow_cp_sum(tmp_path, cps):
    """The transfers come from ngspice runs of a loop with Cin 20 pF, Cfb 0.2 pF and gm1 200 uS:
    doubling Cp_sum from 4 to 8 pF raises the quads' part by (20.2 + 8) / (20.2 + 4) = 1.16529
    (and lowering it, by the inverse); quad_factor_ref reads (Cin + Cfb + Cp) / Cin."""
    got = {}
    for cp in cps:
        h_vin = referral_run(tmp_path, cp, 1, 0)
        h_iq = referral_run(tmp_path, cp, 0, 1)
        (tmp_path / cp).mkdir()
        d, *_ = noise_case(tmp_path / cp, quad=dict(QUAD, h_vin=h_vin, h_iq=h_iq))
        got[cp] = noise.main(["--tdead", "0", "--dir", str(d)])
    c = {"4p": 4e-12, "8p": 8e-12}
    for cp in cps:
        assert got[cp]["quad_factor_ref"] == pytest.approx((20.2e-12 + c[cp]) / 20e-12, rel=1e-4)
    ratio = got[cps[1]]["noise_quads_nv"] / got[cps[0]]["noise_quads_nv"]
    want = (20.2e-12 + c[cps[1]]) / (20.2e-12 + c[cps[0]])
    assert ratio == pytest.approx(want, rel=1e-4)


def _rc_lines():
    with open(RC_CASE) as fh:
        return fh.read().splitlines()


@pytest.mark.parametrize("edit, msg", [
    (lambda L: [x for x in L if not x.startswith("onoise_r.xb.r2")], "RSS"),    # device lost
    (lambda L: L + ["onoise_rd = 4.150860e-10"], "appears twice"),              # doubled
    (lambda L: L + ["onoise_extra = 1e-9"], "RSS"),                              # too much
    (lambda L: L[:3] + ["onoise_rd 4.150860e-10"] + L[3:], "not 'name = value'"),
    (lambda L: L[:3] + ["onoise_x = abc"] + L[3:], "unparsable"),
    (lambda L: L[:3] + ["onoise_x = nan"] + L[3:], "non-finite"),
    (lambda L: ["Index   frequency"] + L, "not 'name = value'"),                 # a heading
    (lambda L: L + ["vnoise = 1e-9"], "unexpected vector"),
    (lambda L: [x for x in L if not x.startswith("inoise")], "inoise_spectrum"),
])
def test_noise_garbled_fchop(tmp_path, edit, msg):
    d, *_ = noise_case(tmp_path, text="\n".join(edit(_rc_lines())) + "\n")
    with pytest.raises(waves.MeasError, match=msg):
        noise.main(["--tdead", "0", "--dir", str(d)])


def test_noise_blank_lines_are_skipped(tmp_path):
    d, *_ = noise_case(tmp_path, text="\n" + "\n\n".join(_rc_lines()) + "\n\n")
    assert noise.main(["--tdead", "0", "--dir", str(d)])["noise_other_nv"] > 0


def test_noise_failures(tmp_path):
    d, *_ = noise_case(tmp_path, quad={k: v for k, v in QUAD.items() if k != "cp_lb"})
    with pytest.raises(waves.MeasError, match="missing cp_lb"):
        noise.main(["--tdead", "0", "--dir", str(d)])
    d, *_ = noise_case(tmp_path, quad={k: v for k, v in QUAD.items() if k != "g0_la"})
    with pytest.raises(waves.MeasError, match="missing g0_la"):
        noise.main(["--tdead", "0", "--dir", str(d)])
    d, *_ = noise_case(tmp_path, quad=dict(QUAD, g0_fb=-1e-7))
    with pytest.raises(waves.MeasError, match="g0 >= 0"):
        noise.main(["--tdead", "0", "--dir", str(d)])
    d, *_ = noise_case(tmp_path, quad=dict(QUAD, fchop=2e5))
    with pytest.raises(waves.MeasError, match="quad.txt fchop"):
        noise.main(["--tdead", "0", "--dir", str(d)])
    d, *_ = noise_case(tmp_path)
    with pytest.raises(waves.MeasError, match="match no device"):
        noise.main(["--tdead", "0", "--dir", str(d), "--group", "mos=nsg13"])
    with pytest.raises(waves.MeasError, match="reserved"):
        noise.main(["--tdead", "0", "--dir", str(d), "--group", "other=rd"])
    f = np.logspace(1, 4, 10)  # starts at 10 Hz: band not covered
    write_dat(d / "quad_vn.dat", {"frequency": f, "vn_qn": f, "vn_qp": f}, scale="frequency")
    with pytest.raises(waves.MeasError, match="do not cover"):
        noise.main(["--tdead", "0", "--dir", str(d)])
    write_dat(d / "quad_vn.dat", {"frequency": [1, 1e4], "vn_qn": [1e-9, 1e-9]},
              scale="frequency")
    with pytest.raises(waves.MeasError, match="no column 'vn_qp'"):
        noise.main(["--tdead", "0", "--dir", str(d)])
    os.remove(d / "quad_vn.dat")
    must_fail("noise", "--tdead", "0", "--dir", d, match="not found")


# ---- STARTUP ---------------------------------------------------------------------------------

VCM = 0.54  # VDD/2 at 1.08 V: not the 0.6 V of the typical supply
T_CHOP = 1 / FCHOP


def exp_settle(a, tau, band, period=T_CHOP):
    """Time at which the one-period moving average of a exp(-t / tau) falls to band:
    a (tau / P) (exp(P / tau) - 1) exp(-t / tau) = band."""
    return tau * math.log(a * tau / period * (math.exp(period / tau) - 1) / band)


def startup_case(tmp_path, a_cm, tau_cm, a_dm, tau_dm, t_end=1e-3, kick=None, t0=0.0,
                 cm_end=0.0, vcmo=VCM):
    """Outputs settling exponentially onto VCM (+ cm_end), the target column vcmo = the given
    value, steady (it ramps with the supply in the first microseconds of a real run)."""
    t = grid(t_end, 0.05e-6, 0.5e-6, seed=7, extra=tri_corners(FCHOP, t_end)) + t0
    cm = VCM - a_cm * np.exp(-t / tau_cm) + cm_end
    if kick:  # a second disturbance (t_k, a, tau) on the common mode
        tk, ak, tauk = kick
        cm = cm + np.where(t > tk, ak * np.exp(-(t - tk) / tauk), 0.0)
    dm = a_dm * np.exp(-t / tau_dm) + triangle(t, FCHOP, 0.1)
    write_dat(tmp_path / "startup.dat", {
        "time": t, "voutp": cm + dm / 2, "voutn": cm - dm / 2,
        "vsp": 0.30 + triangle(t, FCHOP, 0.01), "vsn": 0.25 - triangle(t, FCHOP, 0.01),
        "vcmo": np.full_like(t, vcmo)})
    return tmp_path


@pytest.mark.parametrize("a_cm, tau_cm, a_dm, tau_dm", [
    (0.5, 100e-6, 0.8, 60e-6),   # common mode settles last
    (0.5, 60e-6, 0.8, 100e-6),   # differential settles last
])
def test_startup_known(tmp_path, a_cm, tau_cm, a_dm, tau_dm):
    d = startup_case(tmp_path, a_cm, tau_cm, a_dm, tau_dm)
    r = startup.main(["--dir", str(d), "--band", "0.05"])
    want = max(exp_settle(a_cm, tau_cm, 0.05), exp_settle(a_dm, tau_dm, 0.05))
    assert r["settle_us"] == pytest.approx(1e6 * want, abs=0.02)
    assert r["settled"] == 1
    assert r["vsp_end_v"] == pytest.approx(0.30, abs=1e-9)
    assert r["vsn_end_v"] == pytest.approx(0.25, abs=1e-9)
    assert r["vcmo_end_v"] == pytest.approx(VCM, abs=1e-12)
    assert abs(r["cm_err_end_mv"]) < 0.03  # the exponential's 0.5 V e^-10 = 23 uV is left


@pytest.mark.parametrize("vcmo, settled, err_mv", [
    (0.60, 0, -60.0),   # the outputs settle at 0.54 V, but this run's VDD/2 is 0.6 V
    (0.50, 1, 40.0),    # 40 mV above a 0.5 V target: inside the 50 mV band
])
def test_startup_target_from_the_run(tmp_path, vcmo, settled, err_mv):
    d = startup_case(tmp_path, 0.5, 100e-6, 0.1, 60e-6, vcmo=vcmo)
    r = startup.main(["--dir", str(d)])
    assert r["settled"] == settled
    assert r["cm_err_end_mv"] == pytest.approx(err_mv, abs=0.03)
    # never inside the band: its settling time is undecided and not printed
    assert ("settle_us" in r) == bool(settled)


def test_startup_last_entry_counts(tmp_path):
    # settled by ~230 us, kicked out of the band at 500 us: settling is the kick's recovery
    d = startup_case(tmp_path, 0.5, 100e-6, 0.1, 60e-6, kick=(500e-6, 0.2, 50e-6))
    r = startup.main(["--dir", str(d)])
    # after 500 us + P the average common-mode error is avg(kick) - avg(first exponential):
    # solve avg = band by bisection
    def avg(a, tau, ts, tt):
        return a * tau / T_CHOP * (math.exp(T_CHOP / tau) - 1) * math.exp(-(tt - ts) / tau)

    lo, hi = 500e-6 + T_CHOP, 1e-3
    for _ in range(100):
        mid = (lo + hi) / 2
        err = avg(0.2, 50e-6, 500e-6, mid) - avg(0.5, 100e-6, 0.0, mid)
        lo, hi = (mid, hi) if err > 0.05 else (lo, mid)
    assert r["settle_us"] == pytest.approx(1e6 * lo, abs=0.02)
    assert r["settled"] == 1


@pytest.mark.parametrize("cm_end, t_end, settled", [
    (0.06, 1e-3, 0),     # common mode ends 60 mV off: never settles
    (-0.06, 1e-3, 0),    # the same, below
    (0.0, 240e-6, 0),    # enters the band (235 us) less than one period before the end
    (0.0, 250e-6, 1),
])
def test_startup_not_settled(tmp_path, cm_end, t_end, settled):
    d = startup_case(tmp_path, 0.5, 100e-6, 0.1, 60e-6, t_end=t_end, cm_end=cm_end)
    r = startup.main(["--dir", str(d)])
    assert r["settled"] == settled
    # a settling time (which would read below the limit) must not come out of a run that
    # never settled
    assert ("settle_us" in r) == bool(settled)


def test_startup_failures(tmp_path):
    must_fail("startup", "--dir", tmp_path, match="not found")
    d = startup_case(tmp_path, 0.5, 100e-6, 0.1, 60e-6, t0=1e-6)
    must_fail("startup", "--dir", d, match="need t = 0")
    d = startup_case(tmp_path, 0.5, 100e-6, 0.1, 60e-6, t_end=15e-6)
    must_fail("startup", "--dir", d, match="shorter than the window")
    data = waves.read_wrdata(str(d / "startup.dat"))
    write_dat(d / "startup.dat", {k: data[k] for k in ("time", "voutp", "voutn", "vsp", "vsn")})
    must_fail("startup", "--dir", d, match="no column 'vcmo'")
    write_dat(d / "startup.dat", {k: data[k] for k in ("time", "voutp", "voutn", "vsp", "vcmo")})
    must_fail("startup", "--dir", d, match="no column 'vsn'")


# ---- STARTUP_SIG -----------------------------------------------------------------------------

VCMI = 0.61
T_RST = 20e-6
VDC = 3e-3


def sig_case(tmp_path, gain_of_t, sum_p=(0.35, 8e-6), sum_n=(0.3, 6e-6), t_end=320e-6,
             end_p=0.0, end_n=0.0, t0=0.0, drop=None, vdc=VDC, rs_fall=80e-6, cm=(0.3, 10e-6)):
    """startup_sig.dat: a static vid; vod = gain_of_t(t) vid plus a 30 mV triangle at f_chop;
    each summing node below VCMI by a exp(-t / tau) plus end_p / end_n and a 4 mV triangle;
    the outputs' common mode 0.6 V plus a exp(-t / tau); RS high until rs_fall."""
    t = grid(t_end, 0.05e-6, 0.5e-6, seed=5,
             extra=np.concatenate((tri_corners(FCHOP, t_end), [rs_fall, rs_fall + 1e-8]))) + t0
    vid = np.full_like(t, vdc)
    vcmi = VCMI - 0.02 * np.exp(-t / 5e-6)
    ripple = triangle(t, FCHOP, 4e-3)
    cols = {"time": t, "vid": vid, "vod": gain_of_t(t) * vid + triangle(t, FCHOP, 0.03),
            "vcm": 0.6 + cm[0] * np.exp(-t / cm[1]),
            "vsp": vcmi - sum_p[0] * np.exp(-t / sum_p[1]) + end_p + ripple,
            "vsn": vcmi - sum_n[0] * np.exp(-t / sum_n[1]) + end_n - ripple,
            "vcmi": vcmi, "vrs": np.interp(t, [0, rs_fall, rs_fall + 1e-8], [1.2, 1.2, 0.0])}
    if drop:
        del cols[drop]
    write_dat(tmp_path / "startup_sig.dat", cols)
    return tmp_path


def run_sig(d, *extra):
    return startup_sig.main(["--dir", str(d), "--t-rst", str(T_RST), *extra])


def step_gain(t_step, before):
    return lambda t: np.where(t < t_step, 100.0 * before, 100.0)


def window_settle(a, tau, band):
    """End of the last chopping-period window from T_RST whose mean of a exp(-t / tau) exceeds
    band, from RST_N's rise (s)."""
    k = np.arange(40)
    t0 = T_RST + k * T_CHOP
    means = a * tau / T_CHOP * (np.exp(-t0 / tau) - np.exp(-(t0 + T_CHOP) / tau))
    out = np.nonzero(means > band)[0]
    return (out[-1] + 1) * T_CHOP if out.size else T_CHOP


@pytest.mark.parametrize("t_step, before, want_us", [
    (90e-6, 0.2, 70.0),     # on a window's edge: the window before it is the last one off
    (90e-6, 1.8, 70.0),     # the same from above
    (85e-6, 0.2, 70.0),     # inside a window: that window ends at 90 us
    (140e-6, 0.2, 120.0),   # past the fast start's 100 us, inside startup_gain's 1000 us
    (90e-6, 1.0105, 10.0),  # a 0.09 dB step stays in band: the first window
    (90e-6, 0.9877, 70.0),  # a 0.107 dB step does not
])
def test_startup_sig_gain_step(tmp_path, t_step, before, want_us):
    r = run_sig(sig_case(tmp_path, step_gain(t_step, before)))
    assert r["gain_settle_us"] == pytest.approx(want_us, abs=1e-6)
    assert r["gain_settle_vdd_us"] == pytest.approx(want_us + 20.0, abs=1e-6)
    assert r["gain_settled"] == 1
    assert r["gain_final_db"] == pytest.approx(40.0, abs=1e-6)
    assert r["settled"] == 1
    assert r["gain_final_sign"] == 1
    assert r["gain_drift_end_db"] < 1e-6
    assert r["decides_us"] == pytest.approx(250.0)
    assert r["rs_fall_us"] == pytest.approx(60.0, abs=0.01)


def test_startup_sig_negative_gain(tmp_path):
    r = run_sig(sig_case(tmp_path, lambda t: np.full_like(t, -100.0)))
    assert r["gain_final_sign"] == -1 and r["gain_final_db"] == pytest.approx(40.0, abs=1e-6)
    assert r["gain_settle_us"] == pytest.approx(10.0)


@pytest.mark.parametrize("t_step, settled", [(220e-6, 1), (230e-6, 0)])
def test_startup_sig_gain_hold(tmp_path, t_step, settled):
    # 50 us in band must come before the final 50 us (from 270 us on)
    r = run_sig(sig_case(tmp_path, step_gain(t_step, 0.2)))
    assert r["gain_settled"] == settled
    assert ("gain_settle_us" in r) == bool(settled)


def test_startup_sig_gain_still_moving(tmp_path):
    # a gain still rising at the end: the final span drifts, so no settling time at all
    gain_of_t = lambda t: 100.0 * (1 - 0.5 * np.exp(-t / 100e-6))  # noqa: E731
    r = run_sig(sig_case(tmp_path, gain_of_t))
    assert r["gain_drift_end_db"] > 0.025
    assert r["gain_settled"] == 0 and r["sum_settled"] == 0
    assert "gain_settle_us" not in r and "sum_settle_us" not in r
    assert r["settled"] == 0


@pytest.mark.parametrize("sum_p, sum_n", [
    ((0.35, 30e-6), (0.30, 12e-6)),   # sp settles last
    ((0.30, 12e-6), (0.35, 30e-6)),   # sn settles last
])
def test_startup_sig_summing_nodes_known(tmp_path, sum_p, sum_n):
    d = sig_case(tmp_path, step_gain(0.0, 1.0), sum_p=sum_p, sum_n=sum_n)
    r = run_sig(d)
    want = max(window_settle(*sum_p, 5e-3), window_settle(*sum_n, 5e-3))
    assert r["sum_settle_us"] == pytest.approx(1e6 * want, abs=1e-6)
    assert 100 < r["sum_settle_us"] < 200
    assert r["sum_settled"] == 1
    assert r["cm_settle_us"] == pytest.approx(1e6 * window_settle(0.3, 10e-6, 0.05), abs=1e-6)
    assert r["cm_final_v"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("end_p, end_n, worst", [
    (3e-3, -7e-3, -7.0),
    (-7e-3, 3e-3, -7.0),
    (7e-3, -3e-3, 7.0),
])
def test_startup_sig_summing_nodes_not_settled(tmp_path, end_p, end_n, worst):
    d = sig_case(tmp_path, step_gain(0.0, 1.0), end_p=end_p, end_n=end_n)
    r = run_sig(d)
    assert r["sum_settled"] == 0 and "sum_settle_us" not in r
    assert r["settled"] == 0
    assert r["sum_err_end_mv"] == pytest.approx(worst, abs=0.01)
    assert r["gain_settled"] == 1


def test_startup_sig_failures(tmp_path):
    must_fail("startup_sig", "--dir", tmp_path, "--t-rst", T_RST, match="not found")
    d = sig_case(tmp_path, step_gain(0.0, 1.0), drop="vrs")
    must_fail("startup_sig", "--dir", d, "--t-rst", T_RST, match="no column 'vrs'")
    d = sig_case(tmp_path, step_gain(0.0, 1.0))
    must_fail("startup_sig", "--dir", d, match="--t-rst")
    must_fail("startup_sig", "--dir", d, "--t-rst", 1e-3, match="past the record's end")
    d = sig_case(tmp_path, step_gain(0.0, 1.0), t0=1e-6)
    must_fail("startup_sig", "--dir", d, "--t-rst", T_RST, match="need t = 0")
    d = sig_case(tmp_path, step_gain(0.0, 1.0), t_end=120e-6)
    must_fail("startup_sig", "--dir", d, "--t-rst", T_RST, match="need 11 or more")
    d = sig_case(tmp_path, step_gain(0.0, 1.0), vdc=0.0)
    must_fail("startup_sig", "--dir", d, "--t-rst", T_RST, match="static input")
    d = sig_case(tmp_path, step_gain(0.0, 1.0), rs_fall=10e-6)
    must_fail("startup_sig", "--dir", d, "--t-rst", T_RST, match="RS is not high")
    d = sig_case(tmp_path, step_gain(0.0, 1.0))
    must_fail("startup_sig", "--dir", d, "--t-rst", T_RST, "--final", "4.5e-5",
              match="not a whole number")
    lines = (d / "startup_sig.dat").read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[3], "1.2.3", 1)
    (d / "startup_sig.dat").write_text("\n".join(lines) + "\n")
    must_fail("startup_sig", "--dir", d, "--t-rst", T_RST, match="unparsable")


# ---- MODEL BENCH'S HALF-PERIOD READ (gain.gain_phase_fit) -------------------------------

def fit_case(g, ph_deg, t1=0.6e-3, seed=3):
    """vid = 3 mV sin at 1 kHz; vod = g vid shifted by ph_deg, plus 40 mV offset and a 20 mV
    square at f_chop (100 kHz); time points uneven (1 to 99 ns)."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(1e-9, 99e-9, 20000))])
    t = t[t <= t1 + 1e-6]
    w = 2 * np.pi * 1e3 * t
    vid = 3e-3 * np.sin(w + 0.4)
    sq = np.where(np.floor(t * 2e5) % 2 == 0, 1.0, -1.0)
    vod = g * 3e-3 * np.sin(w + 0.4 + math.radians(ph_deg)) + 0.04 + 0.02 * sq
    return t, vid, vod


@pytest.mark.parametrize("g, ph", [(100.0, -3.3), (50.0, 3.3), (100.0, 176.7)])
def test_gain_fit_known_answer(g, ph):
    # the gain within 0.02 dB (the square's leak through the window is ~0.01 dB; a factor 2
    # reads 6 dB off), the phase's sign and a flipped output (176.7 deg) told apart
    t, vid, vod = fit_case(g, ph)
    g_db, a_in, a_out, p = gain.gain_phase_fit(t, vid, vod, 1e3, 0.1e-3, 0.6e-3, 1e5)
    assert g_db == pytest.approx(20 * math.log10(g), abs=0.02)
    assert a_in == pytest.approx(3e-3, rel=1e-3)
    assert p == pytest.approx(ph, abs=0.1)


def test_gain_fit_refuses_part_of_a_chopping_period():
    t, vid, vod = fit_case(100.0, -3.3)
    with pytest.raises(waves.MeasError):
        gain.gain_phase_fit(t, vid, vod, 1e3, 0.1e-3, 0.595e-3, 1e5)
    with pytest.raises(waves.MeasError):   # a window past the record's end
        gain.gain_phase_fit(t, vid, vod, 1e3, 0.2e-3, 0.8e-3, 1e5)
    with pytest.raises(waves.MeasError):   # no signal at the input
        gain.gain_phase_fit(t, 0 * vid, vod, 1e3, 0.1e-3, 0.6e-3, 1e5)
