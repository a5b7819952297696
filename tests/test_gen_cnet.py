import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GEN = ROOT / "tools" / "gen_cnet.py"
CELL = ROOT / "cells" / "cnet.sp"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

_spec = importlib.util.spec_from_file_location("gen_cnet", GEN)
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)

SIDE_U = 11.495                     # um, worked by hand: 1.5 s^2 + 0.16 s = 200 (fF, um)
C_U_FF = 1.5 * SIDE_U ** 2 + 0.040 * 4 * SIDE_U   # 198.203 + 1.839 = 200.042 fF
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
MODELS = {"cap_cmim": 2, "rppd": 3, "rhigh": 3, "cparasitic": 2}   # model: number of nodes


def run_gen(*args):
    return subprocess.run([sys.executable, str(GEN), *args], capture_output=True, text=True,
                          timeout=30)


def value(s):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", s.lower())
    assert m, f"not a SPICE number: {s}"
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def elements(text):
    """[(name, nodes, model, {param: float})] of the x lines of one .subckt."""
    out = []
    for line in text.splitlines():
        if not line.lower().startswith("x"):
            continue
        tok = line.split()
        idx = next(i for i, t in enumerate(tok) if t in MODELS)
        nodes, model = tok[1:idx], tok[idx]
        assert len(nodes) == MODELS[model], line
        params = {k: value(v) for k, v in (t.split("=", 1) for t in tok[idx + 1:])}
        out.append((tok[0], nodes, model, params))
    return out


def cmim_ff(w_um, l_um, cj=1.5):
    """Kit cmim_core: CJ w l + CJSW 2 (w + l), CJ in fF/um2, CJSW 0.040 fF/um."""
    return cj * w_um * l_um + 0.040 * 2 * (w_um + l_um)


@pytest.fixture(scope="module")
def cell():
    return elements(CELL.read_text())


# ---- COMMITTED CELL IS THE GENERATOR'S OUTPUT ------------------------------------------------

def test_committed_cell_is_generator_output(tmp_path):
    out = tmp_path / "cnet.sp"
    r = run_gen("-o", str(out))
    assert r.returncode == 0, r.stderr
    assert out.read_text() == CELL.read_text(), "cells/cnet.sp differs from gen_cnet.py's output"


def test_in_process_netlist_matches_cli(tmp_path):
    out = tmp_path / "single.sp"
    assert run_gen("--cin", "single", "-o", str(out)).returncode == 0
    assert out.read_text() == gen.netlist("single")
    assert gen.netlist() == CELL.read_text()


# ---- KNOWN ANSWERS -----------------------------------------------------------------------------

def test_kit_constants_match_generator():
    cap, corner = KIT_MODELS / "capacitors_mod.lib", KIT_MODELS / "cornerCAP.lib"
    assert cap.is_file() and corner.is_file(), "ihp-sg13g2 ngspice models not under PDK_ROOT"
    m = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", cap.read_text(), re.I)
    assert m and re.search(r"CJSW=([0-9.eE+-]+)", m.group(1))
    assert float(re.search(r"CJSW=([0-9.eE+-]+)", m.group(1)).group(1)) == pytest.approx(gen.CJSW)
    typ = re.search(r"\.LIB cap_typ\s.*?cap_carea\s*=\s*([0-9.eE+-]+)", corner.read_text(), re.S)
    assert float(typ.group(1)) == pytest.approx(gen.CJ_TYP)


def test_cmim_formula_known_answer():
    # 10 x 20 um: 1.5 * 200 + 0.04 * 60 = 302.4 fF, either orientation
    assert gen.cmim(10, 20) * 1e15 == pytest.approx(302.4, abs=1e-6)
    assert gen.cmim(20, 10) == gen.cmim(10, 20)
    assert gen.cmim(10, 20, cj=1.1 * 1.5e-15) * 1e15 == pytest.approx(332.4, abs=1e-6)


