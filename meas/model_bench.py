import math
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True  # leave no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gain  # noqa: E402
import waves  # noqa: E402
from waves import MeasError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODEL_BIN = os.path.join(ROOT, "build", "model", "Vtb_sprquad")

# The gain row's signal (benches/gain.sp). The transistors run 0.6 ms of its 1.2 ms, for CI's
# time, and both sides are read by a fit at 1 kHz over 0.1 to 0.6 ms (50 chopping periods). On
# the sign-off run's gain runs (extracted core) the fit reads 0.0099 / 0.0028 / 0.0184 dB below
# the gain row's Fourier read over 0.2 to 1.2 ms at typ / slow_cold / fast_hot.
FSIG = 1e3
VSIG = 3e-3
TSTOP = 1.2e-3
TSTOP_TR = 0.6e-3
FIT_WINDOW = (0.1e-3, 0.6e-3)
TRAN_GAIN = ".tran 0.1u 1.2m 0 75n"
TRAN_TR = ".tran 0.1u 0.6m 0 75n"
TSTEP = 1e-7
FCHOP = 1e5

# Model parameters, in model/sprquad.sv's order
PARAMS = ["cin", "cfb", "cp_sum", "rb", "r_rs", "rfb", "ron_in", "ron_fb", "a0", "fp", "gm1",
          "cp_fold", "cp_load",
          "q_off12_p", "q_off12_n", "q_net12_p", "q_net12_n",
          "q_off21_p", "q_off21_n", "q_net21_p", "q_net21_n",
          "vos_in", "vos_qn", "vos_qp"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
# ngspice lines that void a run, as in signoff
BAD_LINE = re.compile(r"^\s*error\b|\berror:|timestep too small|\bfailed\b|^\s*fatal", re.IGNORECASE)


# ---- DECKS -----------------------------------------------------------------------------------

def netlist_cells(path):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: netlist not found")
    with open(path, encoding="ascii", errors="replace") as fh:
        return {m.group(1).lower() for m in map(SUBCKT_LINE.match, fh) if m}


def expand(path, cells, root, stack=()):
    """Lines of a deck with its includes inlined, but for the blocks that `cells` holds."""
    path = os.path.normpath(path)
    if path in stack:
        raise MeasError(f"{path}: included by itself ({' -> '.join(stack)})")
    if not os.path.isfile(path):
        where = f" (included from {stack[-1]})" if stack else ""
        raise MeasError(f"{path}: deck file not found{where}")
    out = []
    with open(path, encoding="ascii", errors="strict") as fh:
        for line in fh.read().splitlines():
            m = INCLUDE_LINE.match(line)
            if m:
                inc = os.path.join(os.path.dirname(path), m.group(1))
                stem = os.path.splitext(os.path.basename(inc))[0].lower()
                # The netlist defines this block (the extracted one, where drawn)
                if stem in cells:
                    out.append(f"* ({m.group(1)}: in the netlist)")
                    continue
                out.extend(expand(inc, cells, root, stack + (path,)))
                continue
            out.append(line.replace("$ROOT", root))
    return out


def header_params(path):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: header not found")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = [ln.strip() for ln in fh if ln.strip().lower().startswith(".param")]
    if not lines:
        raise MeasError(f"{path}: no .param line in the header")
    return lines


def assemble(deck, header, netlist, extra=None, root=ROOT):
    """A runnable deck: title, header and netlist, the deck's body, extra, the header's .params."""
    cells = netlist_cells(netlist)
    body = expand(deck, cells, root)
    if not body or not body[0].lstrip().startswith("*"):
        raise MeasError(f"{deck}: first line must be the deck's title comment")
    body = body[1:]
    ends = [i for i, ln in enumerate(body) if ln.strip().lower() == ".end"]
    if len(ends) != 1 or any(ln.strip() and not ln.lstrip().startswith("*")
                             for ln in body[ends[0] + 1:]):
        raise MeasError(f"{deck}: needs exactly one .end, at the end")
    body = body[:ends[0]]
    lines = [f"* model bench: {os.path.basename(deck)}",
             f".include {header}", f".include {netlist}"] + body
    for name, val in (extra or {}).items():
        lines.append(f".param {name} = {val:.10g}")
    # The header's .param lines again, last, so that the corner's values win over a deck's own
    lines += header_params(header)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---- RUNS AND THEIR FIGURES ------------------------------------------------------------------

def check_log(text, where):
    for num, line in enumerate(text.splitlines(), start=1):
        if BAD_LINE.search(line):
            raise MeasError(f"{where}:{num}: {line.strip()}")


def figures(text, names, where):
    """The last `name = number` of each name in a log; a missing figure fails."""
    found = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            found[m.group(1).lower()] = m.group(2)
    out = {}
    for name in names:
        if name not in found:
            raise MeasError(f"{where}: no figure '{name}' in the log")
        out[name] = waves.parse_number(found[name], f"{where}: {name}")
    return out


def ngspice(name, deck_text, workdir):
    """Run deck_text as workdir/NAME.sp and return its log; an exit or error line fails."""
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    err = os.path.join(workdir, f"{name}.err")
    with open(deck, "w", encoding="ascii") as fh:
        fh.write(deck_text)
    # Messages apart from the log, so that none splits a figure's line
    with open(log, "w", encoding="ascii", errors="replace") as out, \
            open(err, "w", encoding="ascii", errors="replace") as msg:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=out, stderr=msg,
                            check=False).returncode
    texts = []
    for path in (log, err):
        with open(path, encoding="ascii", errors="replace") as fh:
            texts.append(fh.read())
    if rc != 0:
        raise MeasError(f"{log}: ngspice exited with status {rc}")
    check_log(texts[0], log)
    check_log(texts[1], err)
    return texts[0]


