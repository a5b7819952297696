"""quadtiming.py: a quad's make-before-break judged from its devices' drain currents.

Reads quad.dat from the run folder (wrdata: time, then for each node X given by --nodes the
drain currents iX1 iX2 of its two quad devices, device 1 driven by g1) and prints, over the last
--periods whole chopping periods: iov_min_ns and iov_max_ns (the shortest and longest time at a
transition with both devices of a node conducting) and ioff_max_ns (the longest time with both
below ON_SHARE of the node's branch current: a node left with no path; design review R16), and
n_transitions. A device conducts while its current is above ON_SHARE of the branch current.
Usage: python3 meas/quadtiming.py [--dir D] [--fchop 1e5] [--periods 4] --nodes fa[,fb...]
"""

import os
import sys

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from gain import quad_timing  # noqa: E402
from waves import MeasError  # noqa: E402

# A quad device conducts while its drain current is above this share of its node's branch
# current (design review R16).
ON_SHARE = 0.1


def current_events(t, i, t0, t1, level, name):
    """On/off history of one quad device over [t0, t1] from its drain current: on while
    i > level. Returns (on at t0, crossing times, state after each crossing), as gate_events."""
    tw, iw = waves.cut(t, i, t0, t1)
    if iw.max() <= level or iw.min() >= level:
        raise MeasError(f"current {name} never crosses {level:.3g} A in the window: "
                        "no transition")
    tc, rising = waves.crossings(tw, iw, level)
    return bool(iw[0] > level), tc, rising > 0


def branch_current(t, i1, i2, t0, t1, name):
    """The node's branch current: the median over the window's samples of i1 + i2 (the two
    devices share it; transitions are a small part of the window). Must be > 0."""
    _, s = waves.cut(t, i1 + i2, t0, t1)
    ib = float(np.median(s))
    if not ib > 0:
        raise MeasError(f"node {name}: branch current {ib:.3g} A is not positive")
    return ib


def main(argv=None):
    """Figures of quad.dat: for each node, branch_current, current_events of both devices and
    gain.quad_timing over the last --periods chopping periods; the worst over all nodes."""
    p = waves.parser("Quad make-before-break from its drain currents (quad.dat).")
    p.add_argument("--fchop", type=waves.positive, default=1e5, help="chopping frequency (Hz)")
    p.add_argument("--periods", type=waves.count, default=4,
                   help="whole chopping periods at the end of the record")
    p.add_argument("--nodes", required=True, help="comma-separated node names, e.g. fa,fb")
    args = p.parse_args(argv)
    nodes = [n for n in args.nodes.split(",") if n]
    if not nodes:
        raise MeasError("--nodes names no node")
    d = waves.read_wrdata(os.path.join(waves.data_dir(args.dir), "quad.dat"))
    t = d["time"]
    length = args.periods / args.fchop
    t0, t1 = waves.end_window(t, length)
    tov, gap = [], []
    for x in nodes:
        i1, i2 = waves.column(d, f"i{x}1"), waves.column(d, f"i{x}2")
        level = ON_SHARE * branch_current(t, i1, i2, t0, t1, x)
        ev = [current_events(t, i, t0, t1, level, f"i{x}{k}") for k, i in ((1, i1), (2, i2))]
        o, g = quad_timing(ev[0], ev[1], t0, t1)
        if not o:
            raise MeasError(f"no complete transition of i{x}1/i{x}2 in the window")
        tov += o
        gap += g
    return {"iov_min_ns": min(tov) * 1e9, "iov_max_ns": max(tov) * 1e9,
            "ioff_max_ns": max(gap) * 1e9, "n_transitions": float(len(tov))}


if __name__ == "__main__":
    waves.run(main)