def test_unit_side_is_nearest_grid_square_to_200ff():
    s = gen.square_side(gen.C_UNIT)
    assert s == pytest.approx(SIDE_U, abs=1e-9)
    assert gen.cmim(s, s) * 1e15 == pytest.approx(C_U_FF, abs=1e-6)
    assert C_U_FF == pytest.approx(200.04, abs=0.005)
    # nearest on the 5 nm grid: both neighbours are farther from 200 fF
    err = lambda x: abs(cmim_ff(x, x) - 200.0)   # noqa: E731
    assert err(SIDE_U) < err(SIDE_U - 0.005) and err(SIDE_U) < err(SIDE_U + 0.005)


def test_header_states_unit_and_ratio():
    head = CELL.read_text()
    assert "square cap_cmim 11.495 um, 200.04 fF at cap_typ" in head
    assert "reads -0.83%" in head


def test_every_cmim_is_the_unit(cell):
    caps = [e for e in cell if e[2] == "cap_cmim"]
    assert len(caps) == 2 * 100 + 2
    for name, _, _, p in caps:
        assert p["w"] == pytest.approx(SIDE_U * 1e-6, rel=1e-9), name
        assert p["l"] == pytest.approx(SIDE_U * 1e-6, rel=1e-9), name


@pytest.mark.parametrize("s, i, other_s, other_i", [("sp", "ip", "sn", "in"), ("sn", "in", "sp", "ip")])
def test_cin_is_100_units_top_plate_on_summing_node(cell, s, i, other_s, other_i):
    caps = [e for e in cell if e[2] == "cap_cmim"]
    cin = [e for e in caps if e[1] == [s, i]]
    assert len(cin) == 100
    assert not [e for e in caps if e[1] in ([i, s], [s, other_i], [other_s, i], [other_i, s])]
    # the driven node never carries a top plate
    assert not [e for e in caps if e[1][0] in ("ip", "in")]


@pytest.mark.parametrize("s, f, other_f", [("sp", "fp", "fn"), ("sn", "fn", "fp")])
def test_cfb_one_unit_in_series_with_rfb_to_own_side(cell, s, f, other_f):
    ports = {"ip", "in", "fp", "fn", "sp", "sn", "vcmi", "vss"}
    cfb = [e for e in cell if e[2] == "cap_cmim" and e[1][0] == s and e[1][1] not in ports]
    assert len(cfb) == 1, "one Cfb unit, top plate on the summing node"
    mid = cfb[0][1][1]
    on_mid = [e for e in cell if mid in e[1]]
    assert len(on_mid) == 2, f"{mid} joins only Cfb and Rfb"
    rfb = [e for e in on_mid if e[2] == "rppd"]
    assert len(rfb) == 1
    ends = set(rfb[0][1][:2])
    assert ends == {mid, f} and other_f not in ends
    assert rfb[0][1][2] == "vss"
    assert not [e for e in cell if set(e[1][:2]) == {s, other_f}]


def test_rfb_value_from_kit_formula(cell):
    # Rfb = 100 (1000 + 62.8) - 107.6 = 106172.4 Ohm simulated; the kit formula gives R / K_RPPD
    rfbs = [e for e in cell if e[2] == "rppd"]
    assert len(rfbs) == 2
    for _, _, _, p in rfbs:
        w, l, b = p["w"] * 1e6, p["l"] * 1e6, p["b"]
        weff = w + 0.006
        leff = (b + 1) * l + (2 / 1.85 * weff + 0.18) * b
        r = 260.0 * leff / weff + 2 * 35e-6 / (w * 1e-6)
        assert r * 105548.0 / 106172.4 == pytest.approx(106172.4, rel=2e-4)


def test_rb_from_each_summing_node_to_vcmi(cell):
    rb = [e for e in cell if e[2] == "rhigh"]
    assert sorted(tuple(e[1]) for e in rb) == [("sn", "vcmi", "vss"), ("sp", "vcmi", "vss")]
    for _, _, _, p in rb:
        w, l, b = p["w"] * 1e6, p["l"] * 1e6, p["b"]
        weff = w - 0.04
        leff = (b + 1) * l + (2 / 1.85 * weff + 0.18) * b
        r = 1360.0 * leff / weff + 2 * 80e-6 / (w * 1e-6)
        assert r * 16.4284e6 / 15.0e6 == pytest.approx(15e6, rel=2e-4)


