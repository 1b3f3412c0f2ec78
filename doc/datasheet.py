# ==============================================================================
# datasheet.py    Licora datasheet from the last sign-off run
# ==============================================================================

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# Each plot must stay well under this size
PLOT_LIMIT_BYTES = 100_000


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

@dataclass
class Value:
    corner: str
    conditions: str
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    folder: Path
    commit: str
    verdict: str
    values: dict
    statuses: dict
    extracted: list


def read_values(path):
    """Rows of values.csv by row name, each a list of Value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5 or not fields[0] or not fields[1].strip():
                raise DatasheetError(f"{path} line {line}: expected row, where, value, unit, netlist")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {line}: {text!r} is not a number") from None
            corner, *conditions = where.split()
            rows.setdefault(row, []).append(Value(corner, " ".join(conditions), value, unit, netlist))
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def read_report(path):
    """Verdict and the status of every spec row in report.json."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        statuses = {item["name"]: item["status"] for item in spec["items"]}
        notes = spec.get("notes", [])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no verdict or spec items ({error})") from None

    # Stretch rows gate nothing and are reported in the notes only
    for note in notes:
        match = re.match(r"stretch row (\S+), (met|missed)\b", str(note))
        if match:
            statuses[match.group(1)] = "pass" if match.group(2) == "met" else "fail"
    return verdict, statuses


def core_area(path):
    try:
        figures = json.loads(Path(path).read_text())["figures"]
        figure = figures["core.area_um2"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError):
        return None
    value = figure.get("value") if isinstance(figure, dict) else figure
    return float(value) if isinstance(value, (int, float)) else None


def read_commit(folder):
    path = Path(folder) / "commit"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; make signoff writes the commit of the run beside it")
    commit = path.read_text().strip()
    if not commit or len(commit.split()) != 1:
        raise DatasheetError(f"{path} does not hold one commit")
    return commit


def extracted_cells(folder):
    """Cells that the run simulated from an extracted netlist."""
    cells = []
    for path in sorted((Path(folder) / "netlists").glob("*.spice")):
        if path.stem.endswith(".schematic"):
            continue
        with open(path) as handle:
            if "extracted" in handle.readline():
                cells.append(path.stem)
    return cells


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing; run make signoff first")
    verdict, statuses = read_report(folder / "report.json")
    return Run(folder, read_commit(folder), verdict, read_values(folder / "spec" / "values.csv"),
               statuses, extracted_cells(folder))


# ------------------------------------------------------------------------------
# Configuration and pending list
# ------------------------------------------------------------------------------

def read_config(path):
    """Corners and spec rows of a configuration with its included files."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = config.get("include", [])
    corners, specs = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_config(ROOT / include)
        corners += included["corners"]
        specs += included["specs"]
    corners += config.get("corner", [])
    specs += config.get("spec", [])
    return {"corners": corners, "specs": specs}


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        items.append((key, reason.strip()))
    return items


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return "not run"
    if not math.isfinite(value):
        return "not measured"
    if value == 0:
        return "0"
    return f"{value:.4g}"


def limit_text(spec):
    """A row's bounds as the configuration writes them, never rounded."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def conditions_text(spec):
    parts = []
    for key, setting in spec.get("at", {}).items():
        settings = setting if isinstance(setting, list) else [setting]
        parts.append(f"{key} {', '.join(str(item) for item in settings)}")
    if spec.get("samples"):
        parts.append(f"{spec['samples']} samples")
    if spec.get("corners"):
        parts.append(", ".join(spec["corners"]))
    return "; ".join(parts) if parts else "every corner"


