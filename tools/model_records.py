"""model_records.py: the real-number model's records at one corner (make model): its spectrum at
1 kHz, its output ripple, the residual offset of the quads' Vos and a start from reset."""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "meas"))
import waves  # noqa: E402
from waves import MeasError  # noqa: E402
import model_bench as mb  # noqa: E402

F_SIG = 1e3
F_CHOP = 1e5
DT_MODEL = 1 / 6.4e6 / 16          # the model's step (model/sprquad.sv, DT_NS)
# Vos at 3 sigma, 3 sqrt(2) A_VT / sqrt(W L), as the noise bench's figures (signoff/sprquad.toml)
VOS3_PAIR = {"vos_qn": 2.9e-3, "vos_qp": 1.2e-3}   # one pair, 3 sigma: quad_n 16u/2u, quad_p 32u/2u
VOS3_IN = 0.33e-3                  # input pair 400u/2u, A_VT ~2.2 mV um
TITLE_RUN = "model, {corner}, parameters from the model bench's block runs (extracted core)"
# Start from reset: summing nodes VS0 apart, RST_N released at 1 us, RS high to the 384th clock
VS0 = 10e-3
T_REL = 1e-6
T_RS_FALL = T_REL + 384 / 6.4e6
T_START = 3e-3
R_OPEN = 1e20                      # r_rs of a start without RS: no path beside Rb


# ---- READINGS (no plotting here: tests/test_model.py runs these) ---------------------------

def spectrum(t, y, t0, t1):
    """One-sided peak-amplitude spectrum (f, |Y|) of y over [t0, t1] on a uniform grid."""
    # No window function: a tone on a bin falls in that bin alone
    inside = (t >= t0 - 1e-12) & (t < t1 - 1e-12)
    ts, ys = t[inside], y[inside]
    if ts.size < 16:
        raise MeasError(f"spectrum: {ts.size} samples in {t0:.6g}..{t1:.6g} s")
    dt = np.diff(ts)
    if np.max(np.abs(dt - dt[0])) > 1e-6 * dt[0]:
        raise MeasError("spectrum: the samples are not evenly spaced")
    n = ts.size
    if abs(n * dt[0] - (t1 - t0)) > 1e-6 * (t1 - t0):
        raise MeasError(f"spectrum: {n} samples of {dt[0]:.6g} s do not fill {t1 - t0:.6g} s")
    c = np.fft.rfft(ys) / n
    amp = np.abs(c) * 2
    amp[0] /= 2
    return np.fft.rfftfreq(n, dt[0]), amp


def tone(f, amp, f0):
    """Amplitude of the bin at f0, which must exist."""
    df = f[1] - f[0]
    i = int(round(f0 / df))
    if i >= f.size or abs(f[i] - f0) > 1e-6 * df:
        raise MeasError(f"{f0:.6g} Hz is not on a bin of {df:.6g} Hz")
    if amp[i] <= 0:
        raise MeasError(f"no tone at {f0:.6g} Hz")
    return float(amp[i])


def run_model(work, name, params, corner_vdd, vsig, tstop, tstep, vs0=None):
    """The model's record at one setting."""
    ppath = os.path.join(work, f"{name}.params")
    mb.write_params(ppath, params, f"{name}: tools/model_records.py")
    out = os.path.join(work, f"{name}.dat")
    mb.run_model(ppath, out, corner_vdd, vsig, F_SIG, tstop, tstep, vs0=vs0)
    return waves.read_wrdata(out)


def dc_and_ripple(d, length=0.5e-3):
    """Mean and peak-to-peak of vod over the last `length`, whole chopping periods."""
    t, v = d["time"], d["vod"]
    waves.whole_periods(length, F_CHOP, "offset window")
    t0, t1 = waves.end_window(t, length)
    inside = (t >= t0) & (t <= t1)
    return waves.mean(t, v, t0, t1), float(np.ptp(v[inside]))


def value_at(t, y, t0):
    """y at the first sample at or after t0."""
    i = int(np.searchsorted(t, t0 - 1e-12))
    if i >= t.size:
        raise MeasError(f"no sample at {t0:.6g} s, the record ends at {t[-1]:.6g} s")
    return float(y[i])


