import math
import os
import re
import sys

import numpy as np

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402

BAND = (1.0, 1e4)  # signal band (Hz)
NODES = (("fa", "vn_qn"), ("fb", "vn_qn"), ("la", "vn_qp"), ("lb", "vn_qp"))
QUAD_KEYS = ("gm1", "fchop", "h_vin", "h_iq", "cp_fa", "cp_fb", "cp_la", "cp_lb", "g0_fa", "g0_fb", "g0_la",
             "g0_lb")
RSS_TOL = 0.01  # device totals must add up (in squares) to onoise_spectrum within 1%
FREQ_TOL = 1e-3  # ngspice prints 7 significant digits
# ngspice 45 prints a one-point plot as bare `name = value` lines, no heading (seen on an RC
# and on a PSP/r3_cmc deck), so only blank lines are skipped
HEADINGS = ()
RESERVED = ("other", "fchop", "quads")


def split_vectors(pairs, path):
    """(frequency, onoise, inoise, {device: output V/rtHz}) of the noise1 vectors."""
    names = {k for k, _ in pairs}
    special = {"frequency": [], "onoise_spectrum": [], "inoise_spectrum": []}
    devices = {}

    # A component is another vector's name + '_' + anything (onoise_rd_thermal of onoise_rd,
    # `onoise_n.x.r1_body 1/f noise`); components are skipped and may repeat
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
    rss = math.sqrt(sum(v * v for v in devices.values()))
    if onoise <= 0 or abs(rss / onoise - 1) > RSS_TOL:
        raise MeasError(f"{path}: RSS of device totals {rss:.6g} V/rtHz differs from "
                        f"onoise_spectrum {onoise:.6g} by more than {RSS_TOL:.0%}: a device "
                        "lost or counted twice")


def parse_groups(specs):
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
    """Input-referred RSS of each group; a device goes to the first that matches, else 'other'."""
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
    if q["gm1"] <= 0 or q["fchop"] <= 0 or min(q[f"cp_{n}"] for n, _ in NODES) < 0 \
            or min(q[f"g0_{n}"] for n, _ in NODES) < 0 or q["h_vin"] <= 0 or q["h_iq"] <= 0:
        raise MeasError(f"{path}: need gm1 > 0, fchop > 0, h_vin > 0, h_iq > 0, Cp >= 0, "
                        f"g0 >= 0: {q}")
    return q


def in_band(path):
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


def referral(q, tdead):
    """(input V per A at o1p/o1n, gm1 h_iq / h_vin, dead-time factor)."""
    # h_iq / h_vin: output per A injected at o1p/o1n over output per V at the input, both from
    # one held-phase .ac at fchop, (Cin + Cfb + Cp_sum) / (gm1 Cin). The OTA sees the input
    # with the wrong sign through half of each dead time while the quads' error keeps its
    # sign, hence 1 / (1 - 2 tdead fchop).
    share = 2 * tdead * q["fchop"]
    if tdead < 0 or share >= 1:
        raise MeasError(f"dead time {tdead:.6g} s: need 0 <= 2 tdead fchop < 1")
    dead = 1.0 / (1.0 - share)
    return q["h_iq"] / q["h_vin"] * dead, q["gm1"] * q["h_iq"] / q["h_vin"], dead


def indirect_terms(q, vn, r):
    """Input-referred indirect term of each switched node over frequency."""
    # A quad moves its node by the pair's Vn each half period, so Cp_X passes 2 fchop Cp_X Vn.
    # The quad steers it to o1p/o1n with a fixed sign.
    return {x: 2 * q["fchop"] * q[f"cp_{x}"] * vn[col] * r for x, col in NODES}


def direct_terms(q, vn, r):
    """Input-referred direct term of each switched node over frequency."""
    # The same move drives g0_X Vn / 2 through g0_X, the node's conductance besides its quad
    return {x: q[f"g0_{x}"] * vn[col] * r / 2 for x, col in NODES}


def node_terms(ind, dirt):
    """Each switched node's quad term, its indirect and direct terms added as amplitudes."""
    # Both come from the same vA - vB of the node's quad pair with one sign
    return {x: ind[x] + dirt[x] for x, _ in NODES}


def offset_terms(q, vos, r):
    """(indirect, direct, the nodes' sums in power) with the pairs' Vos in place of Vn, volts."""
    vals = {c: np.asarray([v]) for c, v in vos.items()}
    ind = {x: float(v[0]) for x, v in indirect_terms(q, vals, r).items()}
    dirt = {x: float(v[0]) for x, v in direct_terms(q, vals, r).items()}
    rss = math.sqrt(sum(v * v for v in node_terms(ind, dirt).values()))
    return ind, dirt, rss


def device_label(dev):
    """Figure name of a device: 'n.xdut.xota.xm_in_p.nsg13_lv_pmos' -> 'ota_in_p'."""
    # A kit subcircuit (type n) ends in its model device, which is dropped. Another element
    # keeps its own name: 'r.xdut.xqp.rsubstrate' -> 'qp_rsubstrate'.
    parts = dev.split(".")
    if len(parts) < 3:
        raise MeasError(f"device '{dev}': no instance path to name it by")
    inner = parts[1:-1] if parts[0] == "n" else parts[1:]
    path = [p for p in inner if p != "xdut"]
    out = []
    for p in path:
        p = p[3:] if p.startswith("xm_") else (p[1:] if p.startswith("x") else p)
        out.append(p)
    name = "_".join(out)
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise MeasError(f"device '{dev}': label '{name}' is not [a-z0-9_]")
    return name