def test_wire_loads_equal_on_both_summing_nodes(cell):
    cw = [e for e in cell if e[2] == "cparasitic"]
    assert sorted(tuple(e[1]) for e in cw) == [("sn", "vss"), ("sp", "vss")]
    assert [e[3]["c"] for e in cw] == [pytest.approx(50e-15)] * 2


@pytest.mark.parametrize("s, i", [("sp", "ip"), ("sn", "in")])
def test_ratio_from_netlist_text_is_exactly_100(cell, s, i):
    for cj in (1.5, 1.65, 1.35):                 # cap_typ, cap_wcs, cap_bcs
        cin = sum(cmim_ff(p["w"] * 1e6, p["l"] * 1e6, cj) for _, n, m, p in cell
                  if m == "cap_cmim" and n == [s, i])
        cfb = [cmim_ff(p["w"] * 1e6, p["l"] * 1e6, cj) for _, n, m, p in cell
               if m == "cap_cmim" and n[0] == s and n[1] != i]
        assert len(cfb) == 1
        assert cin / cfb[0] / 100 - 1 == pytest.approx(0.0, abs=1e-12)


def test_ratio_errors_known_answers():
    e = gen.ratio_errors()
    assert all(abs(x) < 1e-12 for x in e["100 units (equal squares)"])
    # one square 114.95 um: (1.5 * 114.95^2 + 0.16 * 114.95) / 100 = 198.387 fF vs 200.042 fF
    hand = (1.5 * 114.95 ** 2 + 0.16 * 114.95) / 100 / C_U_FF - 1
    assert hand == pytest.approx(-0.00827, abs=2e-5)
    typ, wcs, bcs = e["1 square of 100x unit area"]
    assert typ == pytest.approx(hand, rel=1e-6)
    assert bcs < typ < wcs < 0          # perimeter share grows as CJ falls


def test_ratio_cli_report():
    r = run_gen("--ratio")
    assert r.returncode == 0, r.stderr
    lines = {ln[:34].strip(): ln for ln in r.stdout.splitlines()}
    assert re.search(r"typ [+-]0\.000%", lines["100 units (equal squares)"])
    m = re.search(r"typ ([+-][0-9.]+)%", lines["1 square of 100x unit area"])
    assert float(m.group(1)) == pytest.approx(-0.83, abs=0.01)


def test_single_cin_option_is_one_cap_a_side(tmp_path):
    cell = elements(gen.netlist("single"))
    for s, i in (("sp", "ip"), ("sn", "in")):
        cin = [e for e in cell if e[2] == "cap_cmim" and e[1] == [s, i]]
        assert len(cin) == 1
        w, l = cin[0][3]["w"] * 1e6, cin[0][3]["l"] * 1e6
        assert cmim_ff(w, l) == pytest.approx(100 * 200.0, rel=5e-4)


# ---- MISSING OR GARBLED INPUT -------------------------------------------------------------------

@pytest.mark.parametrize("args", [
    ["--cin", "bogus"],        # unknown Cin option
    ["--cin", "Units"],        # case matters
    ["--cin"],                 # missing value
    ["--ratoi"],               # unknown option
    ["-o"],                    # missing output path
])
def test_garbled_arguments_fail_without_writing(tmp_path, args):
    out = tmp_path / "cnet.sp"
    argv = args if args == ["-o"] else [*args, "-o", str(out)]
    r = run_gen(*argv)
    assert r.returncode != 0
    assert "error" in r.stderr.lower()
    assert not out.exists()


def test_unwritable_output_fails(tmp_path):
    r = run_gen("-o", str(tmp_path / "no_such_dir" / "cnet.sp"))
    assert r.returncode != 0
    assert not (tmp_path / "no_such_dir").exists()
