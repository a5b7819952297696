import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kitrules.py"
KIT_DRC = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
           / "tech" / "drc" / "rule_decks")

# GDS layer/datatype of the kit's drawing layers (layers_def.drc): this file's own, not the
# script's, so that a test can check both against the kit
ACTIV, NSD, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 0), (14, 0), (31, 0), (46, 21)
M1, M2, M3, M4, M5, TM2, IND = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0), (27, 0)

TOL_LU = 0.003     # um: the bisection's grid step and the disc polygon's sagitta
TOL_SP = 0.0005    # um: spaces are exact on the 1 nm grid
SENTINEL = 10000.0

WIDE_NAMES = ["M1_e", "M1_f", "M2_e", "M2_f", "M3_e", "M3_f", "M4_e", "M4_f", "M5_e", "M5_f",
              "TM2_bR"]


def draw(tmp_path, shapes, name="t.gds", top="top"):
    """Write shapes [(layer, (x1, y1, x2, y2) in um, or [(x, y), ...] for a polygon)] into cell
    `top` of a GDS file."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for layer, shape in shapes:
        if isinstance(shape, list):
            shape = db.DPolygon([db.DPoint(x, y) for x, y in shape])
        else:
            shape = db.DBox(*shape)
        cell.shapes(ly.layer(*layer)).insert(shape)
    path = tmp_path / name
    ly.write(str(path))
    return path


def run(path, top="top"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True,
                          text=True, timeout=120, env={**os.environ, "HOME": ""})


def figures(tmp_path, shapes):
    """({name: value}, [notes]) printed for the drawn layout; the run must succeed."""
    res = run(draw(tmp_path, shapes))
    assert res.returncode == 0, res.stderr
    figs, notes = {}, []
    for line in res.stdout.splitlines():
        if line.startswith("note: "):
            notes.append(line[6:])
            continue
        m = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line)
        assert m, f"not a figure line: {line!r}"
        figs[m.group(1)] = float(m.group(2))
    assert set(figs) == {"lu_worst_um", "wide_space_margin_um"} | {f"{n}_space_um"
                                                                    for n in WIDE_NAMES}
    assert all(v != 0.0 for v in figs.values()), res.stdout
    return figs, notes


def nplus(box):
    return [(ACTIV, box), (NSD, box)]


def tie(box):
    return [(ACTIV, box), (PSD, box)]


# --- LU.b -----------------------------------------------------------------------------------

@pytest.mark.parametrize("far", [19.0, 21.0])
def test_lu_tie_at_19_and_21_um(tmp_path, far):
    """N+ 1 x 1 um at x 0..1, tie at x far..far+1 beside it: the farthest N+ point (x = 0)
    is `far` from the tie, 1 um inside LU.b at 19 and 1 um outside at 21."""
    figs, _ = figures(tmp_path, nplus((0, 0, 1, 1)) + tie((far, 0, far + 1, 1)))
    assert figs["lu_worst_um"] == pytest.approx(far, abs=TOL_LU)
    assert 20.0 - figs["lu_worst_um"] == pytest.approx(20.0 - far, abs=TOL_LU)


@pytest.mark.parametrize("d, worst", [(13.0, 13.0 * math.sqrt(2)), (15.0, 15.0 * math.sqrt(2))])
def test_lu_diagonal_is_euclidean(tmp_path, d, worst):
    """Tie at (d, d)..(d+1, d+1), N+ at 0..1: farthest N+ corner (0, 0) to tie corner (d, d) is
    d sqrt 2 (18.385 and 21.213 um); a square grow would read d."""
    figs, _ = figures(tmp_path, nplus((0, 0, 1, 1)) + tie((d, d, d + 1, d + 1)))
    assert figs["lu_worst_um"] == pytest.approx(worst, abs=TOL_LU)


def test_lu_slanted_tie(tmp_path):
    """A triangular tie (20, 0), (20, 20), (0, 20) with its slanted edge x + y = 20 facing N+
    at 0..1: the N+ corner (0, 0) is 20 / sqrt 2 = 14.142 um from that edge (foot (10, 10)),
    not 20 um from a vertex."""
    tri = [(20, 0), (20, 20), (0, 20)]
    figs, _ = figures(tmp_path, nplus((0, 0, 1, 1)) + [(ACTIV, tri), (PSD, tri)])
    assert figs["lu_worst_um"] == pytest.approx(20 / math.sqrt(2), abs=TOL_LU)


def test_lu_interior_point_of_large_nplus(tmp_path):
    """N+ 60 x 60 um inside a tie ring 1 um away: every edge of N+ is 1 um from a tie, but its
    centre is 30 + 1 = 31 um from the ring."""
    ring = [(-2, -2, 62, -1), (-2, 61, 62, 62), (-2, -1, -1, 61), (61, -1, 62, 61)]
    shapes = nplus((0, 0, 60, 60))
    for b in ring:
        shapes += tie(b)
    figs, _ = figures(tmp_path, shapes)
    assert figs["lu_worst_um"] == pytest.approx(31.0, abs=TOL_LU)


def test_lu_activ_without_implant_is_nplus(tmp_path):
    """Activ with no implant at all is N+ as the kit defines it (Activ not under pSD): 7 um."""
    figs, _ = figures(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie((7, 0, 8, 1)))
    assert figs["lu_worst_um"] == pytest.approx(7.0, abs=TOL_LU)


@pytest.mark.parametrize("cover, worst", [
    (NWELL, 5.0), (PWELL_BLOCK, 5.0), (None, math.hypot(210 - 6, 10 - 1))])
def test_lu_nplus_in_nwell_not_counted(tmp_path, cover, worst):
    """N+ 0..1 with a tie at 5..6 (5 um), and N+ 200..210 x 0..10 under `cover`: under NWell or
    PWell.block it is not counted; uncovered, its corner (210, 10) is hypot(204, 9) from the
    tie corner (6, 1): 204.198 um."""
    shapes = nplus((0, 0, 1, 1)) + tie((5, 0, 6, 1)) + nplus((200, 0, 210, 10))
    if cover:
        shapes.append((cover, (190, -10, 220, 20)))
    figs, _ = figures(tmp_path, shapes)
    assert figs["lu_worst_um"] == pytest.approx(worst, abs=TOL_LU)


def test_lu_pplus_in_nwell_is_no_tie(tmp_path):
    """pSD Activ 2 um right of the N+ but inside NWell is no substrate tie; the tie at the left,
    its right edge at x = -9, is 10 um from the N+ edge at x = 1."""
    shapes = (nplus((0, 0, 1, 1)) + tie((3, 0, 4, 1)) + [(NWELL, (2.5, -1, 10, 2))]
              + tie((-10, 0, -9, 1)))
    figs, _ = figures(tmp_path, shapes)
    assert figs["lu_worst_um"] == pytest.approx(10.0, abs=TOL_LU)


@pytest.mark.parametrize("left, right", [((-6, -5), (16, 17)), ((-16, -15), (6, 7))])
def test_lu_nearer_tie_counts_both_orders(tmp_path, left, right):
    """N+ 0..1 between ties 5 and 15 um away, in both orders: max over x in [0, 1] of
    min(distance to each tie) = 6 um (the farther tie alone would give 16)."""
    shapes = nplus((0, 0, 1, 1)) + tie((left[0], 0, left[1], 1)) + tie((right[0], 0, right[1], 1))
    figs, _ = figures(tmp_path, shapes)
    assert figs["lu_worst_um"] == pytest.approx(6.0, abs=TOL_LU)


def test_lu_no_tie_is_sentinel(tmp_path):
    figs, notes = figures(tmp_path, nplus((0, 0, 1, 1)))
    assert figs["lu_worst_um"] == SENTINEL
    assert any(n.startswith("lu_worst_um:") and "no substrate tie" in n for n in notes)


def test_lu_no_nplus_is_sentinel(tmp_path):
    figs, notes = figures(tmp_path, tie((0, 0, 1, 1)))
    assert figs["lu_worst_um"] == -1.0
    assert any(n.startswith("lu_worst_um:") and "no N+" in n for n in notes)


# --- WIDE-LINE SPACE ------------------------------------------------------------------------

def wide_and_neighbour(layer, width, length, space, n_width, n_length=None):
    """A line `width` x `length` at x = 0 and a neighbour `n_width` wide at `space` to its right,
    both from y = 0; the neighbour `n_length` long (default: as long)."""
    n_length = length if n_length is None else n_length
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + n_width, n_length))]


@pytest.mark.parametrize("space", [0.23, 0.21])
def test_m1_wide_space(tmp_path, space):
    """Metal1 0.5 um wide beside a 0.2 um line at 0.23 / 0.21 um over 5 um: M1.e needs 0.22."""
    figs, notes = figures(tmp_path, wide_and_neighbour(M1, 0.5, 5, space, 0.2))
    assert figs["M1_e_space_um"] == pytest.approx(space, abs=TOL_SP)
    assert figs["wide_space_margin_um"] == pytest.approx(space - 0.22, abs=TOL_SP)
    assert figs["M1_f_space_um"] == SENTINEL                      # 0.5 um is not 10 um wide
    for other in ["M2_e", "M3_e", "M4_e", "M5_e", "TM2_bR"]:
        assert figs[f"{other}_space_um"] == SENTINEL
    assert any(n.startswith("M2_e_space_um:") and "no Metal2 line" in n for n in notes)


@pytest.mark.parametrize("space", [0.25, 0.23])
def test_m3_wide_space(tmp_path, space):
    """Metal3 0.5 um wide beside a 0.2 um line at 0.25 / 0.23 um: Mn.e needs 0.24; Metal2 and
    Metal4 stay empty (a swapped layer would show there)."""
    figs, _ = figures(tmp_path, wide_and_neighbour(M3, 0.5, 5, space, 0.2))
    assert figs["M3_e_space_um"] == pytest.approx(space, abs=TOL_SP)
    assert figs["wide_space_margin_um"] == pytest.approx(space - 0.24, abs=TOL_SP)
    assert figs["M2_e_space_um"] == SENTINEL and figs["M4_e_space_um"] == SENTINEL
    assert figs["M1_e_space_um"] == SENTINEL


@pytest.mark.parametrize("space", [5.1, 4.9])
def test_tm2_wide_space(tmp_path, space):
    """TopMetal2 6 um wide beside a 3 um line at 5.1 / 4.9 um over 60 um: TM2.bR needs 5."""
    figs, _ = figures(tmp_path, wide_and_neighbour(TM2, 6, 60, space, 3))
    assert figs["TM2_bR_space_um"] == pytest.approx(space, abs=TOL_SP)
    assert figs["wide_space_margin_um"] == pytest.approx(space - 5.0, abs=TOL_SP)


@pytest.mark.parametrize("extra", ["narrow", "ind", "short"])
def test_tm2_not_wide(tmp_path, extra):
    """TopMetal2 at 4 um: 4.9 um wide is not wide; 6 um wide under IND is not taken as wide (as
    in the kit); 6 um wide over a 40 um run is not above 50 um."""
    if extra == "narrow":
        shapes = wide_and_neighbour(TM2, 4.9, 60, 4.0, 3)
    elif extra == "ind":
        shapes = wide_and_neighbour(TM2, 6, 60, 4.0, 3) + [(IND, (-1, -1, 7, 61))]
    else:
        shapes = wide_and_neighbour(TM2, 6, 40, 4.0, 3)
    figs, notes = figures(tmp_path, shapes)
    assert figs["TM2_bR_space_um"] == SENTINEL
    assert any(n.startswith("TM2_bR_space_um:") for n in notes)


@pytest.mark.parametrize("width, expect", [(0.30, SENTINEL), (0.32, 0.19)])
def test_m1_narrow_line_not_wide(tmp_path, width, expect):
    """Two Metal1 lines at 0.19 um: 0.30 um wide is not wider than 0.3 (not counted); 0.32 is."""
    figs, notes = figures(tmp_path, wide_and_neighbour(M1, width, 5, 0.19, width))
    assert figs["M1_e_space_um"] == pytest.approx(expect, abs=TOL_SP)
    if expect == SENTINEL:
        assert any(n.startswith("M1_e_space_um:") and "wider than 0.3" in n for n in notes)
        assert figs["wide_space_margin_um"] == SENTINEL


@pytest.mark.parametrize("width, run_len, f_expect", [
    (10.5, 15, 0.5), (9.9, 15, SENTINEL), (10.5, 9.5, SENTINEL)])
def test_m2_ten_um_rule(tmp_path, width, run_len, f_expect):
    """Metal2 `width` wide beside a 1 um line at 0.5 um over `run_len`: Mn.f (0.6 um) counts only
    when width and run both pass 10 um; Mn.e (0.24 um) reads 0.5 in every case."""
    figs, _ = figures(tmp_path, wide_and_neighbour(M2, width, 20, 0.5, 1, run_len))
    assert figs["M2_f_space_um"] == pytest.approx(f_expect, abs=TOL_SP)
    assert figs["M2_e_space_um"] == pytest.approx(0.5, abs=TOL_SP)
    margin = 0.5 - 0.6 if f_expect != SENTINEL else 0.5 - 0.24
    assert figs["wide_space_margin_um"] == pytest.approx(margin, abs=TOL_SP)


@pytest.mark.parametrize("run_len, expect", [(0.8, 0.25), (1.0, 0.25), (1.1, 0.1)])
def test_m1_short_run(tmp_path, run_len, expect):
    """Metal1 0.5 x 5 um with a 0.2 um stub at 0.1 um on its left, `run_len` long, and a long
    line at 0.25 um on its right: the stub counts only over a run above 1 um."""
    shapes = [(M1, (0, 0, 0.5, 5)), (M1, (-0.3, 0, -0.1, run_len)), (M1, (0.75, 0, 0.95, 5))]
    figs, _ = figures(tmp_path, shapes)
    assert figs["M1_e_space_um"] == pytest.approx(expect, abs=TOL_SP)


@pytest.mark.parametrize("left, right", [(0.25, 0.23), (0.23, 0.25)])
def test_m1_worst_side_both_orders(tmp_path, left, right):
    """Metal1 0.5 um wide with 0.2 um lines at `left` and `right`: the worst is 0.23 either way."""
    shapes = [(M1, (0, 0, 0.5, 5)), (M1, (-left - 0.2, 0, -left, 5)),
              (M1, (0.5 + right, 0, 0.7 + right, 5))]
    figs, _ = figures(tmp_path, shapes)
    assert figs["M1_e_space_um"] == pytest.approx(0.23, abs=TOL_SP)


@pytest.mark.parametrize("s1, s3, rule", [(0.23, 0.27, "M1_e"), (0.25, 0.25, "M3_e")])
def test_margin_worst_rule_both_orders(tmp_path, s1, s3, rule):
    """Metal1 at s1 (needs 0.22) and Metal3 at s3 (needs 0.24): margins 0.01 / 0.03 and
    0.03 / 0.01; the worst margin is 0.01, at M1_e in the first and at M3_e in the second."""
    shapes = wide_and_neighbour(M1, 0.5, 5, s1, 0.2)
    shapes += [(M3, (x0 + 20, y0, x1 + 20, y1)) for _, (x0, y0, x1, y1)
               in wide_and_neighbour(M3, 0.5, 5, s3, 0.2)]
    figs, notes = figures(tmp_path, shapes)
    assert figs["M1_e_space_um"] == pytest.approx(s1, abs=TOL_SP)
    assert figs["M3_e_space_um"] == pytest.approx(s3, abs=TOL_SP)
    assert figs["wide_space_margin_um"] == pytest.approx(0.01, abs=TOL_SP)
    assert any(n.startswith(f"wide_space_margin_um: worst at {rule},") for n in notes)


def test_two_wide_lines_and_wide_notch(tmp_path):
    """Two Metal1 lines, both 0.5 um wide, at 0.21 um; and a Metal4 U of 0.5 um arms around a
    0.2 um notch: a space beside a wide line either way."""
    shapes = wide_and_neighbour(M1, 0.5, 5, 0.21, 0.5)
    shapes += [(M4, (0, 0, 0.5, 5)), (M4, (0.5, 0, 0.7, 0.5)), (M4, (0.7, 0, 1.2, 5))]
    figs, _ = figures(tmp_path, shapes)
    assert figs["M1_e_space_um"] == pytest.approx(0.21, abs=TOL_SP)
    assert figs["M4_e_space_um"] == pytest.approx(0.20, abs=TOL_SP)


# --- INPUTS THAT MUST FAIL ------------------------------------------------------------------

def assert_fails(res, word):
    assert res.returncode != 0
    assert "=" not in res.stdout
    lines = res.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("kitrules: ") and word in lines[0], res.stderr


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "none.gds"), "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    assert_fails(run(path), "not a GDS")


def test_truncated_gds(tmp_path):
    good = draw(tmp_path, wide_and_neighbour(M1, 0.5, 5, 0.23, 0.2))
    path = tmp_path / "cut.gds"
    path.write_bytes(good.read_bytes()[:120])
    assert_fails(run(path), "unreadable")


def test_missing_cell(tmp_path):
    assert_fails(run(draw(tmp_path, nplus((0, 0, 1, 1))), top="nokit_top"), "no cell")


def test_empty_layout(tmp_path):
    assert_fails(run(draw(tmp_path, [])), "empty layout")


def test_no_shape_on_read_layers(tmp_path):
    assert_fails(run(draw(tmp_path, [((99, 0), (0, 0, 1, 1))])), "empty layout")


def test_bad_arguments():
    res = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                         timeout=60)
    assert res.returncode != 0 and "usage" in res.stderr


# --- SEVERAL BLOCKS ---------------------------------------------------------------------------

def block_a():
    """N+ 1 x 1 with a tie whose far side is 19 um away; Metal1 0.5 um wide at 0.23 um."""
    return (nplus((0, 0, 1, 1)) + tie((-19, 0, -18, 1))
            + wide_and_neighbour(M1, 0.5, 5, 0.23, 0.2))


def block_b():
    """N+ 1 x 1 with a tie 12 um away; Metal1 0.5 um wide at 0.21 um."""
    return (nplus((0, 0, 1, 1)) + tie((-12, 0, -11, 1))
            + wide_and_neighbour(M1, 0.5, 5, 0.21, 0.2))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_several_blocks_worst_of_each(tmp_path, order):
    """The worst LU distance is block a's 19 um, the worst Metal1 space block b's 0.21 um, in
    either order of the arguments; each block's own figures follow as notes."""
    paths = {"a": draw(tmp_path, block_a(), name="a.gds", top="blk_a"),
             "b": draw(tmp_path, block_b(), name="b.gds", top="blk_b")}
    args = [x for k in order for x in (str(paths[k]), f"blk_{k}")]
    res = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                         timeout=120)
    assert res.returncode == 0, res.stderr
    figs = dict((m.group(1), float(m.group(2))) for m in
                re.finditer(r"^(\w+) = (-?[0-9.]+)$", res.stdout, re.M))
    assert figs["lu_worst_um"] == pytest.approx(19.0, abs=TOL_LU)
    assert figs["M1_e_space_um"] == pytest.approx(0.21, abs=TOL_SP)
    assert figs["wide_space_margin_um"] == pytest.approx(-0.01, abs=TOL_SP)
    assert "note: blk_a: lu_worst_um 19.000" in res.stdout
    assert "note: blk_b: lu_worst_um 12.000" in res.stdout


