#!/usr/bin/env python3
"""corners_md.py: docs/corners.md from the runs of `make corners` (build/corners/).

Each folder given holds one `signoff sim` run (its spec/values.csv: row, where, value, unit,
netlist; and spec/BENCH/CORNER*/run.log and post.log with `name = value` lines). Writes, for
each folder, a table of every row's figure at each corner (where) with its netlist, and a table
of the operating-point figures named by --op at each corner. A folder without spec/values.csv,
or a values.csv without its header, fails: a run that made nothing is not a table.
Usage: python3 tools/corners_md.py --title T [--op NAME ...] RUN_DIR [RUN_DIR ...] > FILE
"""

import argparse
import csv
import os
import re
import sys

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class CornersError(Exception):
    """A run folder that can't be read."""


def read_values(run_dir):
    """Rows of spec/values.csv as (row, where, value, unit, netlist); the header must be
    exactly row,where,value,unit,netlist."""
    path = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.isfile(path):
        raise CornersError(f"{path}: not found")
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CornersError(f"{path}: not a values table")
    return [tuple(r) for r in rows[1:] if r]


def read_figures(run_dir, names):
    """{(bench, where): {name: value}} from every run.log and post.log under spec/BENCH/WHERE/
    for the given names (the last value printed wins, as ngspice prints a vector once)."""
    out = {}
    spec = os.path.join(run_dir, "spec")
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for where in sorted(os.listdir(bdir)):
            got = {}
            for log in ("run.log", "post.log"):
                p = os.path.join(bdir, where, log)
                if not os.path.isfile(p):
                    continue
                with open(p, errors="replace") as fh:
                    for line in fh:
                        m = FIG.match(line)
                        if m and m.group(1) in names:
                            got[m.group(1)] = float(m.group(2))
            if got:
                out[(bench, where)] = got
    return out


def table(header, rows):
    """A markdown table."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines)


def render(run_dir, ops):
    """The section of one run: rows by corner, then the operating-point figures by corner."""
    vals = read_values(run_dir)
    wheres = sorted({w for _, w, _, _, _ in vals})
    rows = {}
    for row, where, value, unit, net in vals:
        rows.setdefault((row, unit), {})[where] = f"{float(value):.4g} ({net})"
    body = [f"### {os.path.basename(os.path.normpath(run_dir))}", ""]
    body.append(table(["row", "unit"] + wheres,
                      [[r, u] + [rows[(r, u)].get(w, "no value") for w in wheres]
                       for (r, u) in sorted(rows)]))
    if ops:
        figs = read_figures(run_dir, set(ops))
        if figs:
            keys = sorted(figs)
            body += ["", table(["figure"] + [f"{b} {w}" for b, w in keys],
                               [[n] + [f"{figs[k][n]:.4g}" if n in figs[k] else "" for k in keys]
                                for n in ops])]
    return "\n".join(body) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--title", required=True)
    p.add_argument("--op", action="append", default=[], help="operating-point figure to list")
    p.add_argument("runs", nargs="+")
    args = p.parse_args(argv)
    try:
        parts = [render(r, args.op) for r in args.runs]
    except (CornersError, OSError, ValueError) as e:
        print(f"corners_md: {e}", file=sys.stderr)
        return 2
    sys.stdout.write(f"# {args.title}\n\n" + "\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
