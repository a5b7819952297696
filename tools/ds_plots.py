import glob
import os
import re

import numpy as np

CORNERS = ["typ", "slow_cold", "fast_hot"]
FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(Exception):
    pass


def figures(path):
    out = {}
    try:
        for line in open(path, errors="replace"):
            m = FIG_RE.match(line)
            if m:
                out[m.group(1)] = float(m.group(2))
    except FileNotFoundError as e:
        raise PlotError(f"no {path}") from e
    return out


def read_dat(path):
    """{name: column} of an ngspice wrdata file (wr_vecnames, wr_singlescale)."""
    try:
        with open(path) as f:
            names = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except FileNotFoundError as e:
        raise PlotError(f"no {path}") from e
    if data.shape[1] == len(names):
        cols = [data[:, i] for i in range(len(names))]
    elif data.shape[1] == 2 * len(names):  # complex: (real, imag) pairs, real parts kept
        cols = [data[:, 2 * i] for i in range(len(names))]
    else:
        raise PlotError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return dict(zip(names, cols))


# Each plot names its run in its title
def _title(stamp, what):
    return (f"{what}\nsignoff run signoff/sprquad.toml, {stamp['commit'][:12]}: extracted core, "
            "other blocks schematic")


def plot_gain(plt, run, out, stamp):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for c in CORNERS:
        d = read_dat(os.path.join(run, "spec", "loop_dm", c, "loop_dm.dat"))
        f = d["frequency"]
        a1.semilogx(f, d["gcl_db"], label=c)
        a2.semilogx(f, d["gcl_deg"], label=c)
    a1.set_ylabel("gain (dB)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.grid(True, which="both", alpha=0.3)
    a2.grid(True, which="both", alpha=0.3)
    a1.legend()
    a1.set_title(_title(stamp, "closed-loop gain, loop_dm bench (.ac, held phase)"), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_offset(plt, run, out, stamp):
    fig, axs = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    for ax, c in zip(axs, CORNERS):
        vals = []
        for d in sorted(glob.glob(os.path.join(run, "spec", "offset", f"{c}_sample_*"))):
            fg = figures(os.path.join(d, "post.log"))
            if "offset_uv" not in fg:
                raise PlotError(f"{d}: no offset_uv")
            vals.append(fg["offset_uv"])
        if not vals:
            raise PlotError(f"no offset samples at {c}")
        ax.hist(vals, bins=10)
        ax.set_title(f"{c}: {len(vals)} samples", fontsize=8)
        ax.set_xlabel("input offset (uV)")
    axs[0].set_ylabel("samples")
    fig.suptitle(_title(stamp, "residual input offset over mismatch, offset bench (transient)"),
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


NOISE_PARTS = ["bridge", "chin", "rb", "ota", "stage2", "cmfb", "chfb", "rfb", "quads"]


def plot_noise(plt, run, out, stamp):
    fig, ax = plt.subplots(figsize=(7, 3.2))
    x = np.arange(len(NOISE_PARTS) + 1)
    w = 0.27
    for i, c in enumerate(CORNERS):
        fg = figures(os.path.join(run, "spec", "noise", c, "post.log"))
        ys = []
        for p in NOISE_PARTS + [""]:
            k = f"noise_{p}_nv" if p else "noise_nv"
            if k not in fg:
                raise PlotError(f"noise at {c}: no {k}")
            ys.append(fg[k])
        ax.bar(x + (i - 1) * w, ys, w, label=c)
    ax.set_xticks(x, NOISE_PARTS + ["total"], fontsize=8)
    ax.set_ylabel("nV/rtHz, input-referred")
    ax.legend(fontsize=8)
    ax.set_title(_title(stamp, "noise estimate by part, noise bench (.noise at f_chop + quads' "
                        "terms)"), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_startup(plt, run, out, stamp):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for c in CORNERS:
        d = read_dat(os.path.join(run, "spec", "startup", c, "startup.dat"))
        t = d["time"] * 1e6
        ax.plot(t, d["voutp"], lw=0.6, label=f"outp {c}")
        ax.plot(t, d["voutn"], lw=0.6, ls="--", label=f"outn {c}")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_xlim(0, 60)
    ax.legend(fontsize=6, ncol=3)
    ax.set_title(_title(stamp, "start-up from a 10 us supply ramp, startup bench (transient)"),
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def make_all(build_dir, docs, stamp):
    """Write the plots into docs and return the datasheet's lines for them."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run = os.path.join(build_dir, "signoff", "sprquad")
    plots = [
        ("ds_gain.png", plot_gain, "Closed-loop gain and phase at the three corners (loop_dm, "
         "choppers and quads held in phase 1; below ~1 kHz the bench's DC-only path lifts it)"),
        ("ds_offset.png", plot_offset, "Residual input offset over the mismatch samples (offset)"),
        ("ds_noise.png", plot_noise, "Input-referred noise density by part (noise)"),
        ("ds_startup.png", plot_startup, "Start-up of the outputs (startup)"),
    ]
    lines = []
    for name, fn, caption in plots:
        fn(plt, run, os.path.join(docs, name), stamp)
        lines.append(f"![{caption}]({name})\n\n{caption}.\n")
    for name, caption in [("model_ripple.png", "The output and its ripple, from the model "
                           "(make model; its run in the picture's title)"),
                          ("model_spectrum.png", "The output spectrum at 1 kHz, 10 mV and 3 mV "
                           "peak, from the model (make model)")]:
        if not os.path.exists(os.path.join(docs, name)):
            raise PlotError(f"no doc/{name}: run `make model` first")
        lines.append(f"![{caption}]({name})\n\n{caption}.\n")
    blocks = ["ota_in", "quad_n", "quad_p", "drv_qn", "drv_qp", "chop_tg", "drv_ch"]
    for b in blocks:
        if not os.path.exists(os.path.join(docs, f"layout_{b}.png")):
            raise PlotError(f"no doc/layout_{b}.png: run `make layout-png`")
    lines.append("The drawn core, a picture a block (make layout-png, KLayout): " + ", ".join(
        f"[{b}](layout_{b}.png)" for b in blocks) + ".\n")
    lines.append(f"![the input pair, its cascodes, sinks and loads (ota_in)](layout_ota_in.png)\n")
    return lines
