import math
import os
import sys

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402


def window_means(t, y, t0, period, count):
    """Means of y over count consecutive periods from t0."""
    return np.array([waves.mean(t, y, t0 + k * period, t0 + (k + 1) * period)
                     for k in range(count)])


def last_outside(ends, inside, t_first):
    """End of the last window outside its band (t_first if none): from there every one is in."""
    out = np.nonzero(~inside)[0]
    return t_first if out.size == 0 else float(ends[out[-1]])


def gain_windows(t, vid, vod, t0, period, count):
    """Gain of each window, mean output over mean input (a static input)."""
    vi = window_means(t, vid, t0, period, count)
    vo = window_means(t, vod, t0, period, count)
    if np.any(np.abs(vi) < 1e-6):
        raise MeasError(f"input under 1 uV in a window ({np.min(np.abs(vi)):.3g} V): "
                        "the bench needs a static input")
    return vo / vi


def deviation_db(gains, final):
    """|20 log10(gain / final)|, infinite where the sign differs."""
    ratio = gains / final
    with np.errstate(divide="ignore"):
        return np.where(ratio > 0, np.abs(20.0 * np.log10(np.where(ratio > 0, ratio, 1.0))),
                        np.inf)


def settle(t, cols, t_rst, period, final_len, hold, band_db, sum_band, cm_band):
    """Settling figures from RST_N's rise, each read over windows of one chopping period."""
    count = int(math.floor((t[-1] - t_rst) / period * (1 + 1e-9)))
    n_final = waves.whole_periods(final_len, 1.0 / period, "final span against f_chop")
    n_hold = waves.whole_periods(hold, 1.0 / period, "hold span against f_chop")
    if count < n_final + n_hold + 1:
        raise MeasError(f"record of {1e6 * (t[-1] - t_rst):.1f} us after RST_N holds {count} "
                        f"chopping periods, need {n_final + n_hold + 1} or more")
    ends = t_rst + period * np.arange(1, count + 1)
    decided = ends[count - n_final - 1]  # the last window before the final span

    # Gain
    gains = gain_windows(t, cols["vid"], cols["vod"], t_rst, period, count)
    final = float(np.mean(gains[-n_final:]))
    if abs(final) < 1.0:
        raise MeasError(f"final gain {final:.3g}: no gain to settle to")
    dev = deviation_db(gains, final)
    half = n_final // 2
    drift = abs(20.0 * math.log10(np.mean(gains[-n_final:-half]) / np.mean(gains[-half:])))
    t_gain = last_outside(ends, dev <= band_db, ends[0])

    # Summing nodes against VCMI
    err_p = window_means(t, cols["vsp"] - cols["vcmi"], t_rst, period, count)
    err_n = window_means(t, cols["vsn"] - cols["vcmi"], t_rst, period, count)
    err = np.maximum(np.abs(err_p), np.abs(err_n))
    t_sum = last_outside(ends, err <= sum_band, ends[0])

    # Outputs' common mode against its own final value
    cm = window_means(t, cols["vcm"], t_rst, period, count)
    cm_final = float(np.mean(cm[-n_final:]))
    t_cm = last_outside(ends, np.abs(cm - cm_final) <= cm_band, ends[0])

    # A settling is decided only with hold of in-band windows before the final span, and a
    # final span that is itself steady
    steady = drift <= band_db / 4
    fig = {"gain_final_db": 20.0 * math.log10(abs(final)), "gain_final_sign": math.copysign(1, final),
           "gain_drift_end_db": drift, "decides_us": 1e6 * (decided - t_rst),
           "sum_err_end_mv": 1e3 * float(max(err_p[-1], err_n[-1], key=abs)),
           "cm_final_v": cm_final}
    for name, ts in (("gain", t_gain), ("sum", t_sum), ("cm", t_cm)):
        if steady and decided - ts >= hold * (1 - 1e-9):
            fig[f"{name}_settle_us"] = 1e6 * (ts - t_rst)
            fig[f"{name}_settle_vdd_us"] = 1e6 * ts
    fig["gain_settled"] = float("gain_settle_us" in fig)
    fig["sum_settled"] = float("sum_settle_us" in fig)
    fig["settled"] = min(fig["gain_settled"], fig["sum_settled"])
    return fig


def main(argv=None):
    p = waves.parser("Start-up with a static input from startup_sig.dat.")
    p.add_argument("--t-rst", type=waves.positive, required=True, help="RST_N's rise (s)")
    p.add_argument("--fchop", type=waves.positive, default=1e5, help="chopping frequency (Hz)")
    p.add_argument("--final", type=waves.positive, default=5e-5,
                   help="span at the record's end that gives the final values (s)")
    p.add_argument("--hold", type=waves.positive, default=5e-5,
                   help="least span in band before the final span (s)")
    p.add_argument("--gain-band", type=waves.positive, default=0.1, help="gain band (dB)")
    p.add_argument("--sum-band", type=waves.positive, default=5e-3,
                   help="summing-node band around VCMI (V)")
    p.add_argument("--cm-band", type=waves.positive, default=0.05,
                   help="output common-mode band around its final value (V)")
    args = p.parse_args(argv)

    # Read the run
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "startup_sig.dat"))
    t = d["time"]
    if t[0] != 0.0:
        raise MeasError(f"{d['_path']}: record starts at {t[0]:.6g} s, need t = 0")
    cols = {n: waves.column(d, n) for n in ("vid", "vod", "vcm", "vsp", "vsn", "vcmi", "vrs")}
    period = 1.0 / args.fchop
    if args.t_rst >= t[-1]:
        raise MeasError(f"RST_N's rise {args.t_rst:.6g} s is past the record's end {t[-1]:.6g} s")
    waves.check_steps(t, args.t_rst, t[-1], args.fchop, "start-up windows")

    # RS: high at RST_N's rise, low at the end; its fall is printed
    i_rst = np.searchsorted(t, args.t_rst)
    vdd_end = float(np.max(cols["vrs"]))
    if cols["vrs"][i_rst] < vdd_end / 2 or cols["vrs"][-1] > vdd_end / 2:
        raise MeasError("RS is not high at RST_N's rise and low at the end")
    tc, sense = waves.crossings(t[i_rst:], cols["vrs"][i_rst:], vdd_end / 2)
    falls = tc[sense < 0]

    fig = settle(t, cols, args.t_rst, period, args.final, args.hold, args.gain_band,
                 args.sum_band, args.cm_band)
    fig["rs_fall_us"] = 1e6 * (falls[0] - args.t_rst)
    return fig


if __name__ == "__main__":
    waves.run(main)
