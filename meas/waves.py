import argparse
import math
import os
import sys

import numpy as np

# Least time steps a period for a Fourier component or a mean (a sine's trapezoid error at 8
# points is below 1.3%)
STEPS_PER_PERIOD = 8
PERIOD_TOL = 1e-6  # whole periods, within this many
# Tone fit's worst condition: 28-30 over 0.4 of a period with the slope, 36-43 over 0.35
FIT_COND_MAX = 32


class MeasError(Exception):
    """A measurement that cannot be made from the given data."""


# ---- READING ---------------------------------------------------------------------------------

def _lines(path):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: file not found")
    try:
        with open(path, encoding="ascii", errors="strict") as fh:
            return fh.read().splitlines()
    except UnicodeDecodeError as err:
        raise MeasError(f"{path}: not an ASCII text file ({err.reason} at byte {err.start})")


def read_wrdata(path, scale="time"):
    """{name: array} of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    lines = _lines(path)
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasError(f"{path}:1: header must start with '{scale}', got {lines[0].strip()!r}")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}:1: repeated column name in header {names}")
    rows = []
    for num, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasError(f"{path}:{num}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasError(f"{path}:{num}: unparsable number in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasError(f"{path}:{num}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} data rows, need at least 2")
    arr = np.array(rows, dtype=float)
    x = arr[:, 0]
    bad = np.nonzero(np.diff(x) < 0)[0]
    if bad.size:
        raise MeasError(f"{path}:{bad[0] + 3}: {scale} decreases")
    data = {n: arr[:, i] for i, n in enumerate(names)}
    data["_path"] = path
    return data


def column(data, name):
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    cols = [k for k in data if k != "_path"]
    raise MeasError(f"{data['_path']}: no column '{name}' (columns: {' '.join(cols)})")


def parse_number(text, where):
    try:
        val = float(text)
    except ValueError:
        raise MeasError(f"{where}: unparsable number {text!r}") from None
    if not math.isfinite(val):
        raise MeasError(f"{where}: non-finite value {text!r}")
    return val


def read_keyvals(path, skip=()):
    """(key, value) of each `key = value` line in file order; keys may repeat."""
    lines = _lines(path)
    out = []
    for num, line in enumerate(lines, start=1):
        if not line.strip() or any(s(line) for s in skip):
            continue
        if line.count("=") != 1:
            raise MeasError(f"{path}:{num}: not 'name = value': {line.strip()!r}")
        key, val = (s.strip() for s in line.split("="))
        if not key:
            raise MeasError(f"{path}:{num}: empty name in {line.strip()!r}")
        out.append((key, parse_number(val, f"{path}:{num}")))
    if not out:
        raise MeasError(f"{path}: no 'name = value' lines")
    return out


# ---- WINDOWS ---------------------------------------------------------------------------------

def whole_periods(length, freq, what):
    """Periods of freq in length, which must be a whole number."""
    n = length * freq
    k = round(n)
    if k < 1 or abs(n - k) > PERIOD_TOL * max(1.0, n):
        raise MeasError(f"{what}: window {length:.9g} s is {n:.9g} periods of {freq:.9g} Hz, "
                        "not a whole number")
    return k


def end_window(t, length, before=0.0):
    """Window of `length` ending `before` the record's end, inside the record."""
    if length <= 0:
        raise MeasError(f"window length {length:.9g} s must be positive")
    t1 = t[-1] - before
    t0 = t1 - length
    if t0 < t[0] - 1e-9 * length:
        raise MeasError(f"record {t[0]:.9g}..{t[-1]:.9g} s is shorter than the window "
                        f"{t0:.9g}..{t1:.9g} s")
    return max(t0, t[0]), t1


def check_steps(t, t0, t1, freq, what):
    i0 = max(np.searchsorted(t, t0, side="right") - 1, 0)
    i1 = min(np.searchsorted(t, t1, side="left"), len(t) - 1)
    steps = np.diff(t[i0:i1 + 1])
    limit = 1.0 / (STEPS_PER_PERIOD * freq)
    if steps.size == 0 or steps.max() > limit * (1 + 1e-9):
        worst = steps.max() if steps.size else t1 - t0
        raise MeasError(f"{what}: time step {worst:.3g} s in the window exceeds "
                        f"1/({STEPS_PER_PERIOD} x {freq:.6g} Hz) = {limit:.3g} s: too few samples")