def source_mark(values, extracted, bench):
    """Model, schematic or extracted, as the run simulated the row."""
    if bench == "model":
        return "model"
    if bench == "sequencer":
        return "RTL with the model"
    if bench == "flow":
        return "routed netlist"
    if bench == "sequence_phases":
        return "routed netlist as kit cells"
    netlists = sorted({"extracted" if value.netlist == "layout" else value.netlist for value in values})
    if netlists == ["schematic"] and extracted:
        mark = f"schematic, {', '.join(extracted)} extracted"
        return mark + ", routed sequencer" if bench == "powerdown" else mark
    return ", ".join(netlists) if netlists else "not run"


def bench_figures(run, bench, corner, log, names):
    """The named figures printed as 'name = number' in one run's log.

    A log that is missing gives no figures, so the datasheet says not run. A
    named figure printed without a number fails, because that run went wrong.
    Other lines with ' = ' (ngspice prints some) are passed over.
    """
    path = run.folder / "spec" / bench / corner / log
    figures = {}
    if not path.is_file():
        return figures
    for line in path.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or name not in names:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is not a number: {value.strip()!r}") from None
    return figures


def status_text(spec, status, pending_keys):
    if status is None:
        text = "not run"
    else:
        text = {"pass": "met", "fail": "missed"}.get(status, status)
    if spec.get("stretch"):
        text += " (stretch)"
    if f"licora:spec:{spec['name']}" in pending_keys:
        text += ", open"
    return text


def characteristic(spec, run, pending_keys):
    """One table line: min, typ and max over corners, limit and status.

    Min and max span every corner, condition and sample of the row. Typ is the
    median of the row's values at the typical corner.
    """
    values = run.values.get(spec["name"], [])
    finite = [value.value for value in values if math.isfinite(value.value)]
    typical = [value.value for value in values if value.corner == "typ" and math.isfinite(value.value)]
    bench = spec["figure"].split(".")[0]
    if not values:
        low = typ = high = None
    elif not finite:
        low = typ = high = math.nan
    else:
        low, high = min(finite), max(finite)
        typ = statistics.median(typical) if typical else None
    unit = spec.get("unit") or (values[0].unit if values else "")
    return {
        "name": spec["name"],
        "about": spec.get("about", spec["name"]),
        "conditions": conditions_text(spec),
        "min": number(low),
        "typ": "-" if values and typ is None else number(typ),
        "max": number(high),
        "limit": limit_text(spec),
        "unit": unit,
        "source": source_mark(values, run.extracted, bench) if values else "not run",
        "status": status_text(spec, run.statuses.get(spec["name"]), pending_keys),
    }


