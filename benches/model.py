# ==============================================================================
# model.py    Model bench: block fits, model wake-up against the transistors
# ==============================================================================

import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, average, column, crossing, read_table, settle_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Leaf blocks come with $SIGNOFF_NETLIST, and so do the kit's buffers.
KIT_CELLS = "sg13g2_stdcell.spice"

# The pass delivers this much before the gate counts as arrived.
I_ON = 0.5e-3

NGSPICE_ERRORS = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|no such vector|"
                            r"cannot open|could not find|unable to open|mismatched XSPICE", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def expand(path, cells, vvp=None):
    """The deck's text with its includes inlined, less what the netlist already holds.

    An included file whose every subcircuit is in cells is dropped, and so is
    the kit's cell library. The sequencer's d_cosim model takes vvp.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            name = found.group(1).strip("'\"")
            if Path(name).name == KIT_CELLS:
                continue
            target = (path.parent / name).resolve()
            if not target.is_file():
                raise MeasureError(f"{path}: included file {name} is missing")
            inner = subckt_names(target.read_text())
            if inner and inner <= cells:
                continue
            lines.append(f"* from {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target.name}")
            lines += expand(target, cells, vvp).splitlines()
            continue
        if vvp is not None and "sim_args" in line:
            line = re.sub(r"sim_args=\[\"[^\"]*\"\]", f'sim_args=["{vvp}"]', line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_deck(source, folder, env, cells, vvp=None):
    """Write source as run.sp in folder, on the corner's models, cells and parameters."""
    body = expand(source, cells, vvp).splitlines()
    if not body or not body[0].startswith("*"):
        raise MeasureError(f"{source} has no title line")
    text = [body[0],
            f".include {env['header']}",
            f".include {env['netlist']}"]
    text += [line for line in body[1:] if line.strip().lower() != ".end"]
    # the corner's values come last, as signoff sets them for a plain deck
    text += [f".param vdd={env['vdd']} vlogic={env['vlogic']}", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(text))
    return folder / "run.sp"


def check_log(text, name):
    found = NGSPICE_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise MeasureError(f"{name}: ngspice reported '{line.strip()}'")


def run_ngspice(folder, name):
    deck = folder / "run.sp"
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode} (see {folder / 'run.log'})")
    check_log(text, name)
    return text


def printed(text, name):
    """The value that ngspice's print wrote as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise MeasureError(f"no line '{name} = value' was printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"'{name} = {found[-1]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def crossover(frequency, loop_gain):
    """Frequency of the last unity crossing of |T|, interpolated on log scales."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasureError("the loop gain never falls below unity")
    k = falls[-1]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return float(math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))))


def fit_loop(table):
    gain = -column(table, "v(fb)") / column(table, "v(amp_inp)")
    if np.real(gain[0]) <= 0:
        raise MeasureError("the loop gain is negative at the lowest frequency")
    return {"fc": crossover(np.real(column(table, "frequency")), gain)}


def must(value, what):
    if value is None:
        raise MeasureError(f"{what} was not seen")
    return value


def fit_softstart(table):
    """Shifter delays and the soft-start time constant from ss_on."""
    t = column(table, "time")
    vin, vlogic = float(np.max(column(table, "v(vin)"))), float(np.max(column(table, "v(vlogic)")))
    ss_run, ss_on, vref_ss = column(table, "v(ss_run)"), column(table, "v(ss_on)"), column(table, "v(vref_ss)")
    run_rise = must(crossing(t, ss_run, vlogic / 2), "ss_run rising")
    on_rise = must(crossing(t, ss_on, vin / 2, run_rise), "ss_on rising")
    run_fall = must(crossing(t, ss_run, vlogic / 2, on_rise, rising=False), "ss_run falling")
    on_fall = must(crossing(t, ss_on, vin / 2, run_fall, rising=False), "ss_on falling")
    if run_fall - on_rise < 2e-6:
        raise MeasureError("ss_run falls before the soft-start has settled")
    final = average(t, vref_ss, run_fall - 0.5e-6, run_fall)
    reached = must(crossing(t, vref_ss, final * (1 - math.exp(-1)), on_rise), "vref_ss at 63 %")
    return {"tau_ss": reached - on_rise, "t_shift_rise": on_rise - run_rise, "t_shift_fall": on_fall - run_fall,
            "v_ss": final}


