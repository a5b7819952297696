#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

SENTINEL_UM = 10000.0      # printed where nothing was found to measure, not 0
NO_NPLUS_UM = -1.0         # lu_worst_um when there is no N+ outside NWell
LU_B_UM = 20.0             # LU.b: max distance from N+ to a substrate tie
SEARCH_FACTOR = 10.0       # wide-line space search window, in required spaces
GDS_HEADER = b"\x00\x06\x00\x02"   # GDSII HEADER record: length 6, type 0x0002

# GDS layer/datatype of the drawing layers (the kit's layers_def.drc and sg13g2.map). Fill
# (datatype 22) and pins are not read, as in the kit's deck.
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell.block": (46, 21), "DigiSub": (60, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# Space beside a wide line (M1.e, M1.f, Mn.e, Mn.f, TM2.bR, the last a recommended rule):
# (figure name, layer, wider than um, run above um, required space um, layer taken off W)
WIDE_RULES = [("M1_e", "Metal1", 0.30, 1.0, 0.22, None),
              ("M1_f", "Metal1", 10.0, 10.0, 0.60, None)]
for _n in range(2, 6):
    WIDE_RULES += [(f"M{_n}_e", f"Metal{_n}", 0.39, 1.0, 0.24, None),
                   (f"M{_n}_f", f"Metal{_n}", 10.0, 10.0, 0.60, None)]
WIDE_RULES.append(("TM2_bR", "TopMetal2", 5.0, 50.0, 5.0, "IND"))


class KitRulesError(Exception):
    """A layout that cannot be measured; the message is the one-line reason."""


