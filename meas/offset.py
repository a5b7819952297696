import os
import sys

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402


def shifted_mean(t, vod, a, b, half):
    # A decaying square wave at f_chop (the summing nodes relaxing through Rb) biases a
    # one-window mean by about A' T / 4. The window half a period earlier starts in the other
    # half-period, so the two biases cancel (exactly for a linear decay).
    return 0.5 * (waves.mean(t, vod, a, b) + waves.mean(t, vod, a - half, b - half))


def offset(t, vod, fchop, gain, periods, spacing):
    """Offset over the last window, its change from the window `spacing` periods before, and
    the ripple."""
    if spacing < periods:
        raise MeasError(f"windows {spacing} periods apart overlap ({periods} periods each)")
    length = periods / fchop
    step = spacing / fchop
    half = 0.5 / fchop
    t0, t1 = waves.end_window(t, step + length + half)  # all windows must be in the record
    t0 += half
    waves.check_steps(t, t0 - half, t1, fchop, "offset mean")
    m0 = shifted_mean(t, vod, t0, t0 + length, half)
    m1 = shifted_mean(t, vod, t1 - length, t1, half)
    _, vw = waves.cut(t, vod, t1 - length, t1)
    return {"offset_uv": 1e6 * m1 / gain, "settle_uv": 1e6 * abs(m1 - m0) / gain,
            "ripple_mv": 1e3 * float(vw.max() - vw.min())}


def main(argv=None):
    p = waves.parser("Input-referred offset from offset.dat.")
    p.add_argument("--fchop", type=waves.positive, default=1e5, help="chopping frequency (Hz)")
    p.add_argument("--gain", type=waves.positive, default=100.0,
                   help="nominal closed-loop gain Cin/Cfb")
    p.add_argument("--periods", type=waves.count, default=10,
                   help="whole chopping periods in each window")
    p.add_argument("--spacing", type=waves.count,
                   help="chopping periods from the start of one window to the next's "
                        "(default: --periods, the windows side by side)")
    args = p.parse_args(argv)
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "offset.dat"))
    return offset(d["time"], waves.column(d, "vod"), args.fchop, args.gain, args.periods,
                  args.spacing or args.periods)


if __name__ == "__main__":
    waves.run(main)