def fit_ea(table):
    """Bias settling, boost current and its thresholds, gate travel and the Miller capacitance."""
    t = column(table, "time")
    vin, vlogic = float(np.median(column(table, "v(vin)"))), float(np.max(column(table, "v(vlogic)")))

    # gate held
    # The held source supplies what the amplifier sinks from the gate, less
    # the ripple-cancellation stage's net output current into it, which is
    # the stage's own (fit_stage) and is added back. ngspice gives a source's
    # current into its positive node, so the supplied current is -i(vhold_b).
    reference = column(table, "v(ss_b)")
    held = -column(table, "i(vhold_b)") + column(table, "stage_b")
    # The error is taken from the inputs' common start. The enables kick the
    # reference input, so the rise is found back from its top.
    ramp_top = must(crossing(t, reference, 0.59), "the top of the reference rise")
    base = float(np.percentile(reference[t < ramp_top], 10))
    low = np.flatnonzero((t < ramp_top) & (reference - base < 0.005))
    if low.size == 0:
        raise MeasureError("the reference rise starts above 5 mV")
    ramp_start = float(t[low[-1]])
    vout = column(table, "v(vout_b)")
    rise = must(crossing(t, vout, 0.01, ramp_top), "the VOUT ramp")
    top = must(crossing(t, vout, 0.99 * float(np.max(vout)), rise), "the end of the VOUT ramp")
    if rise - ramp_top < 0.3e-6 or top - rise < 0.6e-6:
        raise MeasureError("the held copy's events are too close to measure")
    idle = average(t, held, ramp_start - 0.2e-6, ramp_start)
    boost = average(t, held, ramp_top + 0.1e-6, rise - 0.05e-6)
    if boost - idle < 1e-6:
        raise MeasureError(f"the boost sinks only {(boost - idle) * 1e6:.3g} uA")
    start = must(crossing(t, held, idle + 0.1 * (boost - idle), ramp_start), "10 % of the boost")
    full = must(crossing(t, held, idle + 0.9 * (boost - idle), start), "90 % of the boost")
    slope = (np.interp(top - 0.1e-6, t, vout) - np.interp(rise + 0.3e-6, t, vout)) / (top - rise - 0.4e-6)
    during = average(t, held, rise + 0.3e-6, top - 0.1e-6)
    figures = {"i_boost": boost - idle, "v_detect": float(np.interp(start, t, reference)) - base,
               "v_full": float(np.interp(full, t, reference)) - base, "c_miller": abs(during - boost) / slope}

    # gate free, from ss_on as in a wake-up
    bias_edge = must(crossing(t, column(table, "v(en_bias)"), vlogic / 2), "en_bias rising")
    ss_on = must(crossing(t, column(table, "v(ss_on)"), vin / 2, bias_edge), "ss_on rising")
    nbias = column(table, "v(nbias_a)")
    settled = t < ramp_start
    settle = settle_time(t[settled], nbias[settled], nbias[settled][-1], 0.02, bias_edge)
    detect = must(crossing(t, column(table, "v(ss_a)"), figures["v_detect"], ss_on), "the boost threshold")
    arrived = must(crossing(t, np.abs(column(table, "i(vout_a)")), I_ON, ss_on), f"the pass current at {I_ON * 1e3:g} mA")
    if arrived <= detect:
        raise MeasureError("the pass conducts before the boost threshold")
    figures.update({"t_bias": must(settle, "nbias settling"), "v_nbias": float(nbias[settled][-1]),
                    "t_dead": arrived - ss_on, "t_travel": arrived - detect,
                    "v_on": vin - float(np.interp(arrived, t, column(table, "v(gate_a)")))})
    return figures


def fit_stage(table):
    """Settling of the ripple-cancellation stage's input after amp_on.

    Cs is drained to ground until amp_on, and the diode then lifts rc_in to a
    peak, from which it falls to its final level as the stage's bias settles.
    The stage reads that fall as a falling VIN and pulls the gate by Cs times
    its rate. The rise before the peak falls within the gate's fitted travel.
    """
    t = column(table, "time")
    vin = float(np.median(column(table, "v(vin)")))
    rc_in = column(table, "v(xea_a.rc_in)")
    amp_edge = must(crossing(t, column(table, "v(amp_on)"), vin / 2), "amp_on rising")
    end = float(t[-1])
    if end - amp_edge < 3e-6:
        raise MeasureError("the run ends less than 3 us after amp_on")
    after = np.flatnonzero(t >= amp_edge)
    peak_k = after[int(np.argmax(rc_in[after]))]
    t_peak, v_peak = float(t[peak_k]), float(rc_in[peak_k])
    final = average(t, rc_in, end - 0.3e-6, end)
    if v_peak - float(np.interp(amp_edge, t, rc_in)) < 0.5:
        raise MeasureError("the stage's input does not rise from its drained level after amp_on")
    if end - t_peak < 1.5e-6:
        raise MeasureError("the stage's input peaks less than 1.5 us before the end of the run")
    drift = v_peak - final
    if drift < 1e-3:
        raise MeasureError(f"the stage's input falls only {drift * 1e3:.3g} mV after its peak")
    decayed = must(crossing(t, rc_in, final + drift * math.exp(-1), t_peak, rising=False),
                   "the stage's input at 1/e of its drift")
    return {"t_rc": t_peak - amp_edge, "v_rc": drift, "tau_rc": decayed - t_peak}