def split_device(pairs, devices, rx, gain):
    """{label: (thermal, flicker)} input-referred at f_chop of each device that rx matches."""
    # Thermal: every component but flicker
    fl = {}
    for key, val in pairs:
        if key.startswith("onoise_") and key.endswith("_flicker"):
            dev = key[len("onoise_"):-len("_flicker")]
            if dev in devices:
                fl[dev] = fl.get(dev, 0.0) + val * val
    out = {}
    for dev, tot in devices.items():
        if not rx.search(dev):
            continue
        f2 = fl.get(dev, 0.0)
        if f2 > tot * tot * (1 + 1e-6):
            raise MeasError(f"device '{dev}': flicker {math.sqrt(f2):.6g} above its total {tot:.6g}")
        label = device_label(dev)
        if label in out:
            raise MeasError(f"device label '{label}' is not unique")
        out[label] = (math.sqrt(max(tot * tot - f2, 0.0)) / gain, math.sqrt(f2) / gain)
    if not out:
        raise MeasError(f"--split {rx.pattern!r} matches no device")
    return out


def estimate(in_fchop, terms):
    """(total, quads' part) of the input noise, each its largest in band; nodes add in power."""
    quads = np.sqrt(sum(v * v for v in terms.values()))
    return float(np.max(np.sqrt(in_fchop ** 2 + quads ** 2))), float(np.max(quads))


def main(argv=None):
    p = waves.parser("Input-referred noise by part from noise_fchop.txt, quad.txt, quad_vn.dat.")
    p.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                   help="devices whose name matches REGEX (re.search) form group NAME")
    p.add_argument("--split", metavar="REGEX",
                   help="print each matching device's thermal and flicker part")
    p.add_argument("--vos-qn", type=float, help="quad_n pair offset, 3 sigma (V)")
    p.add_argument("--vos-qp", type=float, help="quad_p pair offset, 3 sigma (V)")
    p.add_argument("--tdead", type=float, required=True,
                   help="chopper dead time at each swap (s); the quads swap in its middle")
    args = p.parse_args(argv)
    groups = parse_groups(args.group)
    if (args.vos_qn is None) != (args.vos_qp is None):
        raise MeasError("--vos-qn and --vos-qp go together")
    if args.vos_qn is not None and not (args.vos_qn > 0 and args.vos_qp > 0):
        raise MeasError("--vos-qn and --vos-qp must be > 0")
    try:
        split_rx = re.compile(args.split) if args.split else None
    except re.error as err:
        raise MeasError(f"--split: bad regex: {err}") from None

    # Read the runs: .noise at f_chop, the quads' operating point, their pairs' noise in band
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

    # Device groups
    gain = onoise / inoise
    out = {f"noise_{n}_nv": 1e9 * v for n, v in group_noise(devices, groups, gain).items()}
    out["noise_fchop_nv"] = 1e9 * inoise
    if split_rx is not None:
        for label, (th, fl) in split_device(pairs, devices, split_rx, gain).items():
            out[f"noise_dev_{label}_thermal_nv"] = 1e9 * th
            out[f"noise_dev_{label}_flicker_nv"] = 1e9 * fl

    # Quads' terms
    r, factor_ref, factor_dead = referral(q, args.tdead)
    ind = indirect_terms(q, vn, r)
    dirt = direct_terms(q, vn, r)
    terms = node_terms(ind, dirt)
    for x, _ in NODES:
        out[f"noise_quad_ind_{x}_nv"] = 1e9 * float(np.max(ind[x]))
        out[f"noise_quad_dir_{x}_nv"] = 1e9 * float(np.max(dirt[x]))
        out[f"noise_quad_{x}_nv"] = 1e9 * float(np.max(terms[x]))
    total, quads = estimate(inoise, terms)
    out["noise_quads_nv"] = 1e9 * quads
    out["noise_nv"] = 1e9 * total
    for x, _ in NODES:
        out[f"cp_{x}_ff"] = 1e15 * q[f"cp_{x}"]
        out[f"g0_{x}_us"] = 1e6 * q[f"g0_{x}"]
    out["gm1_us"] = 1e6 * q["gm1"]
    out["quad_factor_ref"] = factor_ref
    out["quad_factor_dead"] = factor_dead

    # Quads' offset
    if args.vos_qn is not None:
        o_ind, o_dir, o_rss = offset_terms(q, {"vn_qn": args.vos_qn, "vn_qp": args.vos_qp}, r)
        for x, _ in NODES:
            out[f"offset_ind_{x}_uv"] = 1e6 * o_ind[x]
            out[f"offset_dir_{x}_uv"] = 1e6 * o_dir[x]
        out["offset_quads_uv"] = 1e6 * o_rss
    return out


if __name__ == "__main__":
    waves.run(main)
