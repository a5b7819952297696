import math
import os
import sys

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402

# Least swing of a switching gate (the quad gates swing several hundred mV)
MIN_SWING_V = 0.05


def gain_phase(t, vid, vod, fsig, t0, t1):
    """(gain_db, |c_vid|, |c_vod|, phase_deg) of vod against vid at fsig over [t0, t1]."""
    c_in = waves.phasor(t, vid, fsig, t0, t1)
    c_out = waves.phasor(t, vod, fsig, t0, t1)
    if abs(c_in) == 0.0 or abs(c_out) == 0.0:
        raise MeasError(f"zero amplitude at {fsig:.6g} Hz (vid {abs(c_in):.3g} V, "
                        f"vod {abs(c_out):.3g} V): gain undefined")
    phase = waves.wrap_deg(math.degrees(np.angle(c_out) - np.angle(c_in)))
    return 20.0 * math.log10(abs(c_out) / abs(c_in)), abs(c_in), abs(c_out), phase


def gain_phase_fit(t, vid, vod, fsig, t0, t1, fchop):
    """gain_phase by a least-squares fit, for a window shorter than a period of fsig."""
    # Whole chopping periods, so the ripple at f_chop averages out (but for a leak of ~0.1%
    # through the tone's slope across each chopping period)
    waves.whole_periods(t1 - t0, fchop, f"fit window against f_chop {fchop:.6g} Hz")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise MeasError(f"fit window {t0:.6g} to {t1:.6g} s outside the record "
                        f"({t[0]:.6g} to {t[-1]:.6g} s)")
    waves.check_steps(t, t0, t1, fchop, f"fit at {fsig:.6g} Hz")
    comps = []
    for y in (vid, vod):
        # Trapezoid weights
        tw, yw = waves.cut(t, y, t0, t1)
        dt = np.diff(tw)
        wgt = np.zeros_like(tw)
        wgt[:-1] += dt / 2
        wgt[1:] += dt / 2
        sw = np.sqrt(wgt)
        wt = 2 * np.pi * fsig * tw
        # Tone and offset only. A drift term makes the fit ill-conditioned over half a period,
        # where cos is nearly a line: a 20 mV square at f_chop then moved the gain by 0.15 dB.
        a = np.stack([np.sin(wt), np.cos(wt), np.ones_like(tw)], axis=1)
        x, *_ = np.linalg.lstsq(a * sw[:, None], yw * sw, rcond=None)
        comps.append(complex(x[1], -x[0]))  # c = b - j a, as waves.phasor
    c_in, c_out = comps
    if abs(c_in) == 0.0 or abs(c_out) == 0.0:
        raise MeasError(f"zero amplitude at {fsig:.6g} Hz (vid {abs(c_in):.3g} V, "
                        f"vod {abs(c_out):.3g} V): gain undefined")
    phase = waves.wrap_deg(math.degrees(np.angle(c_out) - np.angle(c_in)))
    return 20.0 * math.log10(abs(c_out) / abs(c_in)), abs(c_in), abs(c_out), phase


def harmonics(t, y, fsig, t0, t1, orders=5):
    """(h2_dbc, h3_dbc, thd_db) of y at fsig, THD over harmonics 2 to orders."""
    amp = np.array([abs(waves.phasor(t, y, k * fsig, t0, t1)) for k in range(1, orders + 1)])
    if amp[0] == 0.0:
        raise MeasError(f"no fundamental at {fsig:.6g} Hz: distortion undefined")
    rel = np.maximum(amp[1:] / amp[0], 1e-15)
    return (20 * math.log10(rel[0]), 20 * math.log10(rel[1]),
            10 * math.log10(float(np.sum(rel ** 2))))


def extremes(t, y, t0, t1):
    _, yw = waves.cut(t, y, t0, t1)
    return float(yw.min()), float(yw.max())


def gate_events(t, v, t0, t1, on_high, name):
    """(on at t0, crossing times, state after each) of a gate, at its own mid-swing."""
    tw, vw = waves.cut(t, v, t0, t1)
    lo, hi = float(vw.min()), float(vw.max())
    if hi - lo < MIN_SWING_V:
        raise MeasError(f"gate {name} swings {hi - lo:.3g} V in the window (< {MIN_SWING_V} V): "
                        "no transition")
    mid = 0.5 * (lo + hi)
    tc, rising = waves.crossings(tw, vw, mid)
    on0 = bool(vw[0] >= mid) == on_high
    after = (rising > 0) == on_high
    return on0, tc, after


def fold_dip(t, v, t0, t1):
    _, vw = waves.cut(t, v, t0, t1)
    return float(np.median(vw) - vw.min())