def fit_ea_deck(table):
    """Every figure of the amplifier deck: the amplifier's and the stage's."""
    figures = fit_ea(table)
    figures.update(fit_stage(table))
    return figures


def fit_window(table):
    """Thresholds as offsets of each tap from VREF, and the delays on a 20 mV step."""
    t = column(table, "time")
    vlogic = float(np.max(column(table, "v(vlogic)")))
    vref, tap_lo, tap_hi, pg = (column(table, name) for name in ("v(vref)", "v(tap_lo)", "v(tap_hi)", "v(pg)"))
    high = pg > vlogic / 2
    edges = np.flatnonzero(high[:-1] != high[1:])
    kinds = "".join("r" if high[k + 1] else "f" for k in edges)
    if kinds != "rfrfrfr":
        raise MeasureError(f"power-good switched as '{kinds}', not 'rfrfrfr'")
    times = [must(crossing(t, pg, vlogic / 2, t[k - 1] if k else None, rising=high[k + 1]), "a pg edge") for k in edges]
    lo_up = must(crossing(t, tap_lo - vref, 0.0), "tap_lo rising through VREF")
    lo_down = must(crossing(t, tap_lo - vref, 0.0, lo_up, rising=False), "tap_lo falling through VREF")
    return {"t_pg_rise": times[0] - lo_up, "t_pg_fall": times[1] - lo_down,
            "pg_lo_on": float(np.interp(times[2], t, tap_lo - vref)),
            "pg_lo_off": float(np.interp(times[3], t, tap_lo - vref)),
            "pg_hi_off": float(np.interp(times[5], t, tap_hi - vref)),
            "pg_hi_on": float(np.interp(times[6], t, tap_hi - vref))}


def wake_error(model_us, spice_us):
    """Percent by which the model's wake-up misses the transistors'."""
    for name, value in (("the model's wake-up", model_us), ("the transistors' wake-up", spice_us)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} was not measured")
    return abs(model_us - spice_us) / spice_us * 100


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

# plusarg, its unit in the printed figure, and the scale to that unit
PARAMETERS = {
    "fc":           ("fc_mhz", 1e-6),
    "i_boost":      ("i_boost_ua", 1e6),
    "c_miller":     ("c_miller_pf", 1e12),
    "v_detect":     ("v_detect_mv", 1e3),
    "v_full":       ("v_full_mv", 1e3),
    "t_dead":       ("t_dead_us", 1e6),
    "t_travel":     ("t_travel_us", 1e6),
    "v_on":         ("v_on_v", 1.0),
    "t_rc":         ("t_rc_us", 1e6),
    "v_rc":         ("v_rc_mv", 1e3),
    "tau_rc":       ("tau_rc_us", 1e6),
    "tau_ss":       ("tau_ss_us", 1e6),
    "ilim":         ("ilim_ma", 1e3),
    "t_bias":       ("t_bias_us", 1e6),
    "v_nbias":      ("v_nbias_v", 1.0),
    "t_shift_rise": ("t_shift_rise_ns", 1e9),
    "t_shift_fall": ("t_shift_fall_ns", 1e9),
    "pg_lo_on":     ("pg_lo_on_mv", 1e3),
    "pg_lo_off":    ("pg_lo_off_mv", 1e3),
    "pg_hi_on":     ("pg_hi_on_mv", 1e3),
    "pg_hi_off":    ("pg_hi_off_mv", 1e3),
    "t_pg_rise":    ("t_pg_rise_us", 1e6),
    "t_pg_fall":    ("t_pg_fall_us", 1e6),
}

