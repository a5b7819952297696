#!/usr/bin/env python3
"""flow_figures.py: the clock generator's flow figures from its reports (flow/clkgen.sh)."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8", errors="strict") as f:
            return f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise FigureError("can't read %s: %s" % (path, e))


# OpenSTA's check_setup and the readers' complaints that would leave a path untimed or a
# figure on a design other than the intended one.
TIMING_FAULTS = [
    (re.compile(r"^\s*(?:\[?ERROR|Error)\b", re.M), "an error"),
    (re.compile(r"unconstrained endpoint", re.I), "unconstrained endpoints"),
    (re.compile(r"no clock", re.I), "registers with no clock"),
    (re.compile(r"unclocked", re.I), "unclocked registers"),
    (re.compile(r"\b(?:STA|ORD|ODB)-\d+\].*(?:not found|no such|can't|cannot)", re.I),
     "a missing object"),
]


def worst_slack(path, kind):
    """The one 'worst slack max|min X' line of an openroad log, in ns, finite."""
    text = read(path)
    for rx, what in TIMING_FAULTS:
        m = rx.search(text)
        if m:
            line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.end())]
            raise FigureError("%s: %s: %s" % (path, what, line.strip()))
    found = re.findall(r"^worst slack %s (\S+)\s*$" % kind, text, re.M)
    if len(found) != 1:
        raise FigureError("%s: %d 'worst slack %s' lines, need one" % (path, len(found), kind))
    if not re.fullmatch(NUM, found[0]):
        raise FigureError("%s: worst slack %s is %r, not a number" % (path, kind, found[0]))
    value = float(found[0])
    # OpenSTA prints INF or 1e30 when no path is checked at all
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FigureError("%s: worst slack %s is %r: no path was timed" % (path, kind, found[0]))
    return value


def router_violations(log_path, rpt_path):
    """(route violations after the last iteration, antenna nets), checked against the report."""
    log = read(log_path)
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise FigureError("%s: no 'Number of violations' line: the detailed router did not "
                          "finish an iteration" % log_path)
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M):
        raise FigureError("%s: no 'Complete detail routing' line" % log_path)
    drt = int(counts[-1])
    ant = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", log, re.M)
    if not ant:
        raise FigureError("%s: no antenna check ('Found N net violations')" % log_path)
    rpt = read(rpt_path)
    listed = len(re.findall(r"^violation type:", rpt, re.M))
    leftover = [ln for ln in rpt.splitlines()
                if ln.strip() and not re.match(r"^(violation type:|\s+\S)", ln)]
    if leftover:
        raise FigureError("%s: unread line %r" % (rpt_path, leftover[0]))
    if listed != drt:
        raise FigureError("%s lists %d violations, %s says %d" % (rpt_path, listed, log_path, drt))
    return drt, int(ant[-1])


# Chip density rules of the flow's deck (ihp-sg13g2 sg13g2_minimal.lydrc): global and 800 um
# window coverage, judged on the whole chip after its fill. A lone block of 100 um can't meet
# them with the flow's own fill (8-15% of Metal1 to Metal5, 11% of Activ and of GatPoly, against
# 35%, 35% and 15%), so they are counted apart from the violations.
CHIP_DENSITY = {"AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d"} \
    | {"M%d.j/k" % n for n in range(1, 6)} | {"M%dFil.h/k" % n for n in range(1, 6)}


def drc_items(path, log_path):
    """(block items, chip-density items) of a KLayout report, checked against the DRC log."""
    text = read(path)
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FigureError("%s: not a KLayout report database: %s" % (path, e))
    if root.tag != "report-database" or root.find("items") is None \
            or root.find("categories") is None:
        raise FigureError("%s: no report-database with categories and items" % path)
    known = {c.findtext("name", "").strip() for c in root.find("categories").findall("category")}
    block = chip = 0
    for item in root.find("items").findall("item"):
        cat = item.findtext("category", default="").strip().strip("'")
        if cat not in known:
            raise FigureError("%s: an item of unknown category %r" % (path, cat))
        mult = item.findtext("multiplicity", default="1").strip()
        if not mult.isdigit():
            raise FigureError("%s: item multiplicity %r" % (path, mult))
        if cat in CHIP_DENSITY:
            chip += int(mult)
        else:
            block += int(mult)
    totals = re.findall(r"^Number of DRC errors: (\d+)\s*$", read(log_path), re.M)
    if len(totals) != 1:
        raise FigureError("%s: %d 'Number of DRC errors' lines, need one" % (log_path, len(totals)))
    if int(totals[0]) != block + chip:
        raise FigureError("%s holds %d items, %s says %d" % (path, block + chip, log_path,
                                                              int(totals[0])))
    return block, chip


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--setup", required=True)      # flow/sta.tcl log, slow corner
    ap.add_argument("--hold", required=True)       # flow/sta.tcl log, fast corner
    ap.add_argument("--route-log", required=True)  # 5_2_route.log
    ap.add_argument("--route-drc", required=True)  # 5_route_drc.rpt
    ap.add_argument("--drc", required=True)        # 6_drc.lyrdb
    ap.add_argument("--drc-log", required=True)    # 6_drc.log
    ap.add_argument("--detail")                    # the parts of the sum
    a = ap.parse_args(argv)
    try:
        setup = worst_slack(a.setup, "max")
        hold = worst_slack(a.hold, "min")
        drt, ant = router_violations(a.route_log, a.route_drc)
        drc, chip = drc_items(a.drc, a.drc_log)
    except FigureError as e:
        print("flow_figures.py: %s" % e, file=sys.stderr)
        return 1
    if a.detail:
        with open(a.detail, "w") as f:
            f.write("setup_slack_ns = %.4f (slow corner, late derate 1.05)\n" % setup)
            f.write("hold_slack_ns = %.4f (fast corner, early derate 0.95)\n" % hold)
            f.write("detailed_route_violations = %d\nantenna_nets = %d\ndrc_items = %d\n"
                    "drc_chip_density_items = %d (not counted: the chip's fill)\n"
                    % (drt, ant, drc, chip))
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("violations = %d" % (drt + ant + drc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
