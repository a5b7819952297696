"""datasheet.py: doc/datasheet.md from recorded runs; reruns nothing."""

import argparse
import csv
import json
import os
import sys
import tomllib

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree


class DatasheetError(Exception):
    """A recorded run, file or figure that the datasheet needs is missing or garbled."""


# Pins of sprquad (cells/sprquad.sp) and of the clock generator (rtl/clkgen.sv)
SIGNALS = [
    ("vdd", "supply", "analog", "1.08 to 1.32 V", "the shared 1.2 V supply"),
    ("vss", "supply", "analog", "0 V", "ground, substrate"),
    ("inp, inn", "in", "analog", "common mode 0.5 V (bridge at 1.0 V), differential full scale "
     "7.5 mV peak at 1 kHz (THD <= -60 dB at typ, slow_cold and fast_hot; it fails at 1.08 V "
     "and 85 C; row full_scale_thd; doc/linearity.md)",
     "the bridge's outputs, each behind its 1 kOhm; AC-coupled through Cin (20 pF)"),
    ("outp, outn", "out", "analog", "common mode VDD/2, differential 0.75 V peak at full scale",
     "differential output to the ADC, 2 pF sampling capacitor on each"),
    ("iref", "in", "analog", "2 uA into the pin, from VDD", "bias reference current"),
    ("c1, c2", "in", "logic (VDD)", "0 / VDD",
     "chopper phases from clkgen: c1 straight, c2 crossed, both low for 312.5 ns at each swap"),
    ("q1, q2", "in", "logic (VDD)", "0 / VDD",
     "quad phases from clkgen, complementary, their edge inside the chopper's dead time"),
    ("rs", "in", "logic (VDD)", "0 / VDD",
     "fast start from clkgen: while high, sreset joins each summing node to VCMI through "
     "about 100 kOhm beside Rb"),
    ("clk (clkgen)", "in", "logic", "6.4 MHz", "the bench clock: f_chop = clk / 64 = 100 kHz"),
    ("rst_n (clkgen)", "in", "logic", "active low, asynchronous",
     "holds c1 = q1 = 1, c2 = q2 = 0 and rs = 1 while low; rs stays high for 384 clocks (60 us) "
     "after the rise. Pulse rst_n whenever the clock restarts, since the summing nodes drift "
     "through Rb while it is stopped"),
]

# Kind of run of each bench, for the source column
BENCH_KIND = {
    "gain": "transient", "offset": "transient, mismatch", "psrr_lf": "transient, mismatch",
    "psrr_chop": "transient, mismatch", "loop_dm": ".ac, held phase", "loop_cm": ".ac, held phase",
    "noise": ".noise and the quads' terms", "supply": "transient", "startup": "transient",
    "startup_sig": "transient, mismatch",
    "cmfb_rail": "transient", "model": "block runs, the model, the transistors' gain",
    "clkgen_bench": "logic simulation", "clkgen_flow": "OpenROAD flow",
}


def read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError as e:
        raise DatasheetError(f"no configuration {path}") from e
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from e


def rows_of(config_path):
    """(rows, corners, mixed) of a configuration and its includes; mixed: some blocks extracted."""
    cfg = read_toml(config_path)
    rows, corners, mixed = [], {}, False
    inc = cfg.get("include")
    if inc:
        inc_rows, inc_corners, mixed = rows_of(inc)
        rows += inc_rows
        corners.update(inc_corners)
    for c in cfg.get("corner", []):
        corners[c["name"]] = c
    rows += cfg.get("spec", [])
    mixed = mixed or (cfg.get("kind", "models") == "models"
                      and any("extracted" in c for c in cfg.get("cell", [])))
    return rows, corners, mixed


def read_pending(path):
    pend = {}
    try:
        lines = open(path).read().splitlines()
    except FileNotFoundError as e:
        raise DatasheetError(f"no pending list {path}") from e
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{n}: no reason after '{parts[0]}'")
        pend[parts[0]] = parts[1].strip()
    return pend


def corner_of(where):
    """Corner of a values.csv 'where': 'typ sample 3', 'typ rail=0', 'typ, 3sigma of 30' -> typ."""
    return where.split(",")[0].split()[0]


def read_values(path):
    """{row: {corner: [(value, unit, netlist, where), ...]}} of a sign-off run's values.csv."""
    try:
        f = open(path, newline="")
    except FileNotFoundError as e:
        raise DatasheetError(f"no values file {path}: run `make signoff` first") from e
    vals = {}
    with f:
        rd = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if rd.fieldnames is None or not need <= set(rd.fieldnames):
            raise DatasheetError(f"{path}: header {rd.fieldnames}, need {sorted(need)}")
        for n, r in enumerate(rd, 2):
            try:
                v = float(r["value"])
            except (TypeError, ValueError) as e:
                raise DatasheetError(f"{path}:{n}: value {r['value']!r} is not a number") from e
            if not r["where"]:
                raise DatasheetError(f"{path}:{n}: no corner")
            vals.setdefault(r["row"], {}).setdefault(corner_of(r["where"]), []).append(
                (v, r["unit"], r["netlist"], r["where"]))
    return vals


