#!/usr/bin/env python3
import re
import sys

DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s*(.*)$",
                 re.I)
NUM = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    """A netlist that can't be merged."""


def value(text):
    """A SPICE number with an optional scale suffix: '3.4p' -> 3.4e-12, '0.39558m' -> 3.9558e-4."""
    m = NUM.match(text)
    if not m or m.group(2).lower() not in SCALE:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def params(text):
    """'ad=3.4p w=10u l=2u pre_layout=0' -> {name: text value}, in order."""
    out = {}
    for tok in text.split():
        k, sep, v = tok.partition("=")
        if not sep or not v:
            raise MergeError(f"not a parameter: {tok!r}")
        out[k.lower()] = v
    return out


def merge(lines):
    """Lines of an extracted netlist with each set of parallel fingers made one kit transistor."""
    out, groups, order = [], {}, []
    seen_subckt = False
    count = [0]
    for line in lines:
        if line.lower().startswith(".subckt"):
            seen_subckt = True
        # Flush the groups at each .ends
        if line.lower().startswith(".ends"):
            for key in order:
                count[0] += 1
                out.append(emit(key, groups[key], count[0]))
            groups, order = {}, []
            out.append(line)
            continue
        m = DEV.match(line)
        if not m:
            if line[:1] in "Xx" and re.search(r"sg13_lv_[np]mos", line, re.I):
                raise MergeError(f"device line not read: {line!r}")
            out.append(line)
            continue
        _, d, g, s, b, model, rest = m.groups()
        p = params(rest)
        for k in ("w", "l"):
            if k not in p:
                raise MergeError(f"device without {k}: {line!r}")
        if int(value(p.get("ng", "1"))) != 1 or "m" in p:
            raise MergeError(f"already a multi-finger or multiplied device: {line!r}")
        # Parallel: same model, gate, bulk, L, per-finger W and drain/source pair
        a, z = sorted((d, s))
        key = (model.lower(), g, b, a, z, p["l"], p["w"],
               tuple(sorted((k, v) for k, v in p.items()
                            if k not in ("w", "l", "ad", "as", "pd", "ps"))))
        if key not in groups:
            groups[key] = []
            order.append(key)
        # Areas on the 'a' side first, then the 'z' side (a finger with drain and source
        # swapped is merged with its areas swapped)
        sides = {"d": (p.get("ad", "0"), p.get("pd", "0")), "s": (p.get("as", "0"), p.get("ps", "0"))}
        first, second = ("d", "s") if d == a else ("s", "d")
        groups[key].append((sides[first], sides[second]))
    if not seen_subckt:
        raise MergeError("no .subckt in the netlist")
    if order:
        raise MergeError("device lines after the last .ends")
    return out


def emit(key, fingers, index):
    """Kit transistor Xm<index> of a group of fingers, drain on the 'a' net."""
    model, g, b, a, z, l, w, rest = key
    n = len(fingers)
    ad = sum(value(f[0][0]) for f in fingers)
    pd = sum(value(f[0][1]) for f in fingers)
    as_ = sum(value(f[1][0]) for f in fingers)
    ps = sum(value(f[1][1]) for f in fingers)
    wt = value(w) * n  # total: the kit's subcircuit divides w by ng
    extra = " ".join(f"{k}={v}" for k, v in rest)
    name = f"Xm{index}"
    return (f"{name} {a} {g} {z} {b} {model} w={wt:.6g} l={l} ng={n} ad={ad:.6g} as={as_:.6g} "
            f"pd={pd:.6g} ps={ps:.6g} {extra}").rstrip()


def main(argv):
    if len(argv) != 1:
        print("merge_fingers: usage: merge_fingers.py IN.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as fh:
            lines = fh.read().splitlines()
        out = merge(lines)
    except (OSError, MergeError) as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 2
    sys.stdout.write("* fingers merged by tools/merge_fingers.py (a generated file)\n")
    sys.stdout.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