def block_run(name, deck, env, names, extra=None):
    text = ngspice(name, assemble(deck, env["header"], env["netlist"], extra), env["dir"])
    return figures(text, names, os.path.join(env["dir"], f"{name}.log"))


# ---- MODEL PARAMETERS ------------------------------------------------------------------------

def model_params(ota, cnet, chop, inj, sreset):
    """The model's parameters (SI units) from the block runs' figures."""
    cin = (cnet["cin_p"] + cnet["cin_n"]) / 2
    cfb = (cnet["cfb_p"] + cnet["cfb_n"]) / 2
    if ota["beta"] <= 0:
        raise MeasError(f"feedback factor {ota['beta']:.6g} is not positive")
    cp_sum = cfb / ota["beta"] - cin - cfb
    if cp_sum < 0:
        raise MeasError(f"cp_sum = cfb / beta - cin - cfb = {cp_sum:.6g} F is negative: beta "
                        f"{ota['beta']:.6g} does not fit Cin {cin:.6g} F and Cfb {cfb:.6g} F")
    p = {
        "cin": cin,
        "cfb": cfb,
        "cp_sum": cp_sum,
        "rb": (cnet["rb_p"] + cnet["rb_n"]) / 2,
        "r_rs": (sreset["r_rs_p"] + sreset["r_rs_n"]) / 2,
        "rfb": (cnet["rfb_p"] + cnet["rfb_n"]) / 2,
        "ron_in": chop["ron_in_ohm"],
        "ron_fb": chop["ron_fb_ohm"],
        "a0": ota["a0"],
        "fp": ota["fp_hz"],
        "gm1": ota["gm1"],
        "cp_fold": (ota["cp_fa"] + ota["cp_fb"]) / 2,
        "cp_load": (ota["cp_la"] + ota["cp_lb"]) / 2,
    }
    for key in PARAMS:
        if key.startswith("q_"):
            p[key] = inj[key]
    for key in ("vos_in", "vos_qn", "vos_qp"):
        p[key] = 0.0
    for key in PARAMS:
        if key not in p or not math.isfinite(p[key]):
            raise MeasError(f"model parameter {key}: no finite value")
    for key in ("cin", "cfb", "rb", "r_rs", "rfb", "ron_in", "ron_fb", "a0", "fp", "gm1", "cp_fold",
                "cp_load"):
        if p[key] <= 0:
            raise MeasError(f"model parameter {key} = {p[key]:.6g} must be positive")
    return {k: p[k] for k in PARAMS}