def test_several_blocks_odd_arguments(tmp_path):
    a = draw(tmp_path, block_a(), name="a.gds", top="blk_a")
    res = subprocess.run([sys.executable, str(SCRIPT), str(a), "blk_a", str(a)],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode != 0 and "usage" in res.stderr


# --- THE SCRIPT'S CONSTANTS AGAINST THE KIT -------------------------------------------------

def load_script():
    spec = importlib.util.spec_from_file_location("kitrules", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_layers_and_values_agree_with_kit():
    """This file's layers and the script's LAYERS are the kit's (layers_def.drc), and the
    script's rule values are the kit's (sg13g2_tech_default.json)."""
    import json
    mod = load_script()
    text = (KIT_DRC / "layers_def.drc").read_text()
    kit = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in
           re.finditer(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    ours = {"activ_drw": ACTIV, "nsd_drw": NSD, "psd_drw": PSD, "nwell_drw": NWELL,
            "pwell_block": PWELL_BLOCK, "metal1_drw": M1, "metal2_drw": M2, "metal3_drw": M3,
            "metal4_drw": M4, "metal5_drw": M5, "topmetal2_drw": TM2, "ind_drw": IND}
    for name, layer in ours.items():
        assert kit[name] == layer, name
    script = {"Activ": "activ_drw", "nSD.block": "nsd_block", "pSD": "psd_drw",
              "NWell": "nwell_drw", "PWell.block": "pwell_block", "DigiSub": "digisub_drw",
              "IND": "ind_drw", "Metal1": "metal1_drw", "Metal2": "metal2_drw",
              "Metal3": "metal3_drw", "Metal4": "metal4_drw", "Metal5": "metal5_drw",
              "TopMetal2": "topmetal2_drw"}
    assert set(script) == set(mod.LAYERS)
    for name, kit_name in script.items():
        assert mod.LAYERS[name] == kit[kit_name], name
    rules = json.loads((KIT_DRC / "sg13g2_tech_default.json").read_text())
    flat = {}

    def walk(d):
        for k, v in d.items():
            walk(v) if isinstance(v, dict) else flat.setdefault(k, v)
    walk(rules)
    assert mod.LU_B_UM == flat["LU_b"]
    for name, layer, w, c, s, _ in mod.WIDE_RULES:
        key = name if name.startswith(("M1", "TM2")) else "Mn" + name[2:]
        assert (w, c, s) == (flat[key + "_w"], flat[key + "_cr"], flat[key]), name


def test_disc_sagitta():
    """The disc polygon's vertices lie within 1 dbu of the circle and its sagitta
    r (1 - cos(pi / n)) is at most 0.5 dbu, at 1 um and at 20 um."""
    mod = load_script()
    for r in (1000, 20000):
        d = mod.disc(r)
        n = d.num_points()
        assert r * (1 - math.cos(math.pi / n)) <= 0.5
        assert all(abs(math.hypot(p.x, p.y) - r) <= 1.0 for p in d.each_point_hull())
