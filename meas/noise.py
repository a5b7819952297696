"""noise.py: input-referred noise at f_chop by part, plus both quads' indirect terms.

Reads from the run folder: noise_fchop.txt (ngspice `print all` of the noise1 plot at the one
frequency f_chop), quad.txt (gm1, fchop, cp_fa, cp_fb, cp_la, cp_lb) and quad_vn.dat (wrdata:
frequency vn_qn vn_qp, the quad pairs' gate-referred noise density in band). Prints, in
nV/rtHz: noise_GROUP_nv for each --group, noise_other_nv, noise_fchop_nv,
noise_quad_{fa,fb,la,lb}_nv, noise_quads_nv, noise_nv; and cp_{fa,fb,la,lb}_ff, gm1_us.
Usage: python3 meas/noise.py [--dir D] [--group NAME=REGEX ...]
"""

import math
import os
import re
import sys

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402

BAND = (1.0, 1e4)  # in-band frequencies of the specification (Hz)
NODES = (("fa", "vn_qn"), ("fb", "vn_qn"), ("la", "vn_qp"), ("lb", "vn_qp"))
QUAD_KEYS = ("gm1", "fchop", "cp_fa", "cp_fb", "cp_la", "cp_lb")
RSS_TOL = 0.01  # device totals must add up (in squares) to onoise_spectrum within 1%
FREQ_TOL = 1e-3  # ngspice prints 7 significant digits
# ngspice 45 prints a one-point plot as bare `name = value` lines with no heading (checked on
# an RC and on a PSP/r3_cmc deck), so no heading form is skipped: only blank lines.
HEADINGS = ()
RESERVED = ("other", "fchop", "quads")


def split_vectors(pairs, path):
    """Sort the noise1 vectors into (frequency, onoise_spectrum, inoise_spectrum, devices).

    A name is a component if it equals another vector's name + '_' + something (e.g.
    onoise_rd_thermal of onoise_rd, `onoise_n.x.r1_body 1/f noise`); components are ignored and
    may repeat. Every other name but frequency, onoise_spectrum and inoise_spectrum must be
    onoise_DEVICE, once. Returns devices as {DEVICE: V/rtHz at the output}."""
    names = {k for k, _ in pairs}
    special = {"frequency": [], "onoise_spectrum": [], "inoise_spectrum": []}
    devices = {}

    def is_component(n):
        return any(c == "_" and n[:i] in names for i, c in enumerate(n) if i > 0)

    for key, val in pairs:
        if key in special:
            special[key].append(val)
            continue
        if not key.startswith("onoise_"):
            raise MeasError(f"{path}: unexpected vector '{key}'")
        if is_component(key):
            continue
        dev = key[len("onoise_"):]
        if dev in devices:
            raise MeasError(f"{path}: device total '{key}' appears twice")
        if val < 0:
            raise MeasError(f"{path}: negative noise density {key} = {val}")
        devices[dev] = val
    for key, vals in special.items():
        if len(vals) != 1:
            raise MeasError(f"{path}: '{key}' appears {len(vals)} times, need once "
                            "(noise1 plot at one frequency)")
    if not devices:
        raise MeasError(f"{path}: no device contributions onoise_DEVICE")
    return (special["frequency"][0], special["onoise_spectrum"][0],
            special["inoise_spectrum"][0], devices)


def check_rss(devices, onoise, path):
    """sqrt(sum of device totals^2) must equal onoise_spectrum within RSS_TOL."""
    rss = math.sqrt(sum(v * v for v in devices.values()))
    if onoise <= 0 or abs(rss / onoise - 1) > RSS_TOL:
        raise MeasError(f"{path}: RSS of device totals {rss:.6g} V/rtHz differs from "
                        f"onoise_spectrum {onoise:.6g} by more than {RSS_TOL:.0%}: a device "
                        "lost or counted twice")


def parse_groups(specs):
    """--group NAME=REGEX list -> [(NAME, compiled REGEX)], in the order given."""
    groups = []
    for spec in specs:
        name, sep, rx = spec.partition("=")
        if not sep or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not rx:
            raise MeasError(f"--group {spec!r}: need NAME=REGEX with NAME in [a-z0-9_]")
        if name in RESERVED or name.startswith("quad_") or name in (g for g, _ in groups):
            raise MeasError(f"--group {spec!r}: name '{name}' is reserved or repeated")
        try:
            groups.append((name, re.compile(rx)))
        except re.error as err:
            raise MeasError(f"--group {spec!r}: bad regex: {err}") from None
    return groups


def group_noise(devices, groups, gain):
    """Input-referred RSS of each group: sqrt(sum over its devices of onoise_dev^2) / gain.
    A device goes to the first group whose regex re.search-es its name, else to 'other'.
    Returns {group: V/rtHz}; a group that gets no device fails."""
    sq = {name: 0.0 for name, _ in groups}
    sq["other"] = 0.0
    hits = {name: 0 for name, _ in groups}
    for dev, val in devices.items():
        for name, rx in groups:
            if rx.search(dev):
                sq[name] += val * val
                hits[name] += 1
                break
        else:
            sq["other"] += val * val
    empty = [n for n, c in hits.items() if c == 0]
    if empty:
        raise MeasError(f"group(s) {', '.join(empty)} match no device")
    return {n: math.sqrt(s) / gain for n, s in sq.items()}