MODEL_SOURCES = ["model/licora_model.sv", "logic/licora_seq.sv", "model/wakeup_tb.sv"]


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / name) for name in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run_model(vvp, folder, parameters, vdd, vlogic, extra=()):
    """Run the model's wake-up in Icarus and measure it as benches/measure.py wakeup does."""
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+vdd={vdd}", f"+vlogic={vlogic}", "+out=wakeup.dat"] + list(extra)
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "wakeup_tb: done" not in result.stdout:
        raise MeasureError(f"the model run failed (see {folder / 'run.log'})")
    return measure.wakeup(folder)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def corner_environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "vlogic": "SIGNOFF_VLOGIC", "corner": "SIGNOFF_CORNER"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return {key: os.environ[variable] for key, variable in names.items()}


def block_runs():
    """(name, deck, measurement) of every block simulation and of the wake-up deck."""
    return [
        ("wakeup", ROOT / "benches/wakeup.sp", lambda run, log: measure.wakeup(run)),
        ("loop", ROOT / "benches/model/loop.sp", lambda run, log: fit_loop(read_table(run / "loop.dat"))),
        ("ea", ROOT / "benches/model/ea.sp", lambda run, log: fit_ea_deck(read_table(run / "ea.dat"))),
        ("softstart", ROOT / "benches/model/softstart.sp", lambda run, log: fit_softstart(read_table(run / "softstart.dat"))),
        ("ilimit", ROOT / "benches/core_limit.sp", lambda run, log: {"ilim": printed(log, "ilimit_ma") * 1e-3}),
        ("window", ROOT / "benches/model/window.sp", lambda run, log: fit_window(read_table(run / "window.dat"))),
    ]


def bench():
    env = corner_environment()
    folder = Path(env["dir"])
    netlist = Path(env["netlist"])
    if not netlist.is_file() or not Path(env["header"]).is_file():
        raise MeasureError("the corner's header or netlist is missing")
    header = Path(env["header"]).read_text()
    if not re.search(r"^\.lib\s.*cornerMOShv", header, re.MULTILINE) or ".temp" not in header:
        raise MeasureError(f"{env['header']} sets no device corner or temperature")
    cells = subckt_names(netlist.read_text())
    for needed in ("ea", "core", "divider", "window", "shifter", "sg13g2_buf_1"):
        if needed not in cells:
            raise MeasureError(f"{netlist} holds no subcircuit {needed}; list it in the bench's cell")

    # The sequencer under d_cosim is built here, not taken from another run.
    sequencer = folder / "licora_seq.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(sequencer), str(ROOT / "logic/licora_seq.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on the sequencer: {result.stderr.strip()}")

    # ngspice lowercases the path in sim_args, so a folder with capitals was
    # not found and the wake-up deck ran without its sequencer until the
    # bench timed out. Each deck runs one folder below, so the path is given
    # from there.
    runs = block_runs()
    for name, deck, _ in runs:
        write_deck(deck, folder / name, env, cells, vvp=Path("..") / sequencer.name)

    def simulate(entry):
        name, _, fit = entry
        log = run_ngspice(folder / name, name)
        return name, fit(folder / name, log)

    jobs = max(1, int(os.environ.get("MODEL_JOBS", "1")))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(simulate, runs))

    transistors = results.pop("wakeup")
    parameters = {}
    for figures in results.values():
        parameters.update(figures)
    parameters = {name: parameters[name] for name in PARAMETERS}

    vvp = compile_model(folder / "model")
    model = run_model(vvp, folder / "model", parameters, env["vdd"], env["vlogic"])
    figures = {label: parameters[name] * scale for name, (label, scale) in PARAMETERS.items()}
    figures["wake_model_us"] = model["wake_us"]
    figures["wake_spice_us"] = transistors["wake_us"]
    figures["wake_error_pct"] = wake_error(model["wake_us"], transistors["wake_us"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime

    # for make model-phases
    (folder / "fit.json").write_text(json.dumps({"corner": env["corner"], "vdd": float(env["vdd"]),
                                                 "vlogic": float(env["vlogic"]), "parameters": parameters,
                                                 "figures": figures}, indent=2) + "\n")
    return figures


def report(paths):
    """One line a corner from the fit.json files of model bench runs."""
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        try:
            fit = json.loads(path.read_text())
            figures = fit["figures"]
            line = (f"{fit['corner']:<10} model {figures['wake_model_us']:.3f} us   transistors "
                    f"{figures['wake_spice_us']:.3f} us   error {figures['wake_error_pct']:.2f} %")
        except (ValueError, KeyError, TypeError) as error:
            raise MeasureError(f"{path} is not a model bench result ({error})") from None
        print(line)


def main(arguments):
    try:
        if arguments[:1] == ["report"]:
            report(arguments[1:])
            return 0
        figures = bench()
    except MeasureError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
