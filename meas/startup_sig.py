import os
import sys

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gain  # noqa: E402
import waves  # noqa: E402
from waves import MeasError  # noqa: E402


def gain_track(t, vid, vod, fsig, fchop):
    """(starts, gains_db) over one fsig period, windows stepped back by chopping periods."""
    length = 1.0 / fsig
    waves.whole_periods(length, fchop, "gain window against f_chop")
    last = t[-1] - length
    if last < t[0]:
        raise MeasError(f"record {t[0]:.6g}..{t[-1]:.6g} s is shorter than one period of "
                        f"{fsig:.6g} Hz")
    count = int(np.floor((last - t[0]) * fchop * (1 + 1e-9))) + 1
    starts = np.maximum(last - np.arange(count)[::-1] / fchop, t[0])  # no start at -1e-20 s
    gains = [gain.gain_phase(t, vid, vod, fsig, s, s + length)[0] for s in starts]
    return starts, np.array(gains)


def settle_last_entry(tk, margin, t_end, hold):
    """(time, settled): where margin last rises through 0; settled if held for hold to t_end."""
    bad = np.nonzero(margin < 0)[0]
    if bad.size == 0:
        ts = tk[0]
    elif bad[-1] == len(margin) - 1:
        return t_end, False
    else:
        k = bad[-1]
        ts = tk[k] + (tk[k + 1] - tk[k]) * (-margin[k]) / (margin[k + 1] - margin[k])
    return ts, bool(t_end - ts >= hold * (1 - 1e-9))


def gain_settle(starts, gains, band_db, hold):
    """(time, settled, final gain, largest deviation in the last hold) of the windowed gain."""
    final = gains[-1]
    dev = np.abs(gains - final)
    ts, ok = settle_last_entry(starts, band_db - dev, starts[-1], hold)
    tail = starts >= starts[-1] - hold * (1 + 1e-9)
    return ts, ok, final, float(dev[tail].max())


def summing_settle(t, vsp, vsn, vcmi, period, band):
    """(time, settled) of both summing nodes onto VCMI, one-period means."""
    tk, ep = waves.moving_mean(t, vsp - vcmi, period)
    _, en = waves.moving_mean(t, vsn - vcmi, period)
    margin = band - np.maximum(np.abs(ep), np.abs(en))
    return settle_last_entry(tk, margin, t[-1], period)


def worst(values):
    return max(values, key=abs)


def main(argv=None):
    p = waves.parser("Start-up with a signal from startup_sig.dat.")
    p.add_argument("--fsig", type=waves.positive, default=1e3, help="test signal (Hz)")
    p.add_argument("--fchop", type=waves.positive, default=1e5, help="chopping frequency (Hz)")
    p.add_argument("--gain-band", type=waves.positive, default=0.1, help="gain band (dB)")
    p.add_argument("--gain-hold", type=waves.positive, default=1e-4,
                   help="least stretch of in-band window starts (s)")
    p.add_argument("--sum-band", type=waves.positive, default=5e-3,
                   help="summing-node band around VCMI (V)")
    args = p.parse_args(argv)

    # Read the run
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "startup_sig.dat"))
    t = d["time"]
    if t[0] != 0.0:
        raise MeasError(f"{d['_path']}: record starts at {t[0]:.6g} s, need t = 0")
    cols = {n: waves.column(d, n) for n in ("vid", "vod", "vsp", "vsn", "vcmi")}
    period = 1.0 / args.fchop
    waves.check_steps(t, t[0], t[-1], args.fchop, "start-up moving average")

    # Gain over sliding periods
    starts, gains = gain_track(t, cols["vid"], cols["vod"], args.fsig, args.fchop)
    tg, gain_ok, final, dev_end = gain_settle(starts, gains, args.gain_band, args.gain_hold)

    # Summing nodes
    ts, sum_ok = summing_settle(t, cols["vsp"], cols["vsn"], cols["vcmi"], period, args.sum_band)
    t1 = t[-1]
    err_p = waves.mean(t, cols["vsp"] - cols["vcmi"], t1 - period, t1)
    err_n = waves.mean(t, cols["vsn"] - cols["vcmi"], t1 - period, t1)

    fig = {"gain_settle_us": 1e6 * tg, "gain_settled": float(gain_ok), "gain_final_db": final,
           "gain_dev_end_db": dev_end,
           "sum_settle_us": 1e6 * ts, "sum_settled": float(sum_ok),
           "sum_err_end_mv": 1e3 * worst((err_p, err_n)), "sp_err_end_mv": 1e3 * err_p,
           "sn_err_end_mv": 1e3 * err_n,
           "vcmi_end_v": waves.mean(t, cols["vcmi"], t1 - period, t1)}
    # Undecided settling times are left out, not set to the record length
    if not gain_ok:
        del fig["gain_settle_us"]
    if not sum_ok:
        del fig["sum_settle_us"]
    return fig


if __name__ == "__main__":
    waves.run(main)