def write_params(path, params, comment):
    with open(path, "w", encoding="ascii") as fh:
        for line in comment.splitlines():
            fh.write(f"# {line}\n")
        for key in PARAMS:
            fh.write(f"{key} = {params[key]!r}\n")


def read_params(path):
    """{name: value} of a parameter file; every name of PARAMS once, nothing else."""
    lines = waves._lines(path)
    out = {}
    for num, line in enumerate(lines, start=1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        if body.count("=") != 1:
            raise MeasError(f"{path}:{num}: not 'name = value': {line.strip()!r}")
        key, val = (s.strip() for s in body.split("="))
        if key not in PARAMS:
            raise MeasError(f"{path}:{num}: unknown parameter {key!r}")
        if key in out:
            raise MeasError(f"{path}:{num}: {key} given twice")
        out[key] = waves.parse_number(val, f"{path}:{num}")
    missing = [k for k in PARAMS if k not in out]
    if missing:
        raise MeasError(f"{path}: no value for {', '.join(missing)}")
    return out


# ---- THE MODEL AND THE TRANSISTORS -----------------------------------------------------------

def run_model(params_path, out_path, vdd, vsig, fsig, tstop, tstep, binary=MODEL_BIN, vs0=None):
    """Run the model's bench (model/tb_sprquad.sv) into out_path; vs0, the summing nodes' start."""
    if not os.access(binary, os.X_OK):
        raise MeasError(f"{binary}: the model is not built (make build/model/Vtb_sprquad)")
    args = [binary, f"+params={params_path}", f"+vdd={vdd!r}", f"+vsig={vsig!r}",
            f"+fsig={fsig!r}", f"+tstop={tstop!r}", f"+tstep={tstep!r}", f"+out={out_path}"]
    if vs0 is not None:
        args.append(f"+vs0={vs0!r}")
    res = subprocess.run(args, capture_output=True, text=True, check=False)
    if res.returncode != 0:
        msg = (res.stderr.strip() or res.stdout.strip()).splitlines()
        raise MeasError(f"model run failed (status {res.returncode}): "
                        f"{msg[-1] if msg else 'no message'}")
    return out_path


def gain_of(path, fsig=FSIG, fchop=FCHOP, periods=1):
    """(gain_db, phase_deg) over the last whole periods of fsig in a record of vid and vod."""
    d = waves.read_wrdata(path)
    t = d["time"]
    length = periods / fsig
    waves.whole_periods(length, fchop, "gain window against f_chop")
    t0, t1 = waves.end_window(t, length)
    g_db, _, _, ph = gain.gain_phase(t, waves.column(d, "vid"), waves.column(d, "vod"),
                                     fsig, t0, t1)
    return g_db, ph


def gain_fit_of(path, fsig=FSIG, fchop=FCHOP, window=FIT_WINDOW):
    """(gain_db, phase_deg) by the fit over `window` in a record of vid and vod."""
    d = waves.read_wrdata(path)
    g_db, _, _, ph = gain.gain_phase_fit(d["time"], waves.column(d, "vid"),
                                         waves.column(d, "vod"), fsig, window[0], window[1], fchop)
    return g_db, ph


def shorten(deck_text):
    n = deck_text.count(TRAN_GAIN)
    if n != 1:
        raise MeasError(f"the gain deck holds {n} lines '{TRAN_GAIN}', need one")
    return deck_text.replace(TRAN_GAIN, TRAN_TR)


def environment():
    # Corner header (models, options, .param), netlist (extracted where drawn), run folder
    env = {}
    for key, var in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                     ("dir", "SIGNOFF_DIR"), ("vdd", "SIGNOFF_VDD")):
        val = os.environ.get(var)
        if not val:
            raise MeasError(f"{var} is not set: run this bench through signoff")
        env[key] = val
    env["vdd"] = waves.parse_number(env["vdd"], "SIGNOFF_VDD")
    if not os.path.isdir(env["dir"]):
        raise MeasError(f"SIGNOFF_DIR {env['dir']} does not exist")
    env["corner"] = os.environ.get("SIGNOFF_CORNER", "?")
    return env


