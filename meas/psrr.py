import math
import os
import sys

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402

MIN_TONE_V = 10e-6  # least supply tone read, a thousandth of the benches' 10 mV


def psrr(t, vdd, vod, ftone, fread, fchop, gain, length):
    """Supply rejection over the last `length` seconds, each tone read by a fit."""
    period = 1.0 / fchop
    t0, t1 = waves.end_window(t, length + 2 * period)
    t0 += 2 * period
    a_tone = abs(waves.tone_fit(t, vdd, ftone, t0, t1))

    # The output's chopping ripple is averaged out before the fit. The supply tone is fitted
    # beside its alias, as the output carries some of it too.
    extra = () if ftone == fread else (ftone,)
    v_in = abs(waves.tone_fit(t, vod, fread, t0, t1, period=period, extra=extra)) / gain
    if a_tone < MIN_TONE_V or v_in == 0.0:
        raise MeasError(f"no tone (vdd at {ftone:.6g} Hz: {a_tone:.3g} V, vod at "
                        f"{fread:.6g} Hz: {v_in * gain:.3g} V): psrr undefined")
    return {"psrr_db": 20.0 * math.log10(a_tone / v_in), "vdd_tone_mv": 1e3 * a_tone,
            "vin_equiv_uv": 1e6 * v_in}


def main(argv=None):
    p = waves.parser("Supply rejection from psrr.dat.")
    p.add_argument("--ftone", type=waves.positive, required=True, help="supply tone (Hz)")
    # The chopper demodulates a supply tone at f_chop + df to df: psrr_chop reads 101 kHz at
    # 1 kHz, psrr_lf reads its tone itself
    p.add_argument("--fread", type=waves.positive, required=True,
                   help="output frequency read (Hz): the tone, or its alias below f_chop")
    p.add_argument("--fchop", type=waves.positive, default=1e5, help="chopping frequency (Hz)")
    p.add_argument("--gain", type=waves.positive, default=100.0,
                   help="nominal closed-loop gain Cin/Cfb")
    p.add_argument("--window", type=waves.positive, required=True,
                   help="fit window at the end of the record (s)")
    args = p.parse_args(argv)
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "psrr.dat"))
    return psrr(d["time"], waves.column(d, "vdd"), waves.column(d, "vod"), args.ftone,
                args.fread, args.fchop, args.gain, args.window)


if __name__ == "__main__":
    waves.run(main)
