import math
import os
import sys

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402


def default_window(ftone, fread, fchop):
    """Shortest window of whole periods of all three frequencies, exact on the rationals."""
    return 1 / waves.gcd_freq([ftone, fread, fchop])


def shifted_phasor(t, y, f, t0, t1, half):
    # Against the held phase's OTA offset, which the runs start with on the summing nodes and
    # which decays through Rb as a square wave at f_chop (as in meas/offset.py). A steady tone
    # reads the same in both windows.
    return 0.5 * (waves.phasor(t, y, f, t0, t1) + waves.phasor(t, y, f, t0 - half, t1 - half))


def psrr(t, vdd, vod, ftone, fread, fchop, gain, length):
    """Supply rejection over the last `length` seconds, whole periods of all three frequencies."""
    for f, what in ((ftone, "ftone"), (fread, "fread"), (fchop, "fchop")):
        waves.whole_periods(length, f, f"psrr window against {what}")
    half = 0.5 / fchop
    t0, t1 = waves.end_window(t, length + half)
    t0 += half
    a_tone = abs(shifted_phasor(t, vdd, ftone, t0, t1, half))
    v_in = abs(shifted_phasor(t, vod, fread, t0, t1, half)) / gain
    if a_tone == 0.0 or v_in == 0.0:
        raise MeasError(f"zero amplitude (vdd at {ftone:.6g} Hz: {a_tone:.3g} V, vod at "
                        f"{fread:.6g} Hz: {v_in * gain:.3g} V): psrr undefined")
    return {"psrr_db": 20.0 * math.log10(a_tone / v_in), "vdd_tone_mv": 1e3 * a_tone,
            "vin_equiv_uv": 1e6 * v_in}


def main(argv=None):
    p = waves.parser("Supply rejection from psrr.dat.")
    p.add_argument("--ftone", type=waves.rational, required=True, help="supply tone (Hz)")
    # The chopper demodulates a supply tone at f_chop + df to df: psrr_chop reads 101 kHz at
    # 1 kHz, psrr_lf reads its tone itself
    p.add_argument("--fread", type=waves.rational, required=True,
                   help="output frequency read (Hz): the tone, or its alias below f_chop")
    p.add_argument("--fchop", type=waves.rational, default=waves.rational("1e5"),
                   help="chopping frequency (Hz)")
    p.add_argument("--gain", type=waves.positive, default=100.0,
                   help="nominal closed-loop gain Cin/Cfb")
    p.add_argument("--window", type=waves.positive,
                   help="window at the end of the record (s); default 1/gcd of the frequencies")
    args = p.parse_args(argv)
    length = args.window if args.window else float(
        default_window(args.ftone, args.fread, args.fchop))
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "psrr.dat"))
    return psrr(d["time"], waves.column(d, "vdd"), waves.column(d, "vod"), float(args.ftone),
                float(args.fread), float(args.fchop), args.gain, length)


if __name__ == "__main__":
    waves.run(main)