def read_report(path):
    try:
        with open(path) as f:
            return json.load(f)
    except FileNotFoundError as e:
        raise DatasheetError(f"no report {path}: run `make signoff` first") from e
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from e


def read_stamp(path):
    st = {}
    try:
        for line in open(path):
            if "=" in line:
                k, v = line.split("=", 1)
                st[k.strip()] = v.strip()
    except FileNotFoundError as e:
        raise DatasheetError(f"no run stamp {path}: run `make signoff` first") from e
    for k in ("commit", "date"):
        if k not in st:
            raise DatasheetError(f"{path}: no {k}")
    return st


def fault_lines(report, path):
    try:
        items = report["checks"]["faults"]["items"]
    except (KeyError, TypeError) as e:
        raise DatasheetError(f"the report of {path} holds no faults check") from e
    out = []
    for it in items:
        state = "caught" if it.get("status") == "pass" else "NOT caught"
        out.append(f"- {it.get('name')}: {state}: {it.get('text', '')}")
    return out


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    u = row.get("unit", "")
    if row.get("statistic") == "3sigma":
        return f"|mean| + 3 sigma <= {hi:g} {u}".strip()
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {u}".strip()
    if lo is not None:
        return f">= {lo:g} {u}".strip()
    return f"<= {hi:g} {u}".strip()


def meets(row, v):
    lo, hi = row.get("min"), row.get("max")
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def corners_of(row, corners):
    return row.get("corners") or list(corners)


def source_of(bench, netlist, mixed):
    """The figure's source in words: the model, the logic, or the netlist the run simulated."""
    if bench == "model":
        return "model (block runs)"
    if bench == "clkgen_bench":
        return "RTL"
    if bench == "clkgen_flow":
        return "routed logic"
    # signoff's values file calls a mixed run 'schematic'
    if netlist == "schematic" and mixed:
        return "extracted core, other blocks schematic"
    return {"schematic": "schematic", "layout": "extracted layout",
            "extracted": "extracted layout"}.get(netlist, netlist)


def fmt(v):
    return f"{v:.4g}"


def row_line(cfg_name, row, corners, vals, pending, mixed=False):
    """Table line of a row: name, limit, figures, corners, run and source, state."""
    name = row["name"]
    key = f"{cfg_name}:spec:{name}"
    bench = row["figure"].split(".", 1)[0]
    cs = corners_of(row, corners)
    got = vals.get(name, {})
    cells, sources, state_ok = [], set(), True
    for c in cs:
        # A figure missing at a corner is an error unless the row is pending
        if c not in got:
            if key in pending:
                cells.append("no figure")
                state_ok = False
                continue
            raise DatasheetError(f"row {name}: no figure at {c} and not pending")
        vs = [x[0] for x in got[c]]
        if row.get("statistic") == "3sigma":
            # Of signoff's mean - 3 sigma and mean + 3 sigma, the larger magnitude is
            # |mean| + 3 sigma
            cells.append(f"{fmt(max(abs(v) for v in vs))} ({fmt(min(vs))} to {fmt(max(vs))})")
        elif len(vs) == 1:
            cells.append(fmt(vs[0]))
        elif fmt(min(vs)) == fmt(max(vs)):
            cells.append(f"{fmt(vs[0])} (each of {len(vs)})")
        else:
            cells.append(f"{fmt(min(vs))} to {fmt(max(vs))}")
        sources.update(source_of(bench, x[2], mixed) for x in got[c])
        if not all(meets(row, v) for v in vs):
            state_ok = False
    if row.get("stretch"):
        state = "stretch: met" if state_ok else "stretch: not met (gates nothing)"
    elif key in pending:
        state = "pending: " + pending[key]
    elif state_ok:
        state = "met"
    else:
        state = "missed"
    kind = BENCH_KIND.get(bench, "block bench")
    src = ", ".join(sorted(sources)) or "-"
    if row.get("samples"):
        kind += f", {row['samples']} samples a corner"
        if row.get("statistic") == "3sigma":
            kind += ", figure |mean| + 3 sigma (mean - 3 sigma to mean + 3 sigma)"
    return (name, limit_text(row), " / ".join(cells), " / ".join(cs), f"{bench} ({kind}); {src}",
            state)


def table(lines, header):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for ln in lines:
        out.append("| " + " | ".join(str(x).replace("|", "\\|") for x in ln) + " |")
    return "\n".join(out)


def verdict_of(report):
    v = report.get("verdict")
    if not isinstance(v, str):
        raise DatasheetError("report.json holds no verdict")
    return v