def settle_time(t, y, band):
    """The time from which |y| stays within band to the record's end; the record must end inside."""
    out = np.abs(y) > band
    if out[-1]:
        raise MeasError(f"|y| = {abs(y[-1]):.6g} at the record's end, outside {band:.6g}")
    if not out.any():
        return float(t[0])
    return float(t[np.nonzero(out)[0][-1] + 1])


def peak_over(t, y, t0, t1):
    """max |y| over [t0, t1]."""
    inside = (t >= t0 - 1e-12) & (t <= t1 + 1e-12)
    if not inside.any():
        raise MeasError(f"no sample in {t0:.6g}..{t1:.6g} s")
    return float(np.max(np.abs(y[inside])))


def volts(v):
    """Three significant digits in mV, uV or nV."""
    if abs(v) >= 1e-3:
        return f"{v * 1e3:.3g} mV"
    if abs(v) >= 1e-6:
        return f"{v * 1e6:.3g} uV"
    return f"{v * 1e9:.3g} nV"


def start_figures(d, c_island, vs0):
    """The start's summing-node error Q / C (V) at its times, its settling to 1% of vs0, and the
    output's peak over the chopping period before the RS fall and before the end."""
    t, err, vod = d["time"], d["qs"] / c_island, d["vod"]
    return {"err_rel": value_at(t, err, T_REL), "err_fall": value_at(t, err, T_RS_FALL),
            "err_end": float(err[-1]), "settle": settle_time(t, err, 0.01 * abs(vs0)),
            "vod_fall": peak_over(t, vod, T_RS_FALL - 1 / F_CHOP, T_RS_FALL),
            "vod_end": peak_over(t, vod, t[-1] - 1 / F_CHOP, t[-1])}


# ---- PLOTS (matplotlib: make model installs it) ----------------------------------------------

