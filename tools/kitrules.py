#!/usr/bin/env python3
"""kitrules.py: the project's own measure of two SG13G2 kit rules on a drawn layout.

Usage: python3 tools/kitrules.py LAYOUT.gds TOPCELL [LAYOUT.gds TOPCELL ...]

With several layouts (the drawn core's blocks, each its own GDS), each is measured alone and
the figures are the worst over all (combine()); each block's own figures follow as notes.

Reads a GDS file, takes the named cell with everything under it as flat merged regions
(db.Region over a recursive shape iterator), and prints `name = number` lines and `note:`
lines. A missing, unreadable or garbled file, a missing cell or an empty layout exits 2 with a
one-line reason; no figure is ever printed as 0 for "could not measure".

Layers (GDS layer/datatype, drawing datatypes, as in the kit's
libs.tech/klayout/tech/drc/rule_decks/layers_def.drc; Metal and TopMetal also in
libs.tech/klayout/tech/sg13g2.map): Activ 1/0, nSD.block 7/21, pSD 14/0, NWell 31/0,
PWell.block 46/21, DigiSub 60/0, IND 27/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0,
Metal5 67/0, TopMetal2 134/0. Fill (datatype 22) and pins are not read, as in the kit's deck.

1. LU.b, every part of an N+ area outside NWell lies within 20 um of a substrate tie.
   As the kit's deck (ihp-sg13g2.drc) derives them:
     PWell  = everywhere - NWell - PWell.block - (DigiSub - DigiSub sized by -1 nm)
     N+     = (Activ - (pSD + nSD.block)) & PWell      (the kit's nact_fet)
     tie T  = (Activ & pSD) & PWell                      (the kit's ptap; contacts not required)
   lu_worst_um = max over p in N+ of min over q in T of |p - q| (Euclidean), the directed
   Hausdorff distance from N+ to T, so a point deep inside a large N+ area counts. It is found
   by bisection over the grow size r: N+ is covered when N+ - (T (+) D(r)) is empty, with (+)
   the Minkowski sum and D(r) the disc of radius r. T (+) D(r) is built as T, a rectangle 2r
   wide along each edge of T and a disc at each vertex (a polygon inscribed in the circle, with
   a sagitta of at most 0.5 grid steps); for Manhattan ties it is first bracketed by T sized by
   r with square corners (outside) and with its corners cut by chords (inside), so that discs
   are drawn only where N+ lies between the two. r starts at 20 um, doubles until N+ is
   covered, then the bracket is halved down to one database unit (1 nm in the kit's layouts);
   the figure is its upper end, within 3 database units of the exact distance (the disc
   polygon's sagitta and vertex rounding).
   The kit's check differs: it flags an N+ shape only when no part of it comes within 20 um
   (grown in 0.5 um octagon steps) of a tie, so a large N+ area tied at one end passes there
   and is measured in full here.
   No N+ outside NWell: lu_worst_um = -1 (sentinel; nothing to tie) with a note.
   N+ but no tie at all: lu_worst_um = 10000 (sentinel) with a note.

2. Space beside a wide line (kit rules M1.e, M1.f, Mn.e, Mn.f for Metal2..Metal5, TM2.bR).
   Each rule has a layer L, a width w, a run c and a required space s:
     M1_e   Metal1        w 0.30  c 1.0   s 0.22
     M1_f   Metal1        w 10    c 10    s 0.60
     Mn_e   Metal2..5     w 0.39  c 1.0   s 0.24
     Mn_f   Metal2..5     w 10    c 10    s 0.60
     TM2_bR TopMetal2     w 5     c 50    s 5.0  (wide part taken on TopMetal2 - IND, as the kit)
   Wide part W: the opening of L by a square of side w, (L sized -w/2) sized +w/2: the parts of
   L wider than w (a line exactly w wide erodes to nothing); the narrow stub of a line that
   narrows is not wide.
   Beside a wide line: a pair of edges, one on the outline of W and one on the outline of L,
   that face each other from outside (each lies on the outer side of the other, at an angle
   below 90 degrees). The edge of L may belong to another shape, to another wide line, or to the
   same shape across a notch. Space = Euclidean distance between the two edges.
   Run: the length of the projection of one edge of the pair onto the other (for parallel
   edges, the length over which they face each other); the pair counts when the run is above
   c (at least c + 1 grid step, as the kit's c + 0.001 um). Edges are whole edges of the merged
   outlines, so a run is not summed over a jogged neighbour.
   NAME_space_um = least space over the counting pairs within a search window of 10 s. The kit's
   deck (5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc) defines W, the run and the
   metric the same way but with shielding on, where the outline of W, lying on the outline of
   L, shields it from a neighbour that is itself wide (two wide lines or a wide notch); this
   measure is unshielded, so those count too. Unshielding adds only pairs that lie behind a
   nearer edge, itself measured, so it lowers no least space except where that nearer edge's
   run is too short to count. TM2.bR is one of the kit's recommended rules.
   No wide line on the layer, or none with a counting neighbour within the window: 10000
   (sentinel) with a note. wide_space_margin_um = least (space - s) over the measured rules
   (negative: violated); 10000 with a note when no rule found a space.
"""