def markdown_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    def row(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"
    return "\n".join([row(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
                     + [row(line) for line in lines])


CHARACTERISTIC_HEADER = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Status"]


def characteristic_lines(lines):
    return [[line["about"], line["conditions"], line["min"], line["typ"], line["max"],
             line["limit"], line["unit"], line["source"], line["status"]] for line in lines]


# Benches of each table in the electrical characteristics
GROUPS = [
    ("Regulation", ["wakeup.vout_v", "regulation", "line", "stability"]),
    ("Wake-up and power-up", ["wakeup", "softstart", "powerup", "fast_wake", "sequence_phases"]),
    ("Current limit", ["short"]),
    ("Supply current", ["quiescent", "powerdown", "sleep"]),
    ("Load and line transients", ["load_step", "fast_load", "fast_line"]),
    ("Input tracking and noise", ["psrr", "line_ramp", "noise"]),
]
OWN_SECTIONS = ("model", "sequencer", "flow")


def group_of(spec):
    figure = spec["figure"]
    bench = figure.split(".")[0]
    for title, members in GROUPS:
        if figure in members:
            return title
    for title, members in GROUPS:
        if bench in members:
            return title
    return "Other rows"


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

@dataclass
class Plot:
    name: str
    title: str
    bench: str
    made: bool
    note: str


class NotRun(Exception):
    pass


def waveform(run, bench, name, case="typ"):
    """A bench's wrdata table; a file the run did not write is not run."""
    path = run.folder / "spec" / bench / case / name
    if not path.is_file():
        raise NotRun(f"no {bench}/{case}/{name} in the run")
    return measure.read_table(path)


def figure_axes(count):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(count, 1, figsize=(6.4, 1.6 + 1.4 * count), sharex=True, squeeze=False)
    return plt, figure, [row[0] for row in axes]


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_LIMIT_BYTES}")


def plot_wakeup(run, path):
    table = waveform(run, "wakeup", "wakeup.dat")
    t = measure.column(table, "time") * 1e6
    plt, figure, axes = figure_axes(3)
    axes[0].plot(t, measure.column(table, "v(vout)"), label="VOUT")
    axes[0].plot(t, measure.column(table, "v(xdut.xcore.vref_ss)"), label="vref_ss")
    axes[1].plot(t, measure.column(table, "v(xdut.xcore.gate)"), label="pass gate")
    axes[2].plot(t, measure.column(table, "v(en)"), label="en")
    axes[2].plot(t, measure.column(table, "v(ready)"), label="ready")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    save(plt, figure, path)


# The benches step their load or VIN only after the wake-up, later than 5 us,
# so the plot starts 1 us before the first change past that time.
def events_start(t, drive, after=5e-6):
    span = float(np.max(drive) - np.min(drive))
    changes = np.nonzero(np.abs(np.diff(drive)) > 1e-3 * span)[0] if span > 0 else []
    later = [index for index in changes if t[index] > after]
    return t[later[0]] - 1e-6 if later else t[0]


def plot_transient(run, bench, cases, stimuli, path):
    """Output and stimuli of a transient bench, one trace a case. The first
    stimulus sets the time window."""
    tables = {label: waveform(run, bench, f"{bench}.dat", case) for label, case in cases}
    plt, figure, axes = figure_axes(1 + len(stimuli))
    for label, table in tables.items():
        t = measure.column(table, "time")
        shown = t >= events_start(t, measure.column(table, stimuli[0][0]))
        axes[0].plot(t[shown] * 1e6, measure.column(table, "v(vout)")[shown], label=label)
        for axis, (vector, scale, _) in zip(axes[1:], stimuli):
            axis.plot(t[shown] * 1e6, measure.column(table, vector)[shown] * scale, label=label)
    axes[0].set_ylabel("VOUT (V)")
    for axis, (_, _, unit) in zip(axes[1:], stimuli):
        axis.set_ylabel(unit)
    for axis in axes:
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    save(plt, figure, path)


def plot_stability(run, path):
    plt, figure, axes = figure_axes(2)
    for load, label in (("100u", "0.1 mA"), ("1m", "1 mA"), ("10m", "10 mA")):
        table = waveform(run, "stability", "stability.dat", f"typ_iload_{load}")
        frequency = np.real(measure.column(table, "frequency"))
        gain = -measure.column(table, "v(fb)") / measure.column(table, "v(amp_inp)")
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    for axis in axes:
        axis.legend(loc="lower left", fontsize=8)
        axis.grid(alpha=0.3, which="both")
    axes[-1].set_xlabel("frequency (Hz)")
    save(plt, figure, path)


def plot_psrr(run, path):
    plt, figure, axes = figure_axes(1)
    for label, name in (("0.1 mA", "psrr_light.dat"), ("10 mA", "psrr_heavy.dat")):
        frequency, rejection = measure.rejection_db(waveform(run, "psrr", name))
        axes[0].semilogx(frequency, rejection, label=label)
    axes[0].set_ylabel("PSRR (dB)")
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=8)
    axes[0].grid(alpha=0.3, which="both")
    save(plt, figure, path)


def plot_noise(run, path):
    plt, figure, axes = figure_axes(1)
    for label, name in (("0.1 mA", "noise_light.dat"), ("10 mA", "noise_heavy.dat")):
        frequency, density = measure.sweep(waveform(run, "noise", name), "onoise_spectrum")
        measure.check_span(frequency, *measure.NOISE_BAND)
        axes[0].loglog(frequency, density * 1e9, label=label)
    axes[0].set_ylabel("output noise (nV/sqrt(Hz))")
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=8)
    axes[0].grid(alpha=0.3, which="both")
    save(plt, figure, path)


