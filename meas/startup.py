import os
import sys

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402


def settle_time(t, voutp, voutn, period, vcm, band):
    """(time, settled): where the one-period means of cm and dm last enter the band."""
    tk, cm = waves.moving_mean(t, (voutp + voutn) / 2, period)
    _, dm = waves.moving_mean(t, voutp - voutn, period)
    _, vcm = waves.moving_mean(t, vcm, period)
    m = np.minimum(band - np.abs(cm - vcm), band - np.abs(dm))
    bad = np.nonzero(m < 0)[0]
    if bad.size == 0:
        ts = tk[0]
    elif bad[-1] == len(m) - 1:
        return t[-1], False
    else:
        k = bad[-1]
        ts = tk[k] + (tk[k + 1] - tk[k]) * (-m[k]) / (m[k + 1] - m[k])
    if ts > t[-1] - period:
        return t[-1], False
    return ts, True


def main(argv=None):
    p = waves.parser("Start-up settling from startup.dat.")
    p.add_argument("--fchop", type=waves.positive, default=1e5, help="chopping frequency (Hz)")
    p.add_argument("--band", type=waves.positive, default=0.05, help="settling band (V)")
    args = p.parse_args(argv)
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "startup.dat"))
    t = d["time"]
    if t[0] != 0.0:
        raise MeasError(f"{d['_path']}: record starts at {t[0]:.6g} s, need t = 0")
    # vcmo: the amplifier's own VDD/2, the output common mode's target at the run's supply
    cols = {n: waves.column(d, n) for n in ("voutp", "voutn", "vsp", "vsn", "vcmo")}
    period = 1.0 / args.fchop
    _, t1 = waves.end_window(t, 2 * period)  # one period to average, one to show it holds
    waves.check_steps(t, t[0], t[-1], args.fchop, "start-up moving average")
    ts, ok = settle_time(t, cols["voutp"], cols["voutn"], period, cols["vcmo"], args.band)
    cm = (cols["voutp"] + cols["voutn"]) / 2
    fig = {"settle_us": 1e6 * ts, "settled": 1.0 if ok else 0.0,
           "cm_err_end_mv": 1e3 * (waves.mean(t, cm, t1 - period, t1)
                                   - waves.mean(t, cols["vcmo"], t1 - period, t1)),
           "dm_end_mv": 1e3 * waves.mean(t, cols["voutp"] - cols["voutn"], t1 - period, t1),
           "vcmo_end_v": waves.mean(t, cols["vcmo"], t1 - period, t1),
           "vsp_end_v": waves.mean(t, cols["vsp"], t1 - period, t1),
           "vsn_end_v": waves.mean(t, cols["vsn"], t1 - period, t1)}
    if not ok:
        # Leave out the settling time of a run that never settled, so that a row on it fails.
        # The record length in its place could read as met; settled = 0 says why.
        del fig["settle_us"]
    return fig


if __name__ == "__main__":
    waves.run(main)
