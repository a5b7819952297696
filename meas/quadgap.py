import os
import sys

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402

# Less swing than this on the phase column is no clock
MIN_PHASE_SWING_V = 0.5
# Swaps must sit half a chopping period apart, within this share of it
SPACING_TOL = 0.01


def swaps(t, phase, fchop, t0, t1):
    """(times, rising) of the phase's mid-level crossings with a quarter period either side."""
    lo, hi = float(phase.min()), float(phase.max())
    if hi - lo < MIN_PHASE_SWING_V:
        raise MeasError(f"phase swings {hi - lo:.3g} V (< {MIN_PHASE_SWING_V} V): no swap")
    tc, direction = waves.crossings(t, phase, 0.5 * (lo + hi))
    quarter = 0.25 / fchop
    keep = (tc - quarter >= t0) & (tc + quarter <= t1)
    tc, rising = tc[keep], direction[keep] > 0
    if not (rising.any() and (~rising).any()):
        raise MeasError(f"the window {t0:.6g}..{t1:.6g} s holds {len(tc)} swaps, not both "
                        "directions")
    half = 0.5 / fchop
    if np.any(np.abs(np.diff(tc) - half) > SPACING_TOL * half):
        raise MeasError(f"swaps at {np.round(tc * 1e9, 2)} ns are not {half * 1e9:.6g} ns "
                        f"apart: --fchop {fchop:.6g} Hz does not fit the record")
    return tc, rising


def excursion(t, v, ts, fchop, sign):
    """Largest move of v towards sign after the swap ts, from its mean the quarter period before."""
    quarter = 0.25 / fchop
    level = waves.mean(t, v, ts - quarter, ts)
    _, after = waves.cut(t, v, ts, ts + quarter)
    return float(np.max(sign * (after - level)))


def main(argv=None):
    p = waves.parser("The quads' make-before-break from the switched nodes (quad.dat).")
    p.add_argument("--fchop", type=waves.positive, default=1e5, help="chopping frequency (Hz)")
    p.add_argument("--periods", type=waves.count, default=2,
                   help="whole chopping periods at the end of the record")
    p.add_argument("--phase", default="q1", help="logic phase column")
    p.add_argument("--fold", default="", help="fold nodes, comma-separated (a gap drops them)")
    p.add_argument("--load", default="", help="load nodes, comma-separated (a gap lifts them)")
    args = p.parse_args(argv)
    fold = [n for n in args.fold.split(",") if n]
    load = [n for n in args.load.split(",") if n]
    if not fold and not load:
        raise MeasError("no node: give --fold and/or --load")

    # Read the run
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "quad.dat"))
    t = d["time"]
    t0, t1 = waves.end_window(t, args.periods / args.fchop)
    ts, _ = swaps(t, waves.column(d, args.phase), args.fchop, t0, t1)

    # Worst excursion a node
    out = {}
    for kind, nodes, sign in (("dip", fold, -1.0), ("rise", load, 1.0)):
        for x in nodes:
            v = waves.column(d, x)
            out[f"{kind}_{x}_mv"] = 1e3 * max(excursion(t, v, s, args.fchop, sign) for s in ts)
    if fold:
        out["dip_fold_mv"] = max(out[f"dip_{x}_mv"] for x in fold)
    if load:
        out["rise_load_mv"] = max(out[f"rise_{x}_mv"] for x in load)
    out["n_swaps"] = float(len(ts))
    return out


if __name__ == "__main__":
    waves.run(main)