def read_quad(path):
    """quad.txt: `key = value` for each of QUAD_KEYS, once; gm1, fchop > 0, Cp >= 0."""
    pairs = waves.read_keyvals(path)
    q = {}
    for key, val in pairs:
        if key not in QUAD_KEYS:
            raise MeasError(f"{path}: unknown key '{key}'")
        if key in q:
            raise MeasError(f"{path}: key '{key}' appears twice")
        q[key] = val
    missing = [k for k in QUAD_KEYS if k not in q]
    if missing:
        raise MeasError(f"{path}: missing {', '.join(missing)}")
    if q["gm1"] <= 0 or q["fchop"] <= 0 or min(q[f"cp_{n}"] for n, _ in NODES) < 0:
        raise MeasError(f"{path}: need gm1 > 0, fchop > 0, Cp >= 0: {q}")
    return q


def in_band(path):
    """quad_vn.dat restricted to BAND; the points must reach both ends of the band."""
    d = waves.read_wrdata(path, scale="frequency")
    f = d["frequency"]
    vn = {c: waves.column(d, c) for c in ("vn_qn", "vn_qp")}
    lo, hi = BAND[0] * (1 - 1e-6), BAND[1] * (1 + 1e-6)
    sel = (f >= lo) & (f <= hi)
    if sel.sum() < 2 or f[sel][0] > BAND[0] * (1 + 1e-6) or f[sel][-1] < BAND[1] * (1 - 1e-6):
        raise MeasError(f"{path}: frequencies do not cover {BAND[0]:g} to {BAND[1]:g} Hz")
    for c, v in vn.items():
        if np.any(v[sel] < 0):
            raise MeasError(f"{path}: negative density in {c}")
    return f[sel], {c: v[sel] for c, v in vn.items()}


def indirect_terms(q, vn):
    """Indirect term of each switched node X, input-referred, at every in-band frequency:
    v_X(f) = 2 fchop Cp_X Vn(f) / gm1, with Vn = vn_qn for fa, fb and vn_qp for la, lb.
    Returns {X: array over frequency}."""
    return {x: 2 * q["fchop"] * q[f"cp_{x}"] * vn[col] / q["gm1"] for x, col in NODES}


def estimate(in_fchop, terms):
    """Estimate of the in-band input noise: max over f of
    sqrt(inoise_fchop^2 + sum_X v_X(f)^2); also the quads' part max_f sqrt(sum_X v_X(f)^2)."""
    quads = np.sqrt(sum(v * v for v in terms.values()))
    return float(np.max(np.sqrt(in_fchop ** 2 + quads ** 2))), float(np.max(quads))


def main(argv=None):
    """Figures of the noise run: group_noise of the device totals (after check_rss),
    inoise_spectrum, the indirect terms and the estimate (max over in-band f)."""
    p = waves.parser("Input-referred noise by part from noise_fchop.txt, quad.txt, quad_vn.dat.")
    p.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                   help="devices whose name matches REGEX (re.search) form group NAME")
    args = p.parse_args(argv)
    groups = parse_groups(args.group)
    d = waves.data_dir(args.dir)
    path = os.path.join(d, "noise_fchop.txt")
    pairs = waves.read_keyvals(path, skip=HEADINGS)
    freq, onoise, inoise, devices = split_vectors(pairs, path)
    check_rss(devices, onoise, path)
    if inoise <= 0:
        raise MeasError(f"{path}: inoise_spectrum = {inoise} must be > 0")
    q = read_quad(os.path.join(d, "quad.txt"))
    if abs(freq / q["fchop"] - 1) > FREQ_TOL:
        raise MeasError(f"{path}: noise at {freq:.6g} Hz, quad.txt fchop is {q['fchop']:.6g} Hz")
    _, vn = in_band(os.path.join(d, "quad_vn.dat"))
    gain = onoise / inoise
    out = {f"noise_{n}_nv": 1e9 * v for n, v in group_noise(devices, groups, gain).items()}
    out["noise_fchop_nv"] = 1e9 * inoise
    terms = indirect_terms(q, vn)
    for x, v in terms.items():
        out[f"noise_quad_{x}_nv"] = 1e9 * float(np.max(v))
    total, quads = estimate(inoise, terms)
    out["noise_quads_nv"] = 1e9 * quads
    out["noise_nv"] = 1e9 * total
    for x, _ in NODES:
        out[f"cp_{x}_ff"] = 1e15 * q[f"cp_{x}"]
    out["gm1_us"] = 1e6 * q["gm1"]
    return out


if __name__ == "__main__":
    waves.run(main)