def main(argv=None):
    p = waves.parser("The model bench: block runs, the model and the transistors' gain.")
    p.parse_args(argv)
    env = environment()
    bench = lambda name: os.path.join(BENCHES, name)  # noqa: E731

    # OTA held in phase 1: A0 and pole from vod / (v(sp) - v(sn)), beta, Cp of the fold and
    # load nodes, gm1 (replica ota_in), VCMI and VCMO
    ota = block_run("model_ota", bench("model_ota.sp"), env,
                    ["a0", "fp_hz", "gbw_hz", "f135_hz", "beta", "cp_fa", "cp_fb", "cp_la",
                     "cp_lb", "gm1", "op_vcmi", "op_vcmo"])
    # cnet alone: each side's Cin, Cfb, Rfb and Rb (from its own current; rb_sum from the
    # summing nodes' whole conductance)
    cnet = block_run("model_cnet", bench("model_cnet.sp"), env,
                     ["cin_p", "cin_n", "cfb_p", "cfb_n", "rfb_p", "rfb_n", "rb_p", "rb_n",
                      "g_sp_p", "g_sp_n",
                      "cp_cnet_p", "cp_cnet_n"], {"v_cmi": ota["op_vcmi"]})
    # chop_tg alone: Ron at the bridge's 0.5 V (CH_IN) and at VDD/2 (CH_FB)
    chop = block_run("core_chop_tg", bench("core_chop_tg.sp"), env, ["ron_in_ohm", "ron_fb_ohm"])
    # Both choppers, drv_ch and cnet at virtual grounds: each swap's charge
    inj = block_run("model_inj", bench("model_inj.sp"), env,
                    [k for k in PARAMS if k.startswith("q_")],
                    {"v_cmi": ota["op_vcmi"], "v_cmo": ota["op_vcmo"]})

    # sreset alone, RS high: each side's path to VCMI
    sreset = block_run("model_sreset", bench("model_sreset.sp"), env, ["r_rs_p", "r_rs_n"],
                       {"v_cmi": ota["op_vcmi"]})

    # Parameter file and the model (1 kHz, 3 mV peak, 1.2 ms)
    params = model_params(ota, cnet, chop, inj, sreset)
    ppath = os.path.join(env["dir"], "model.params")
    write_params(ppath, params, f"sprquad model parameters, corner {env['corner']}: block runs "
                 "of meas/model_bench.py (model_ota, model_cnet, core_chop_tg, model_inj, "
                 "model_sreset)")
    run_model(ppath, os.path.join(env["dir"], "model.dat"), env["vdd"], VSIG, FSIG, TSTOP, TSTEP)
    g_model, ph_model = gain_fit_of(os.path.join(env["dir"], "model.dat"))
    g_1ms, _ = gain_of(os.path.join(env["dir"], "model.dat"))

    # Transistors: the gain row's deck, its first 0.6 ms
    ngspice("gain_tr", shorten(assemble(bench("gain.sp"), env["header"], env["netlist"])),
            env["dir"])
    g_tr, ph_tr = gain_fit_of(os.path.join(env["dir"], "gain.dat"))

    out = {"gain_db": g_model, "gain_tr_db": g_tr, "gain_err_db": abs(g_model - g_tr),
           "phase_deg": ph_model, "phase_tr_deg": ph_tr, "gain_1ms_db": g_1ms}
    out.update(params)
    out.update({"beta": ota["beta"], "gbw_hz": ota["gbw_hz"], "f135_hz": ota["f135_hz"],
                "cp_cnet": (cnet["cp_cnet_p"] + cnet["cp_cnet_n"]) / 2,  # cnet's share of cp_sum
                "rb_sum": 2 / (cnet["g_sp_p"] + cnet["g_sp_n"])})
    return out


if __name__ == "__main__":
    waves.run(main)