def plot_spectrum(path, runs, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, (f, amp) in runs.items():
        keep = (f > 0) & (f <= 400e3)
        db = 20 * np.log10(np.maximum(amp[keep], 1e-12))
        ax.semilogx(f[keep], db, lw=0.6, label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("vod (dBV, peak)")
    ax.set_ylim(-220, 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_ripple(path, runs, title, t_show):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, d in runs.items():
        t, v = d["time"], d["vod"]
        keep = t >= t[-1] - t_show
        ax.plot((t[keep] - t[-1] + t_show) * 1e6, v[keep] * 1e3, lw=0.7, label=label)
    ax.set_xlabel(f"time (us), the last {t_show * 1e6:.0f} us of a 2 ms run")
    ax.set_ylabel("vod (mV)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---- RECORDS ---------------------------------------------------------------------------------

def bench_figures(run_dir):
    """The model bench's figures (command.log) that the record cites."""
    path = os.path.join(run_dir, "command.log")
    with open(path, encoding="ascii", errors="replace") as fh:
        text = fh.read()
    return mb.figures(text, ["gain_db", "gain_tr_db", "gain_err_db", "phase_deg", "phase_tr_deg", "gain_1ms_db",
                             "beta", "gbw_hz", "f135_hz", "cp_cnet", "ron_in"], path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="the model bench's run folder at the corner")
    ap.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "model", "records"))
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--vdd", type=float, default=1.2)
    args = ap.parse_args(argv)
    os.makedirs(args.work, exist_ok=True)
    params = mb.read_params(os.path.join(args.run, "model.params"))
    bench = bench_figures(args.run)
    title = TITLE_RUN.format(corner=args.corner)
    ideal = params["cin"] / params["cfb"]

    # Spectra: 110 ms every 0.5 us, read over the last 100 ms (whole periods of 1 kHz and
    # f_chop, so no window)
    spec = {}
    for mv in (10, 3):
        d = run_model(args.work, f"spec{mv}", params, args.vdd, mv * 1e-3, 110e-3, 0.5e-6)
        f, amp = spectrum(d["time"], d["vod"], 10e-3, 110e-3)
        fi, ai = spectrum(d["time"], d["vid"], 10e-3, 110e-3)
        gain_db = 20 * math.log10(tone(f, amp, F_SIG) / tone(fi, ai, F_SIG))
        ichop = int(round(F_CHOP / (f[1] - f[0])))
        spec[mv] = {"f": f, "amp": amp, "gain_db": gain_db, "fchop_mv": amp[ichop] * 1e3}
    plot_spectrum(os.path.join(args.doc, "model_spectrum.png"),
                  {f"{mv} mV peak at 1 kHz": (spec[mv]["f"], spec[mv]["amp"]) for mv in (10, 3)},
                  f"Output spectrum, 100 ms\n{title}")

    # Ripple, no signal: the bench's parameters, then every Vos at 3 sigma. The model's vos_qn
    # is each of a quad's two pairs' Vos with the signs that add (model/sprquad.sv, section 7);
    # two independent pairs give the same charge at 1/sqrt(2) of one pair's.
    d0 = run_model(args.work, "ripple0", params, args.vdd, 0.0, 2e-3, DT_MODEL)
    p3 = dict(params, vos_in=VOS3_IN, vos_qn=VOS3_PAIR["vos_qn"] / math.sqrt(2),
              vos_qp=VOS3_PAIR["vos_qp"] / math.sqrt(2))
    d3 = run_model(args.work, "ripple3s", p3, args.vdd, 0.0, 2e-3, DT_MODEL)
    m0, pp0 = dc_and_ripple(d0)
    m3, pp3 = dc_and_ripple(d3)
    plot_ripple(os.path.join(args.doc, "model_ripple.png"),
                {"offsets 0 (the bench's parameters)": d0,
                 "Vos at 3 sigma: input pair 0.33 mV, quads 2.05 / 1.13 mV": d3},
                f"Output ripple, no signal\n{title}", 30e-6)

    # Residual offset of each quad's Vos, and of every pair at 3 sigma with the signs that add
    off = {}
    for key in ("vos_qn", "vos_qp"):
        d = run_model(args.work, f"off_{key[-2:]}", dict(params, **{key: VOS3_PAIR[key] /
                      math.sqrt(2)}), args.vdd, 0.0, 2e-3, 2e-8)
        off[key] = (dc_and_ripple(d)[0] - m0) / ideal
    dw = run_model(args.work, "off_worst", dict(params, **VOS3_PAIR), args.vdd, 0.0, 2e-3, 2e-8)
    off_worst = (dc_and_ripple(dw)[0] - m0) / ideal
    off_rss = math.hypot(off["vos_qn"], off["vos_qp"])

    # Start from reset, no signal: the summing nodes VS0 apart, with RS (and without the swap
    # charges' floor) and without RS
    c_island = params["cin"] + params["cfb"] + params["cp_sum"]
    no_q = {k: 0.0 for k in params if k.startswith("q_")}
    start = {}
    for name, p in (("rs", params), ("rs_no_q", dict(params, **no_q)),
                    ("no_rs", dict(params, r_rs=R_OPEN))):
        d = run_model(args.work, f"start_{name}", p, args.vdd, 0.0, T_START, 1e-7, vs0=VS0)
        start[name] = start_figures(d, c_island, VS0)

    write_md(os.path.join(args.doc, "model_records.md"), args, params, bench, spec,
             (m0, pp0, m3, pp3), off, off_rss, off_worst, ideal, title, start, c_island)
    for name in ("model_spectrum.png", "model_ripple.png"):
        size = os.path.getsize(os.path.join(args.doc, name))
        print(f"{name}: {size / 1024:.0f} kB")
        if size > 100 * 1024:
            raise MeasError(f"{name}: {size} bytes, over 100 kB")


def write_md(path, args, p, b, spec, rip, off, off_rss, off_worst, ideal, title, start, c_island):
    m0, pp0, m3, pp3 = rip
    lines = [
        "# The real-number model's records",
        "",
        "Generated by tools/model_records.py (`make model`); do not edit by hand. Run: "
        f"{title}: the model bench (`signoff sim signoff/sprquad.toml model --corner "
        f"{args.corner}`, meas/model_bench.py) wrote the parameter file from its block runs on "
        "the extracted core (the cells' `extracted` netlists; cnet, stage2, cmfb, bias and sreset "
        "schematic), then model/sprquad.sv ran as below (Verilator, tb_sprquad around the clock "
        "generator).",
        "",
        "## The model bench at this corner",
        "",
        "| figure | value | run |",
        "|---|---|---|",
        f"| closed-loop gain, model | {b['gain_db']:.3f} dB (phase {b['phase_deg']:.2f} deg) | "
        "model, 1 kHz, 3 mV peak, 1.2 ms, fit at 1 kHz over 0.1 to 0.6 ms (over its last whole "
        f"period: {b['gain_1ms_db']:.3f} dB) |",
        f"| closed-loop gain, transistors | {b['gain_tr_db']:.3f} dB (phase "
        f"{b['phase_tr_deg']:.2f} deg) | gain deck (benches/gain.sp) in the model bench, its "
        "first 0.6 ms, the same fit, extracted core |",
        f"| difference (row model_gain, <= 0.2 dB) | {b['gain_err_db']:.3f} dB | |",
        "",
        "## Parameters and their block runs",
        "",
        "| parameter | value | block run (meas/model_bench.py) |",
        "|---|---|---|",
        f"| cin, cfb | {p['cin'] * 1e12:.4f} pF, {p['cfb'] * 1e15:.2f} fF (ratio "
        f"{ideal:.3f}) | model_cnet: cnet alone, 1 MHz, mean of the sides |",
        f"| cp_sum | {p['cp_sum'] * 1e15:.0f} fF (cnet's own {b['cp_cnet'] * 1e15:.0f} fF) | "
        f"model_ota: Cfb / beta - Cin - Cfb, beta = {b['beta']:.6f} at 100 kHz, held phase |",
        f"| rb | {p['rb'] / 1e6:.2f} MOhm | model_cnet, 1 Hz |",
        f"| r_rs | {p['r_rs'] / 1e3:.1f} kOhm | model_sreset: sreset alone, RS at VDD, "
        "terminals at VCMI, 1 Hz, mean of the sides |",
        f"| rfb | {p['rfb'] / 1e3:.2f} kOhm | model_cnet: Re of 1 / Y(fp -> sp) at 1 MHz, Rfb "
        "with Cfb's plate parasitics |",
        f"| ron_in, ron_fb | {p['ron_in']:.1f} Ohm, {p['ron_fb']:.1f} Ohm | core_chop_tg (one "
        "gate at the bridge's 0.5 V, CH_IN; at VDD/2, CH_FB) |",
        f"| a0, fp | {p['a0']:.4g}, {p['fp']:.4g} Hz (GBW {b['gbw_hz'] / 1e6:.3f} MHz; the "
        f"phase reaches -135 deg at {b['f135_hz'] / 1e6:.2f} MHz, a pole the model leaves out) | "
        "model_ota: vod / (v(sp) - v(sn)), held phase, 0.1 Hz to 100 MHz |",
        f"| gm1 | {p['gm1'] * 1e6:.1f} uS | model_ota: replica ota_in at the operating point |",
        f"| cp_fold, cp_load | {p['cp_fold'] * 1e15:.1f} fF, {p['cp_load'] * 1e15:.1f} fF | "
        "model_ota: Im(Y)/w at 100 MHz, mean of the two nodes |",
    ]
    for sw, name in (("12", "1 -> 2"), ("21", "2 -> 1")):
        lines.append(
            f"| q_off{sw}, q_net{sw} (p, n) | {p[f'q_off{sw}_p'] * 1e15:.4f}, "
            f"{p[f'q_off{sw}_n'] * 1e15:.4f} fC; {p[f'q_net{sw}_p'] * 1e15:.4f}, "
            f"{p[f'q_net{sw}_n'] * 1e15:.4f} fC | model_inj: swap {name} into virtual grounds |")
    lines += [
        "| vos_in, vos_qn, vos_qp | 0 | (set below where named) |",
        "",
        "## Records (model runs)",
        "",
        "| record | 10 mV peak | 3 mV peak |",
        "|---|---|---|",
        f"| gain at 1 kHz (last 100 ms of 110 ms) | {spec[10]['gain_db']:.3f} dB | "
        f"{spec[3]['gain_db']:.3f} dB |",
        f"| output at f_chop (100 kHz) | {spec[10]['fchop_mv']:.3f} mV | "
        f"{spec[3]['fchop_mv']:.3f} mV |",
        "",
        "The model is linear below the rails, so its spectrum says nothing of distortion: "
        "linearity and the output range come from the transistors' linearity rows (the gain "
        "bench at 3 to 10 mV peak, doc/linearity.md, and the row full_scale_thd).",
        "",
        "| record (no signal, last 0.5 ms of 2 ms) | value |",
        "|---|---|",
        f"| output ripple, peak to peak, the bench's parameters (offsets 0) | {pp0 * 1e3:.3f} mV |",
        f"| output ripple, peak to peak, input pair 0.33 mV and quads 2.05 / 1.13 mV (3 sigma) | "
        f"{pp3 * 1e3:.2f} mV |",
        f"| output offset, the bench's parameters (swap charges), input-referred | "
        f"{m0 / ideal * 1e6:.3f} uV |",
        f"| residual offset from quad_n's Vos (3 sigma), input-referred | "
        f"{off['vos_qn'] * 1e6:.3f} uV |",
        f"| residual offset from quad_p's Vos (3 sigma), input-referred | "
        f"{off['vos_qp'] * 1e6:.3f} uV |",
        f"| both quads, in power (3 sigma) | {off_rss * 1e6:.3f} uV |",
        f"| both quads, every pair at 3 sigma with the signs that add (2.9 and 1.2 mV) | "
        f"{off_worst * 1e6:.3f} uV |",
        "",
        "Input-referred: the output's mean over the model's ideal gain Cin / Cfb. An error at the "
        "OTA's input reads (Cin + Cfb + Cp_sum) / Cin larger at the amplifier's input "
        f"({(p['cin'] + p['cfb'] + p['cp_sum']) / p['cin']:.3f} here), and the OTA sees it with "
        "the wrong sign for half of each dead time (a further 1/(1 - 2 t_dead f_chop), 1.067): "
        "so the quads' terms read above the budget's 2 f_chop Cp Vos / gm1 a node. The model "
        "carries the quads' indirect term only (2 Cp Vos at each quad edge); the direct term "
        "g0 Vos / (2 gm1) and the overlap term are in Operating points. Figures: "
        "doc/model_spectrum.png, doc/model_ripple.png (same runs).",
        "",
        "## Start from reset",
        "",
        f"The summing nodes start {VS0 * 1e3:.0f} mV apart, every other node at 0, with no "
        f"signal. RST_N is released at {T_REL * 1e6:.0f} us and RS falls on the 384th clock "
        f"after it, at {T_RS_FALL * 1e6:.1f} us. The error is the island's charge over its "
        f"capacitance, Q / (Cin + Cfb + Cp_sum) = Q / {c_island * 1e12:.2f} pF. Without RS, "
        "r_rs is set to 1e20 Ohm, so Rb alone leaks. The middle column sets every swap charge "
        "(q_off, q_net) to 0.",
        "",
        f"| record (no signal, {T_START * 1e3:.0f} ms) | with RS | with RS, no swap charge | "
        "without RS |",
        "|---|---|---|---|",
        f"| leak to VCMI, time constant over the island | (r_rs \\|\\| Rb) C = "
        f"{p['r_rs'] * p['rb'] / (p['r_rs'] + p['rb']) * c_island * 1e6:.2f} us while RS is "
        f"high, Rb C = {p['rb'] * c_island * 1e6:.0f} us after | the same | "
        f"Rb C = {p['rb'] * c_island * 1e6:.0f} us |",
    ]
    runs = [start[k] for k in ("rs", "rs_no_q", "no_rs")]
    rows = [(f"error at the release ({T_REL * 1e6:.0f} us)", "err_rel", volts),
            (f"error at RS's fall ({T_RS_FALL * 1e6:.1f} us)", "err_fall", volts),
            (f"error at {T_START * 1e3:.0f} ms", "err_end", volts),
            (f"error within 1% of the start ({0.01 * VS0 * 1e3:.1f} mV) from", "settle",
             lambda x: f"{x * 1e6:.1f} us"),
            ("output, peak over the chopping period before RS's fall", "vod_fall", volts),
            ("output, peak over the last chopping period", "vod_end", volts)]
    for label, key, fmt in rows:
        lines.append(f"| {label} | " + " | ".join(fmt(r[key]) for r in runs) + " |")
    lines += [
        "",
        "With the loop closed the island's charge moves onto Cfb, and the output carries it as a "
        "square wave at f_chop until Rb, and r_rs beside it while RS is high, has taken it to "
        "VCMI. The swap charges leave an error of their own, which sets the floor of the first "
        "column.",
    ]
    with open(path, "w", encoding="ascii") as fh:
        fh.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasError as err:
        print(f"model_records.py: error: {err}", file=sys.stderr)
        sys.exit(1)