def plot_short(run, path):
    plt, figure, axes = figure_axes(2)
    for label, case in (("short in regulation", "typ_short_at_wake_0"), ("short at wake-up", "typ_short_at_wake_1")):
        table = waveform(run, "short", "short.dat", case)
        t = measure.column(table, "time") * 1e6
        current = measure.column(table, "i(vshort)") + measure.column(table, "i(vpreload)")
        axes[0].plot(t, current * 1e3, label=label)
        axes[1].plot(t, measure.column(table, "v(vout)"), label=label)
    # The output capacitor's discharge into the short peaks near 600 mA for a
    # few ns, so the scale is cut to show the limit.
    axes[0].set_ylim(-5, 45)
    axes[0].set_ylabel("output current (mA)")
    axes[1].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    save(plt, figure, path)


PLOTS = [
    ("wakeup", "Wake-up into 5 mA: VOUT, vref_ss, pass gate and ready", "wakeup", plot_wakeup),
    ("fast_load", "Load steps in 1 us and their releases, 0.1 to 10 mA and 0.5 to 5 mA", "fast_load",
     lambda run, path: plot_transient(run, "fast_load", [("0.1 to 10 mA", "typ_span_10m"), ("0.5 to 5 mA", "typ_span_5m")],
                                      [("i(vload)", 1e3, "load (mA)")], path)),
    ("load_step", "Load step from 0.5 to 5 mA in 1 us with ready", "load_step",
     lambda run, path: plot_transient(run, "load_step", [("0.5 to 5 mA", "typ")],
                                      [("i(vload)", 1e3, "load (mA)"), ("v(ready)", 1.0, "ready (V)")], path)),
    ("fast_line", "VIN steps between 1.6 and 3.3 V in 1 us at 0.1 and 10 mA", "fast_line",
     lambda run, path: plot_transient(run, "fast_line", [("0.1 mA", "typ_rload_12k"), ("10 mA", "typ_rload_120")],
                                      [("v(line_src)", 1.0, "VIN (V)")], path)),
    ("stability", "Loop gain and phase at 0.1, 1 and 10 mA", "stability", plot_stability),
    ("psrr", "Power-supply rejection against frequency at 0.1 and 10 mA", "psrr", plot_psrr),
    ("noise", "Output noise density against frequency at 0.1 and 10 mA", "noise", plot_noise),
    ("line_ramp", "VIN ramps between 1.6 and 3.3 V in 10 us at 0.1 and 10 mA", "line_ramp",
     lambda run, path: plot_transient(run, "line_ramp", [("0.1 mA", "typ_rload_12k"), ("10 mA", "typ_rload_120")],
                                      [("v(line_src)", 1.0, "VIN (V)")], path)),
    ("short", "Current limit into a short to 0.6 V through 1 Ohm", "short", plot_short),
]


def make_plots(run, folder):
    """Every plot that the run's waveforms allow. A missing file is not run,
    and a garbled one or a missing vector fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.png"):
        old.unlink()
    plots = []
    for name, title, bench, draw in PLOTS:
        try:
            draw(run, folder / f"{name}.png")
            plots.append(Plot(name, title, bench, True, ""))
        except NotRun as reason:
            plots.append(Plot(name, title, bench, False, str(reason)))
        except measure.MeasureError as error:
            raise DatasheetError(f"plot {name}: {error}") from None
    return plots


def bench_mark(run, config, bench):
    """Source of a bench's waveforms, from the rows that the bench measures."""
    names = [spec["name"] for spec in config["specs"] if spec["figure"].split(".")[0] == bench]
    values = [value for name in names for value in run.values.get(name, []) if value.corner == "typ"]
    return source_mark(values, run.extracted, bench) if values else "source unknown"


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