def cut(t, y, t0, t1):
    """Points of y on [t0, t1], interpolated at both ends."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def integrate(t, y, t0, t1):
    tw, yw = cut(t, y, t0, t1)
    return float(np.sum(np.diff(tw) * (yw[1:] + yw[:-1]) / 2))


def mean(t, y, t0, t1):
    return integrate(t, y, t0, t1) / (t1 - t0)


def phasor(t, y, freq, t0, t1):
    """Fourier component c at freq over whole periods: y ~ |c| cos(2 pi f t + arg c)."""
    whole_periods(t1 - t0, freq, f"Fourier at {freq:.6g} Hz")
    check_steps(t, t0, t1, freq, f"Fourier at {freq:.6g} Hz")
    tw, yw = cut(t, y, t0, t1)
    w = yw * np.exp(-2j * np.pi * freq * tw)
    return 2.0 / (t1 - t0) * np.sum(np.diff(tw) * (w[1:] + w[:-1]) / 2)


def tone_fit(t, y, freq, t0, t1, period=None, extra=()):
    """Phasor c at freq over [t0, t1], part of a period of freq, by a least-squares fit of
    y ~ |c| cos(2 pi f t + arg c) + offset + slope t, with tones at `extra` beside it."""
    if not t0 < t1:
        raise MeasError(f"fit window {t0:.9g} to {t1:.9g} s is empty")
    start = t0 - 2 * (period or 0.0)
    if start < t[0] - 1e-9 * (t1 - t0) or t1 > t[-1] + 1e-9 * (t1 - t0):
        raise MeasError(f"fit window {start:.9g} to {t1:.9g} s outside the record "
                        f"({t[0]:.9g} to {t[-1]:.9g} s)")
    fastest = max([freq, *extra] + ([1.0 / period] if period else []))
    check_steps(t, max(start, t[0]), t1, fastest, f"fit at {freq:.6g} Hz")
    # With `period`, y is averaged twice over the period before each point: what is periodic
    # in it goes, and what lies near f_chop without being periodic (the supply tone at
    # f_chop + 1 kHz) falls by sinc^2. The averages' own response at freq is divided out.
    response = 1.0
    if period:
        t, y = moving_mean(*moving_mean(t, y, period), period)
        response = (np.sinc(freq * period) * np.exp(-1j * np.pi * freq * period)) ** 2
    tw, yw = cut(t, y, t0, t1)

    # Trapezoid weights
    dt = np.diff(tw)
    wgt = np.zeros_like(tw)
    wgt[:-1] += dt / 2
    wgt[1:] += dt / 2
    sw = np.sqrt(wgt)

    cols = []
    for f in (freq, *extra):
        wt = 2 * np.pi * f * tw
        cols += [np.sin(wt), np.cos(wt)]
    cols += [np.ones_like(tw), (tw - 0.5 * (t0 + t1)) / (t1 - t0)]
    a = np.stack(cols, axis=1) * sw[:, None]
    scale = np.linalg.norm(a, axis=0)
    if not np.all(scale > 0):
        raise MeasError(f"fit at {freq:.6g} Hz: a column of the fit is zero over the window")
    cond = np.linalg.cond(a / scale)
    if cond > FIT_COND_MAX:
        raise MeasError(f"fit at {freq:.6g} Hz over {t1 - t0:.6g} s: condition {cond:.3g} "
                        f"> {FIT_COND_MAX}, the window is too short a part of a period")
    x, *_ = np.linalg.lstsq(a, yw * sw, rcond=None)
    return complex(x[1], -x[0]) / response  # c = b - j a, as phasor


def wrap_deg(d):
    """d in degrees wrapped into (-180, 180]."""
    return 180.0 - ((180.0 - d) % 360.0)


# ---- CROSSINGS AND MOVING AVERAGES -----------------------------------------------------------

def crossings(t, y, level):
    """(times, +1 rising or -1 falling) where y crosses level, interpolated."""
    above = y >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    dy = y[k + 1] - y[k]
    tc = t[k] + (level - y[k]) * (t[k + 1] - t[k]) / dy
    return tc, np.where(above[k + 1], 1, -1)


def cumtrapz(t, y):
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))


def moving_mean(t, y, period):
    """(t_k, mean of y over the period before t_k) at every sample from t[0] + period."""
    start = np.searchsorted(t, t[0] + period * (1 - 1e-12), side="left")
    if start >= len(t):
        raise MeasError(f"record of {t[-1] - t[0]:.6g} s is shorter than one period "
                        f"{period:.6g} s")
    tk = t[start:]
    big = cumtrapz(t, y)
    s = tk - period
    j = np.clip(np.searchsorted(t, s, side="right") - 1, 0, len(t) - 2)
    ys = np.interp(s, t, y)
    i_s = big[j] + (s - t[j]) * (y[j] + ys) / 2
    return tk, (big[start:] - i_s) / period


# ---- COMMAND LINE AND OUTPUT -----------------------------------------------------------------

def positive(text):
    try:
        val = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not (math.isfinite(val) and val > 0):
        raise argparse.ArgumentTypeError(f"must be a finite number > 0: {text!r}")
    return val


def count(text):
    try:
        val = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}") from None
    if val < 1:
        raise argparse.ArgumentTypeError(f"must be >= 1: {text!r}")
    return val


def parser(description):
    p = argparse.ArgumentParser(description=description)
    p.add_argument("--dir", help="run folder with the bench's output (default: $SIGNOFF_DIR)")
    return p


def data_dir(arg):
    d = arg or os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError("no data folder: give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(d):
        raise MeasError(f"data folder {d} does not exist")
    return d


def emit(figures):
    # Check every figure before printing any
    for name, val in figures.items():
        if not math.isfinite(val):
            raise MeasError(f"{name} is not finite ({val}): not printed")
    for name, val in figures.items():
        print(f"{name} = {val:.6g}")


def run(main, argv=None):
    prog = os.path.basename(sys.argv[0])
    try:
        emit(main(argv))
    except MeasError as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)
