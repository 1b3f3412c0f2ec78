# ==============================================================================
# sequencer_bench.py    Sequencer testbench in Icarus and Verilator
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["logic/licora_seq.sv", "logic/tb/licora_seq_pins.sv"]
BENCH = "logic/tb/licora_seq_tb.sv"
RESET_BENCH = "logic/tb/licora_seq_reset_tb.sv"
MODEL = "model/licora_model.sv"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output of the testbenches
# ------------------------------------------------------------------------------

def read_count(text, name):
    """The one count printed as 'name = N' in a testbench's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name + " ")]
    counts = []
    for line in lines:
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
        if not match:
            raise BenchError(f"unreadable line: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(counts) > 1:
        raise BenchError(f"{len(counts)} '{name}' lines in the output")
    return counts[0]


def check_errors(text, label):
    """A run that reported an error fails even when it exited with 0."""
    for line in text.splitlines():
        if re.match(r"\s*(ERROR|FATAL|%Error|%Fatal)\b", line):
            raise BenchError(f"{label} reported: {line.strip()}")


def total_failures(results):
    """Sum over the simulators; one that gave no count adds one failure."""
    return sum(1 if count is None else count for count in results.values())


# ------------------------------------------------------------------------------
# Simulators
# ------------------------------------------------------------------------------

def run(command, log, cwd=None):
    """Run a command into its log; a missing tool or a non-zero exit fails."""
    if shutil.which(command[0]) is None and not Path(command[0]).is_file():
        raise BenchError(f"{command[0]} is not installed")
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd).returncode
    text = Path(log).read_text()
    if status != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {status} (log {log})")
    check_errors(text, Path(command[0]).name)
    return text


def icarus(sources, top, folder, name):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + sources, folder / f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], folder / f"{name}.log")


# Verilator's default compiler flags are kept, so no -march=native.
def verilator(sources, top, folder, name):
    build = folder / f"{name}_obj"
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", top,
         "--Mdir", str(build), "-o", name] + sources, folder / f"{name}_compile.log")
    return run([str(build / name)], folder / f"{name}.log")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def stage(label, action, name):
    """A count from one testbench, or None with the reason on stderr."""
    try:
        return read_count(action(), name)
    except BenchError as error:
        print(f"sequencer: {label}: {error}", file=sys.stderr)
        return None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sequencer: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # LICORA_MODEL can name a model file outside the tree while one is reworked
    model = os.environ.get("LICORA_MODEL", MODEL)
    missing = [path for path in RTL + [BENCH, RESET_BENCH, model] if not Path(path).is_file()]
    if missing:
        print(f"sequencer: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"model {model}")

    sources = [str(Path(path).resolve()) for path in RTL + [model, BENCH]]
    reset_sources = [str(Path(path).resolve()) for path in RTL + [RESET_BENCH]]

    results = {
        "icarus": stage("Icarus", lambda: icarus(sources, "licora_seq_tb", folder, "icarus"), "failures"),
        "verilator": stage("Verilator", lambda: verilator(sources, "licora_seq_tb", folder, "verilator"), "failures"),
    }
    unknown = stage("reset test", lambda: icarus(reset_sources, "licora_seq_reset_tb", folder, "reset"), "unknown_outputs")

    print(f"failures = {total_failures(results)}")
    for simulator, count in results.items():
        print(f"failures_{simulator} = {1 if count is None else count}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")

    if unknown is None or any(count is None for count in results.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