import math
import os
import sys

import klayout.db as db

SENTINEL_UM = 10000.0      # printed where nothing was found to measure (never 0)
NO_NPLUS_UM = -1.0         # lu_worst_um when there is no N+ outside NWell
LU_B_UM = 20.0             # LU.b: max distance from N+ to a substrate tie
SEARCH_FACTOR = 10.0       # wide-line space search window, in required spaces
GDS_HEADER = b"\x00\x06\x00\x02"   # GDSII HEADER record: length 6, type 0x0002

LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell.block": (46, 21), "DigiSub": (60, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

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
    """(layout, cell): the GDS file at path and its cell named top. Fails on a missing file,
    a file that does not start with a GDSII HEADER record, a read error or a missing cell."""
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
    """The merged flat region of kit layer `name` (LAYERS) in cell and all its children."""
    li = layout.find_layer(*LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def lu_regions(r):
    """(N+, ties) from the flat layers r: PWell = bbox - NWell - PWell.block - DigiSub's
    1-dbu outline; N+ = (Activ - pSD - nSD.block) & PWell; ties = Activ & pSD & PWell."""
    not_pwell = r["NWell"] + r["PWell.block"] + (r["DigiSub"] - r["DigiSub"].sized(-1))
    nplus = (r["Activ"] - r["pSD"] - r["nSD.block"]) - not_pwell
    ties = (r["Activ"] & r["pSD"]) - not_pwell
    return nplus.merged(), ties.merged()


def disc(r_dbu):
    """Disc of radius r (dbu) as a polygon inscribed in the circle, n vertices with
    n = ceil(pi / acos(1 - 0.5 / r)) so that the sagitta r (1 - cos(pi / n)) <= 0.5 dbu."""
    n = max(8, math.ceil(math.pi / math.acos(1.0 - 0.5 / r_dbu))) if r_dbu > 0.5 else 8
    pts = [db.Point(round(r_dbu * math.cos(2 * math.pi * k / n)),
                    round(r_dbu * math.sin(2 * math.pi * k / n))) for k in range(n)]
    return db.Polygon(pts)


def raw_region():
    """An empty region that keeps its shapes apart (no merging), for per-shape selection."""
    reg = db.Region()
    reg.merged_semantics = False
    return reg


def dilation_near(ties, r_dbu, rest):
    """The parts of ties (+) D(r) that touch rest: ties (+) D(r) = ties + the rectangle 2r wide
    along each edge + D(r) at each vertex (the nearest point of the outline to a point within
    r of it is inside an edge or a vertex); only rectangles and discs near rest are built."""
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
    """True when N+ - (ties (+) D(r)) is empty: every point of N+ within r of a tie.
    Manhattan ties take two bounds first: ties sized by r with square corners contain
    ties (+) D(r) (N+ outside them: not covered), ties sized by r with every corner cut by a
    chord of the arc lie inside it (N+ inside them: covered); what is left between the two is
    tested against dilation_near. Other ties are tested against dilation_near whole."""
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
    """max_{p in N+} min_{q in ties} |p - q| in dbu, by bisection: the least r on the grid with
    covered(r), from r = start (doubled until covered) down to a bracket of one grid step."""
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
    """Opening of region by a square of side w: (region sized -w/2) sized +w/2, the parts
    wider than w."""
    h = w_dbu // 2
    return region.sized(-h).sized(h)


def wide_spaces(metal, wide, run_dbu, window_dbu):
    """Spaces (dbu) of the edge pairs (outline of metal, outline of wide) facing each other
    from outside, closer than window, with a projected run >= run + 1: Euclidean, unshielded,
    edges at an angle below 90 degrees."""
    pairs = metal.separation_check(wide, window_dbu, False, db.Region.Euclidian, None,
                                   run_dbu + 1, None, False)
    return [ep.distance() for ep in pairs.each()]


def measure(layout, cell):
    """All figures: ([(name, value um)], [note]) for the layout's cell."""
    dbu = layout.dbu
    r = {name: flat(layout, cell, name) for name in LAYERS}
    if all(reg.is_empty() for reg in r.values()):
        raise KitRulesError(f"empty layout: cell {cell.name} has no shapes on the layers "
                            "these rules read")
    figures, notes = [], []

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
    """The worst of several blocks' figures, given [(block, figures, notes), ...] in the same
    figure order: lu_worst_um the largest (the -1 sentinel, no N+, only if every block has
    none; a 10000 sentinel, N+ with no tie, dominates), every space and margin the smallest
    (a 10000 sentinel, nothing found, only where no block found one). Returns (figures, notes):
    each block's own figures as notes."""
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