PINS = [
    ("vin", "licora", "supply", "1.6 to 3.3 V", "input supply and pass device source"),
    ("vout", "licora", "output", "1.2 V", "regulated output with the 300 pF output capacitor"),
    ("gnd", "both", "supply", "0 V", "ground and substrate"),
    ("vlogic", "both", "supply", "1.2 V", "sequencer, shifter inputs and power-good output stage"),
    ("vref", "licora", "input", "0.6 V", "reference, no DC current drawn in any mode"),
    ("ibias", "licora", "input", "1 uA", "bias current into an NMOS diode"),
    ("en_bias, en_amp, en_pass, ss_run", "both", "sequencer to licora", "VLOGIC", "block enables, active high"),
    ("pg", "both", "licora to sequencer", "VLOGIC",
     "power-good, asserted when the output comes within 4% of 1.2 V and released, past its hysteresis, farther out"),
    ("clk", "licora_seq", "input", "10 MHz", "sequencer clock"),
    ("rst_n", "licora_seq", "input", "VLOGIC", "reset, asserted asynchronously, active low"),
    ("en", "licora_seq", "input", "VLOGIC", "regulator enable, asynchronous to clk"),
    ("ready", "licora_seq", "output", "VLOGIC", "output in regulation"),
    ("timeout", "licora_seq", "output", "VLOGIC", "no ready 64 clocks after en_bias"),
]

RANGES = [
    ("VIN", "1.6 to 3.3 V"),
    ("Temperature", "-20 to 85 C"),
    ("Load current", "0.1 to 10 mA"),
    ("Output capacitor", "300 pF cap_cmim, on chip"),
    ("VLOGIC", "1.08 to 1.32 V"),
    ("VREF", "0.6 V"),
    ("IBIAS", "1 uA"),
    ("clk", "10 MHz"),
]

SEQUENCE = [
    ("en_bias rises", "synchronised en high", "1"),
    ("en_amp rises", "en_bias high", "1"),
    ("en_pass rises", "en_amp high", "1"),
    ("ss_run rises", "en_pass high", "1"),
    ("ready rises", "synchronised pg high with ss_run", "4"),
    ("ready falls", "synchronised pg low", "32"),
    ("timeout rises", "en_bias high without ready", "64"),
    ("every output falls", "synchronised en low", "1"),
]