def load(path, top):
    """(layout, cell) of the GDS file at path and its cell named top."""
    if not os.path.isfile(path):
        raise KitRulesError(f"no such file: {path}")
    with open(path, "rb") as f:
        if f.read(4) != GDS_HEADER:
            raise KitRulesError(f"not a GDS file (no HEADER record): {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise KitRulesError(f"unreadable GDS {path}: {str(e).splitlines()[0]}") from None
    if not layout.has_cell(top):
        tops = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise KitRulesError(f"no cell {top} in {path} (top cells: {tops})")
    cell = layout.cell(top)
    if cell.dbbox().empty():
        raise KitRulesError(f"empty layout: cell {top} in {path} has no shapes")
    return layout, cell


def flat(layout, cell, name):
    """Merged flat region of layer `name` in cell and all below it."""
    li = layout.find_layer(*LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def lu_regions(r):
    """(N+, ties) outside NWell, derived as the kit's deck does (nact_fet, ptap)."""
    # PWell is everywhere but NWell, PWell.block and DigiSub's 1 dbu rim; a tie needs no contact
    not_pwell = r["NWell"] + r["PWell.block"] + (r["DigiSub"] - r["DigiSub"].sized(-1))
    nplus = (r["Activ"] - r["pSD"] - r["nSD.block"]) - not_pwell
    ties = (r["Activ"] & r["pSD"]) - not_pwell
    return nplus.merged(), ties.merged()


def disc(r_dbu):
    """Disc of radius r (dbu) as an inscribed polygon, its sagitta at most 0.5 dbu."""
    n = max(8, math.ceil(math.pi / math.acos(1.0 - 0.5 / r_dbu))) if r_dbu > 0.5 else 8
    pts = [db.Point(round(r_dbu * math.cos(2 * math.pi * k / n)),
                    round(r_dbu * math.sin(2 * math.pi * k / n))) for k in range(n)]
    return db.Polygon(pts)


def raw_region():
    """An empty region that keeps its shapes apart, for per-shape selection."""
    reg = db.Region()
    reg.merged_semantics = False
    return reg


def dilation_near(ties, r_dbu, rest):
    """The parts of ties (+) D(r), the Minkowski sum with a disc, that touch rest."""
    # A rectangle 2r wide along each edge and a disc at each vertex, built only near rest
    edges = ties.edges()
    parts = raw_region()
    parts += edges.extended(0, 0, r_dbu, r_dbu, False)
    parts = parts.interacting(rest)
    boxes = raw_region()
    for e in edges.each():
        boxes.insert(db.Box(e.p1.x - r_dbu, e.p1.y - r_dbu, e.p1.x + r_dbu, e.p1.y + r_dbu))
    d = disc(r_dbu)
    for b in boxes.interacting(rest).each():
        c = b.bbox().center()
        parts.insert(d.moved(c.x, c.y))
    return parts


def covered(nplus, ties, r_dbu):
    """True when every point of N+ lies within r of a tie."""
    # Manhattan ties are bracketed first: sized by r with square corners (outside the disc sum)
    # and with corners cut by chords (inside it). Discs are built only for N+ between the two.
    if ties.non_rectilinear().is_empty():
        if not (nplus - ties.sized(r_dbu, r_dbu, 2)).is_empty():
            return False
        rest = nplus - ties.sized(r_dbu, r_dbu, 0)
    else:
        rest = nplus - ties
    if rest.is_empty():
        return True
    return (rest - dilation_near(ties, r_dbu, rest)).is_empty()


def lu_worst_dbu(nplus, ties, start_dbu):
    """Largest distance from a point of N+ to its nearest tie, in dbu."""
    # Bisection on r: doubled from start until covered, then halved down to one grid step. The
    # upper end is within 3 dbu of the exact distance (the disc's sagitta and vertex rounding).
    lo, hi = 0, max(1, start_dbu)
    while not covered(nplus, ties, hi):
        lo, hi = hi, 2 * hi
        if hi > 2 ** 40:
            raise KitRulesError("LU.b: N+ not covered by the ties grown by 2^40 dbu")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if covered(nplus, ties, mid):
            hi = mid
        else:
            lo = mid
    return hi


def wide_part(region, w_dbu):
    """The parts of region wider than w (opening by a square of side w)."""
    # A line exactly w wide erodes to nothing; the narrow stub of a line that narrows is not wide
    h = w_dbu // 2
    return region.sized(-h).sized(h)


def wide_spaces(metal, wide, run_dbu, window_dbu):
    """Spaces (dbu) between the outlines of wide and metal over a run above `run`."""
    # Edge pairs facing each other from outside, below 90 degrees, Euclidean. The run is one
    # edge's projection on the other, above c by one grid step as the kit's c + 0.001 um, on
    # whole edges of the merged outlines (not summed over a jogged neighbour).
    # Unshielded, unlike the kit's deck: a neighbour that is itself wide, or the same shape
    # across a notch, counts too. The extra pairs lie behind a nearer edge, itself measured, so
    # they lower the least space only where that nearer edge's run is too short to count.
    pairs = metal.separation_check(wide, window_dbu, False, db.Region.Euclidian, None,
                                   run_dbu + 1, None, False)
    return [ep.distance() for ep in pairs.each()]


def measure(layout, cell):
    """([(name, value um)], [note]) of the layout's cell."""
    dbu = layout.dbu
    r = {name: flat(layout, cell, name) for name in LAYERS}
    if all(reg.is_empty() for reg in r.values()):
        raise KitRulesError(f"empty layout: cell {cell.name} has no shapes on the layers "
                            "these rules read")
    figures, notes = [], []

    # LU.b: every part of N+ within 20 um of a tie. The kit flags an N+ shape only when no part
    # of it comes that near (grown in 0.5 um octagon steps), so a large N+ area tied at one end
    # passes there; here it is measured to its farthest point.
    nplus, ties = lu_regions(r)
    if nplus.is_empty():
        figures.append(("lu_worst_um", NO_NPLUS_UM))
        notes.append(f"lu_worst_um: no N+ Activ outside NWell, nothing to tie; "
                     f"{NO_NPLUS_UM:g} is a sentinel, not a distance")
    elif ties.is_empty():
        figures.append(("lu_worst_um", SENTINEL_UM))
        notes.append(f"lu_worst_um: N+ Activ outside NWell but no substrate tie (pSD Activ "
                     f"outside NWell); {SENTINEL_UM:g} is a sentinel")
    else:
        worst = lu_worst_dbu(nplus, ties, round(LU_B_UM / dbu))
        figures.append(("lu_worst_um", worst * dbu))

    # Space beside a wide line
    margins = []
    for name, layer, w_um, c_um, s_um, minus in WIDE_RULES:
        wide = wide_part(r[layer] - r[minus] if minus else r[layer], round(w_um / dbu))
        if wide.is_empty():
            figures.append((f"{name}_space_um", SENTINEL_UM))
            notes.append(f"{name}_space_um: no {layer} line wider than {w_um:g} um; "
                         f"{SENTINEL_UM:g} is a sentinel")
            continue
        window = round(SEARCH_FACTOR * s_um / dbu)
        spaces = wide_spaces(r[layer], wide, round(c_um / dbu), window)
        if not spaces:
            figures.append((f"{name}_space_um", SENTINEL_UM))
            notes.append(f"{name}_space_um: no {layer} edge within {window * dbu:g} um beside "
                         f"a line wider than {w_um:g} um over a run above {c_um:g} um; "
                         f"{SENTINEL_UM:g} is a sentinel")
            continue
        space = min(spaces) * dbu
        figures.append((f"{name}_space_um", space))
        margins.append((space - s_um, name, space, s_um))

    # Least margin over the rules, negative when violated
    if margins:
        m, name, space, s_um = min(margins)
        figures.append(("wide_space_margin_um", m))
        notes.append(f"wide_space_margin_um: worst at {name}, {space:.3f} um against {s_um:g} um")
    else:
        figures.append(("wide_space_margin_um", SENTINEL_UM))
        notes.append(f"wide_space_margin_um: no space beside a wide line on any layer; "
                     f"{SENTINEL_UM:g} is a sentinel")
    return figures, notes


def combine(results):
    """(worst figures, notes with each block's own) of [(block, figures, notes), ...]."""
    # lu_worst_um the largest, every space and margin the smallest. The sentinels fall out of
    # that: -1 (no N+) only where no block has N+, 10000 (no tie) wins, and 10000 (nothing
    # found) only where no block found a space.
    names = [n for n, _ in results[0][1]]
    for block, figs, _ in results:
        if [n for n, _ in figs] != names:
            raise KitRulesError(f"{block}: figures differ from the first block's")
    out = []
    for k, name in enumerate(names):
        vals = [figs[k][1] for _, figs, _ in results]
        out.append((name, max(vals) if name == "lu_worst_um" else min(vals)))
    notes = []
    for block, figs, bnotes in results:
        notes.append(f"{block}: " + ", ".join(f"{n} {v:.3f}" for n, v in figs))
        notes += [f"{block}: {n}" for n in bnotes]
    return out, notes


def main(argv):
    """Print the figures of argv = [LAYOUT.gds, TOPCELL, ...]; 0 when measured, 2 when not."""
    # Several layouts: each measured alone, the worst over all printed
    if len(argv) < 2 or len(argv) % 2:
        print("kitrules: usage: kitrules.py LAYOUT.gds TOPCELL [LAYOUT.gds TOPCELL ...]",
              file=sys.stderr)
        return 2
    try:
        results = []
        for path, top in zip(argv[0::2], argv[1::2]):
            layout, cell = load(path, top)
            figs, bnotes = measure(layout, cell)
            results.append((top, figs, bnotes))
        if len(results) == 1:
            figures, notes = results[0][1], results[0][2]
        else:
            figures, notes = combine(results)
    except KitRulesError as e:
        print(f"kitrules: {e}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