def quad_timing(ev_a, ev_b, t0, t1):
    """(overlaps, gaps) of each complete transition of a gate pair over [t0, t1]."""
    # A transition is a run of states other than exactly-one-on (both on, both off, or both
    # gates crossing at once) between two exactly-one-on states. Runs cut by the window's ends
    # are not counted.
    (a0, ta, sa), (b0, tb, sb) = ev_a, ev_b
    times = np.concatenate((ta, tb))
    which = np.concatenate((np.zeros(len(ta), int), np.ones(len(tb), int)))
    state = np.concatenate((sa, sb))
    order = np.argsort(times, kind="stable")
    on = [a0, b0]
    seg = []  # (duration, on_a, on_b)
    t_prev = t0
    for k in order:
        seg.append((times[k] - t_prev, on[0], on[1]))
        on[which[k]] = bool(state[k])
        t_prev = times[k]
    seg.append((t1 - t_prev, on[0], on[1]))
    tov, gap = [], []
    run = None  # [overlap, gap] of the open run, None while in an exactly-one-on state
    started = False  # an exactly-one-on state has been seen (runs before it are cut)
    for dur, a, b in seg:
        if a != b:
            if run is not None and started:
                tov.append(run[0])
                gap.append(run[1])
            run = None
            started = True
        else:
            if run is None:
                run = [0.0, 0.0]
            run[0 if a else 1] += dur
    return tov, gap


def summing_nodes(t, vsp, vsn, vcmi, length):
    """(cm against vcmi, dm) of the summing nodes over the last `length`, whole chopping periods."""
    t0, t1 = waves.end_window(t, length)
    cm = waves.mean(t, 0.5 * (vsp + vsn) - vcmi, t0, t1)
    dm = waves.mean(t, vsp - vsn, t0, t1)
    return cm, dm


def main(argv=None):
    p = waves.parser("Closed-loop gain, phase and quad gate timing from gain.dat.")
    p.add_argument("--fsig", type=waves.positive, default=1e3, help="test signal (Hz)")
    p.add_argument("--fchop", type=waves.positive, default=1e5, help="chopping frequency (Hz)")
    p.add_argument("--periods", type=waves.count, default=1,
                   help="whole fsig periods at the end of the record")
    p.add_argument("--sum-ms", type=waves.positive, default=0.5,
                   help="window at the end of the record for the summing nodes (ms)")
    args = p.parse_args(argv)

    # Read the run (vsrc: the test source in series with the bridge)
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "gain.dat"))
    t = d["time"]
    names = ["vid", "vod", "g1n", "g2n", "g1p", "g2p", "vfa", "vfb", "vsrc", "vsp", "vsn",
             "vcmi", "voutp", "voutn"]
    cols = {n: waves.column(d, n) for n in names}

    # Gain window, against the pins
    length = args.periods / args.fsig
    waves.whole_periods(length, args.fchop, "gain window against f_chop")
    t0, t1 = waves.end_window(t, length)
    g_db, a_in, a_out, ph = gain_phase(t, cols["vid"], cols["vod"], args.fsig, t0, t1)
    out = {"gain_db": g_db, "vin_mv": a_in * 1e3, "vout_mv": a_out * 1e3, "phase_deg": ph}

    # Against the bridge's source
    g_br, a_src, _, _ = gain_phase(t, cols["vsrc"], cols["vod"], args.fsig, t0, t1)
    out["gain_bridge_db"] = g_br
    out["vsrc_mv"] = a_src * 1e3

    # Distortion and output range
    out["h2_dbc"], out["h3_dbc"], out["thd_db"] = harmonics(t, cols["vod"], args.fsig, t0, t1)
    for side in ("p", "n"):
        low, high = extremes(t, cols[f"vout{side}"], t0, t1)
        out[f"out{side}_min_v"] = low
        out[f"out{side}_max_v"] = high

    # Summing nodes
    sum_len = args.sum_ms * 1e-3
    waves.whole_periods(sum_len, args.fchop, "summing-node window against f_chop")
    cm, dm = summing_nodes(t, cols["vsp"], cols["vsn"], cols["vcmi"], sum_len)
    out["sum_cm_mv"] = cm * 1e3
    out["sum_dm_mv"] = dm * 1e3

    # Quad gates (quad_n on high, quad_p on low). The drawn blocks' make-before-break is read
    # by meas/quadgap.py from the switched nodes.
    for quad, on_high in (("n", True), ("p", False)):
        ev = [gate_events(t, cols[g], t0, t1, on_high, g) for g in (f"g1{quad}", f"g2{quad}")]
        tov, gap = quad_timing(ev[0], ev[1], t0, t1)
        if not tov:
            raise MeasError(f"no complete transition of g1{quad}/g2{quad} in the window")
        out[f"tov_{quad}_min_ns"] = min(tov) * 1e9
        out[f"tov_{quad}_max_ns"] = max(tov) * 1e9
        out[f"gap_{quad}_max_ns"] = max(gap) * 1e9

    # Fold dip: a fold node with both quad devices off falls at the sink's current over its
    # capacitance
    out["dip_fold_mv"] = 1e3 * max(fold_dip(t, cols[v], t0, t1) for v in ("vfa", "vfb"))
    return out


if __name__ == "__main__":
    waves.run(main)