def core_layout_commit():
    try:
        result = subprocess.run(["git", "log", "-1", "--format=%h", "--", "doc/core_layout.png"],
                                cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return result.stdout.strip() or None


def sequencer_counts(run):
    """Per-simulator counts printed by the sequencer bench, if it ran."""
    log = run.folder / "spec" / "sequencer" / "typ" / "command.log"
    counts = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name in ("failures_icarus", "failures_verilator", "unknown_outputs") and value.strip().isdigit():
                counts[name] = value.strip()
    return counts


def noise_sentence(run):
    names = ("density_1khz_nv", "density_100khz_nv", "noise_uvrms")
    noise = bench_figures(run, "noise", "typ", "post.log", names)
    if not all(name in noise for name in names):
        return "The output noise density at the typical corner is not run."
    return (f"At the typical corner the output noise density is {number(noise['density_1khz_nv'])} nV/sqrt(Hz) "
            f"at 1 kHz and {number(noise['density_100khz_nv'])} nV/sqrt(Hz) at 100 kHz, the higher of 0.1 and "
            f"10 mA, and {number(noise['noise_uvrms'])} uVrms from 10 Hz to 100 kHz.")


def write_datasheet(run, config, pending, plots, core_run, out):
    pending_keys = {key for key, _ in pending}
    specs = config["specs"]
    lines = []
    add = lines.append

    add("# Licora 1.2 V low-dropout regulator")
    add("")
    add(f"This datasheet is generated by `doc/datasheet.py` (`make datasheet`) from the sign-off run "
        f"`signoff run signoff/licora.toml` of commit {run.commit}, whose verdict was {run.verdict}. "
        "Every figure names its source as model, schematic or extracted. Edits by hand are lost at the next run.")
    add("")

    # description
    add("## 1 Description")
    add("")
    add("Licora is a 1.2 V low-dropout regulator on IHP SG13G2 for an always-on island. It runs from "
        "1.6 to 3.3 V between -20 and 85 C and delivers 0.1 to 10 mA into its own 300 pF cap_cmim output "
        "capacitor, with nothing off chip. It draws under 1 uA in power-down and is back in regulation "
        "within 5 us of enable.")
    add("")
    add("A PMOS-input folded-cascode error amplifier drives a PMOS pass array of 1000 units, "
        "Miller-compensated from the output to the pass gate through a nulling resistor. A sense unit in "
        "the array carries a thousandth of the output current into a 10:1 current comparator against "
        "2.5 uA, whose excess drives a clamp on the pass gate and limits the current into a short. A "
        "ripple-cancellation stage takes a cap_cmim's current from VIN into a class-AB input and mirrors "
        "it into the pass gate, so that the gate follows VIN and the pass device's Vsg holds as VIN moves. "
        "A SystemVerilog sequencer in the 1.2 V logic domain enables the blocks one clock apart, reports "
        "ready and timeout, and stops its own clock in power-down.")
    add("")

    # pins
    add("## 2 Pins")
    add("")
    add("The analog top `licora` and the sequencer `licora_seq` have the following pins.")
    add("")
    add(markdown_table(["Pin", "Part", "Direction", "Level", "Function"], PINS))
    add("")

    # operating conditions
    add("## 3 Operating conditions")
    add("")
    add("Licora is specified over the following ranges.")
    add("")
    add(markdown_table(["Quantity", "Range"], RANGES))
    add("")
    add("Every figure is judged at the following corners.")
    add("")
    corner_lines = [[corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                     f"{corner.get('params', {}).get('vlogic', '')} V",
                     corner.get("res", "typ")] for corner in config["corners"]]
    add(markdown_table(["Corner", "Process", "VIN", "Temperature", "VLOGIC", "Passives"], corner_lines))
    add("")

    # electrical characteristics
    add("## 4 Electrical characteristics")
    add("")
    add("Min and max span every corner, condition and mismatch sample of a row, and typ is the median "
        "at the typical corner (a dash where the row is not judged there). The limits are the "
        "specification's and the project's own. Stretch rows gate nothing, and a row marked open is listed "
        "in section 9.")
    add("")
    number_of_table = 0
    for title in [title for title, _ in GROUPS] + ["Other rows"]:
        members = [spec for spec in specs if group_of(spec) == title
                   and spec["figure"].split(".")[0] not in OWN_SECTIONS]
        if not members:
            continue
        number_of_table += 1
        add(f"### 4.{number_of_table} {title}")
        add("")
        add(f"The following table gives the {title.lower().removesuffix(' rows')} rows.")
        add("")
        add(markdown_table(CHARACTERISTIC_HEADER,
                           characteristic_lines([characteristic(spec, run, pending_keys) for spec in members])))
        add("")
        if title == "Supply current":
            power_down = bench_figures(run, "powerdown", "fast_hot", "post.log", ("ipd_ua", "seq_ua", "seq_flops"))
            if {"ipd_ua", "seq_ua", "seq_flops"} <= power_down.keys():
                add(f"Of the {number(power_down['ipd_ua'])} uA of power-down current at fast_hot, the routed "
                    f"sequencer draws {number(power_down['seq_ua'])} uA from VLOGIC, the leakage of its "
                    f"{number(power_down['seq_flops'])} flops and other cells with its clock stopped.")
            else:
                add("The sequencer's share of the power-down current is not run.")
            sleep = bench_figures(run, "sleep", "fast_hot", "post.log", ("ipd_ua", "ipd_peak_ua"))
            if {"ipd_ua", "ipd_peak_ua"} <= sleep.keys():
                add(f"Over the first 10 ms of a power-down from regulation, the regulator and its four enable "
                    f"buffers draw {number(sleep['ipd_ua'])} uA on average at fast_hot and at most "
                    f"{number(sleep['ipd_peak_ua'])} uA once the enables' edges have passed. The sequencer is "
                    "not simulated in that run.")
            else:
                add("The current over the first 10 ms of a power-down is not run.")
            add("")
        if title == "Input tracking and noise":
            add(noise_sentence(run))
            add("")

    # typical performance curves
    add("## 5 Typical performance curves")
    add("")
    add(f"The curves are taken at the typical corner (tt, VIN 2.5 V, 25 C) from the waveforms of the run of "
        f"commit {run.commit}.")
    add("")
    for index, plot in enumerate(plots, start=1):
        mark = bench_mark(run, config, plot.bench)
        if plot.made:
            add(f"![{plot.title}](datasheet/{plot.name}.png)")
            add("")
            add(f"Figure {index}. {plot.title}. Bench {plot.bench}, {mark}, run of commit {run.commit}.")
        else:
            add(f"Figure {index}. {plot.title}: not run ({plot.note}).")
        add("")

    # model
    add("## 6 Model")
    add("")
    add("`model/licora_model.sv` is a real-number SystemVerilog model of the analog top with the same "
        "ports. Its parameters are fitted to block simulations at the corner it is run at, and its "
        "wake-up time is compared with the transistors'.")
    add("")
    model_specs = [spec for spec in specs if spec["figure"].split(".")[0] == "model"]
    if model_specs:
        add("The following table gives the model's agreement with the transistors.")
        add("")
        add(markdown_table(CHARACTERISTIC_HEADER,
                           characteristic_lines([characteristic(spec, run, pending_keys) for spec in model_specs])))
        add("")

    model_names = ("wake_model_us", "wake_spice_us", "wake_error_pct", "fc_mhz", "tau_ss_us", "ilim_ma")
    fits = [(corner["name"], bench_figures(run, "model", corner["name"], "command.log", model_names))
            for corner in config["corners"]]
    fit_lines = [[name, number(fit["wake_model_us"]), number(fit["wake_spice_us"]), number(fit["wake_error_pct"]),
                  number(fit.get("fc_mhz")), number(fit.get("tau_ss_us")), number(fit.get("ilim_ma"))]
                 for name, fit in fits if {"wake_model_us", "wake_spice_us", "wake_error_pct"} <= fit.keys()]
    if fit_lines:
        add("The following table gives the model's and the transistors' wake-up at each corner, with three of "
            "the fitted parameters.")
        add("")
        add(markdown_table(["Corner", "Model (us)", "Transistors (us)", "Error (%)", "fc (MHz)", "tau_ss (us)",
                            "ilim (mA)"], fit_lines))
    else:
        add("The model's wake-up at each corner is not run.")
    add("")

    # sequencer
    add("## 7 Sequencer")
    add("")
    add("`licora_seq` synchronises en and pg with two flops each. The following table gives each output's "
        "timing in clocks of the 10 MHz clock, counted from the synchronised input that causes it. rst_n "
        "low clears every output at once.")
    add("")
    add(markdown_table(["Event", "Counted from", "Clocks"], SEQUENCE))
    add("")
    add("A pg low for fewer than 32 clocks, as in a load step inside the range, leaves ready high. The "
        "timeout is held until en falls, while the regulator stays on under the current limit.")
    add("")
    sequencer_specs = [spec for spec in specs if spec["figure"].split(".")[0] in ("sequencer", "flow")]
    if sequencer_specs:
        add("The following table gives the sequencer's rows. The testbench runs in Icarus and Verilator "
            "around the model, and the reset test in Icarus.")
        add("")
        add(markdown_table(CHARACTERISTIC_HEADER,
                           characteristic_lines([characteristic(spec, run, pending_keys) for spec in sequencer_specs])))
        add("")
    counts = sequencer_counts(run)
    if counts:
        add(f"Failed checks were {counts.get('failures_icarus', 'not run')} in Icarus and "
            f"{counts.get('failures_verilator', 'not run')} in Verilator, and the reset test found "
            f"{counts.get('unknown_outputs', 'not run')} unknown outputs.")
    else:
        add("The per-simulator counts of the sequencer testbench are not run.")
    add("")
    needed = ("cells", "flops", "cell_area_um2", "setup_slack_slow_ns", "setup_slack_fast_ns",
              "hold_slack_slow_ns", "hold_slack_fast_ns")
    flow = bench_figures(run, "flow", "typ", "command.log", needed)
    if all(name in flow for name in needed):
        add(f"After the stock OpenROAD flow the sequencer holds {number(flow['cells'])} cells, "
            f"{number(flow['flops'])} of them flops, in {number(flow['cell_area_um2'])} um2 of cell area. "
            f"Setup slack is {number(flow['setup_slack_slow_ns'])} ns at the slow corner and "
            f"{number(flow['setup_slack_fast_ns'])} ns at the fast one, and hold slack "
            f"{number(flow['hold_slack_slow_ns'])} and {number(flow['hold_slack_fast_ns'])} ns, with the 5% derate.")
    else:
        add("The flow's cell count and per-corner slack are not run.")
    add("")

    # drawn core
    add("## 8 Drawn core")
    add("")
    add("The cell `core` holds the 1000 pass units, the sense unit and the current limit. It is drawn "
        "in Magic by `layout/core.tcl` from the kit's device generators.")
    add("")
    layout_commit = core_layout_commit()
    if (ROOT / "doc" / "core_layout.png").is_file():
        add("![Drawn core](core_layout.png)")
        add("")
        add(f"Figure {len(plots) + 1}. Drawn core, layout from the GDS of `layout/core.tcl`, picture of commit "
            f"{layout_commit or 'unknown'} (`make core-picture`).")
    else:
        add(f"Figure {len(plots) + 1}. Drawn core: not run (doc/core_layout.png is missing).")
    add("")
    if core_run is None:
        add("The core's own sign-off `signoff run signoff/core.toml` is not run.")
    else:
        core_specs = read_config(ROOT / "signoff" / "core.toml")["specs"]
        add(f"The following table gives the core alone from `signoff run signoff/core.toml` of commit "
            f"{core_run.commit}, on the extracted netlist.")
        add("")
        add(markdown_table(CHARACTERISTIC_HEADER,
                           characteristic_lines([characteristic(spec, core_run, set()) for spec in core_specs])))
        add("")
        area = core_area(core_run.folder / "report.json")
        add(f"The drawn core measures {number(area)} um2." if area is not None else "The core's area is not run.")
    add("")

    # open items
    add("## 9 Open items")
    add("")
    add("The following items of `signoff/pending` were open at generation.")
    add("")
    add(markdown_table(["Item", "Reason"], pending))
    add("")

    Path(out).write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Licora datasheet from the last sign-off run.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "licora"))
    parser.add_argument("--core-run", default=str(ROOT / "build" / "signoff" / "core"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "licora.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    try:
        run = read_run(args.run)
        core_run = read_run(args.core_run) if Path(args.core_run).is_dir() else None
        config = read_config(args.config)
        pending = read_pending(args.pending)
        plots = make_plots(run, Path(args.out).parent / "datasheet")
        write_datasheet(run, config, pending, plots, core_run, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    made = sum(plot.made for plot in plots)
    print(f"datasheet: {args.out} from the run of commit {run.commit}, {made} of {len(plots)} plots made")
    return 0


if __name__ == "__main__":
    sys.exit(main())