def build(args):
    build_dir = args.build
    pending = read_pending(args.pending)
    stamp = read_stamp(os.path.join(build_dir, "signoff", "stamp.txt"))
    out = []
    out.append("# sprquad datasheet\n")
    out.append("GENERATED by tools/datasheet.py (`make datasheet`) from recorded runs; do not edit "
               "by hand. Nothing here was rerun to write it.\n")
    out.append(
        "sprquad is the bridge front end of an IHP SG13G2 pressure-sensor chip: a capacitively "
        "coupled chopper instrumentation amplifier with a closed-loop gain of 40 dB (Cin/Cfb = "
        "20 pF / 200 fF), chopped at 100 kHz, on the 1.2 V supply that it shares with the ADC and "
        "the digital core. Its PMOS-input folded-cascode OTA demodulates currents: both cascode "
        "pairs are commutating quads, so the input pair's, the sinks' and the loads' offset and "
        "flicker noise are chopped. A SystemVerilog clock generator makes the phases from a "
        "6.4 MHz clock.\n")
    out.append("## Where the figures come from\n")
    out.append(
        f"- The last whole sign-off runs, `make signoff` (`signoff run` on each configuration in "
        f"signoff/), at commit {stamp['commit']} on {stamp['date']}. Every transistor row of "
        "the amplifier simulates the drawn core's extracted netlists (capacitance only, parallel "
        "fingers merged) with the other blocks as schematics; the source column says which.")
    out.append("- Gain: the rows func_typ, gain and model_gain read the output against the "
               "differential input at the pins inp/inn, behind the bridge's 1 kOhm arms; the row "
               "gain_bridge reads the same runs against the test source in series with the bridge.")
    out.append("- Linearity and output range at 3 to 10 mV peak: doc/linearity.md (written by "
               "`make linearity`).")
    out.append("- The model's records: doc/model_records.md (written by `make model`).\n")

    out.append("## Signals\n")
    out.append(table(SIGNALS, ["pin", "direction", "domain", "range", "what it is"]) + "\n")

    configs = [tuple(c.split("=", 1)) for c in args.config]
    all_rows = {}
    for cfg_name, path in configs:
        all_rows[cfg_name] = rows_of(path)
    _, corners, _ = all_rows[configs[0][0]]
    out.append("## Operating conditions\n")
    oc = []
    for c in corners.values():
        pas = ", ".join(f"{k} {c[k]}" for k in ("res", "cap") if k in c) or "typical"
        oc.append((c["name"], c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} C", pas))
    out.append(table(oc, ["corner", "MOS", "VDD", "temperature", "passives"]))
    out.append(
        "\nBridge: four 2 kOhm arms at 1.0 V; IREF 2 uA; clock 6.4 MHz (f_chop 100 kHz); 2 pF on "
        "each output. Mismatch: fixed-seed samples at each corner where a row asks for them.\n")

    for cfg_name, path in configs:
        rows, crn, mixed = all_rows[cfg_name]
        run = os.path.join(build_dir, "signoff", cfg_name)
        report = read_report(os.path.join(run, "report.json"))
        vals = read_values(os.path.join(run, "spec", "values.csv"))
        out.append(f"## Rows of {cfg_name} ({path})\n")
        out.append(f"Run: `signoff run {path}`, verdict {verdict_of(report)}. Figures at the "
                   "corners in the order given.\n")
        lines = [row_line(cfg_name, r, crn, vals, pending, mixed) for r in rows]
        out.append(table(lines, ["row", "limit", "figure", "corners", "run; source", "state"])
                   + "\n")
        out.append(f"Planted faults of {path} (signoff's faults check, each on a patched copy):\n")
        out.extend(fault_lines(report, path))
        out.append("")

    out.append("## Not built or not met\n")
    out.append("From signoff/pending as this page was written:\n")
    for k, v in pending.items():
        out.append(f"- {k}: {v}")
    out.append("")

    model = args.model_records
    out.append("## The model's records\n")
    if not os.path.exists(model):
        raise DatasheetError(f"no {model}: run `make model` first")
    out.append(f"Long records that CI can't afford come from the real-number model: {model}.\n")

    out.append("## Plots\n")
    if args.no_plots:
        out.append("Plots left out of this page (--no-plots).\n")
    else:
        import ds_plots  # matplotlib; kept out of the tests
        for line in ds_plots.make_all(build_dir, "doc", stamp):
            out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="doc/datasheet.md")
    ap.add_argument("--no-plots", action="store_true")
    ap.add_argument("--pending", default="signoff/pending")
    ap.add_argument("--model-records", default="doc/model_records.md")
    ap.add_argument("--config", action="append", metavar="NAME=PATH",
                    help="a configuration whose run is build/signoff/NAME (default: sprquad and "
                         "sprquad_core)")
    args = ap.parse_args(argv)
    if not args.config:
        args.config = ["sprquad=signoff/sprquad.toml", "sprquad_core=signoff/sprquad_core.toml"]
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    try:
        text = build(args)
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
