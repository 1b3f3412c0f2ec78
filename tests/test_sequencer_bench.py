# ==============================================================================
# test_sequencer_bench.py    Tests of the sequencer testbench's script
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sequencer_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def test_failures_of_a_slip():
    text = (CASES / "sequencer_drop_slip.log").read_text()
    assert sequencer_bench.read_count(text, "failures") == 1


def test_unknown_outputs_of_a_slip():
    text = (CASES / "sequencer_reset_slip.log").read_text()
    assert sequencer_bench.read_count(text, "unknown_outputs") == 37


def test_count_with_more_digits():
    assert sequencer_bench.read_count("step  pass\nfailures = 120\n", "failures") == 120


def test_missing_count_fails():
    text = (CASES / "sequencer_drop_slip.log").read_text()
    with pytest.raises(sequencer_bench.BenchError, match="no 'unknown_outputs"):
        sequencer_bench.read_count(text, "unknown_outputs")


def test_garbled_count_fails():
    text = (CASES / "sequencer_garbled.log").read_text()
    with pytest.raises(sequencer_bench.BenchError, match="unreadable"):
        sequencer_bench.read_count(text, "failures")


def test_negative_count_fails():
    with pytest.raises(sequencer_bench.BenchError, match="unreadable"):
        sequencer_bench.read_count("failures = -1\n", "failures")


def test_second_count_fails():
    with pytest.raises(sequencer_bench.BenchError, match="2 'failures' lines"):
        sequencer_bench.read_count("failures = 0\nfailures = 3\n", "failures")


def test_empty_output_fails():
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.read_count("", "failures")


# ------------------------------------------------------------------------------
# Sum over the simulators
# ------------------------------------------------------------------------------

def test_sum_over_simulators():
    assert sequencer_bench.total_failures({"icarus": 2, "verilator": 5}) == 7


def test_simulator_without_count_is_a_failure():
    assert sequencer_bench.total_failures({"icarus": 0, "verilator": None}) == 1
    assert sequencer_bench.total_failures({"icarus": None, "verilator": 0}) == 1


# ------------------------------------------------------------------------------
# Runs that cannot complete
# ------------------------------------------------------------------------------

def test_missing_tool_fails(tmp_path):
    with pytest.raises(sequencer_bench.BenchError, match="not installed"):
        sequencer_bench.run(["no-such-simulator-here", "-v"], tmp_path / "run.log")


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(sequencer_bench.BenchError, match="exited with 1"):
        sequencer_bench.run(["false"], tmp_path / "run.log")


def test_error_line_fails(tmp_path):
    script = tmp_path / "sim.sh"
    script.write_text("#!/bin/sh\necho 'ERROR: licora_model.sv:12: step out of range'\necho 'failures = 0'\n")
    script.chmod(0o755)
    with pytest.raises(sequencer_bench.BenchError, match="reported: ERROR"):
        sequencer_bench.run([str(script)], tmp_path / "run.log")


def test_verilator_error_line_fails():
    with pytest.raises(sequencer_bench.BenchError, match="%Error"):
        sequencer_bench.check_errors("- V e r i l a t i o n\n%Error: model.sv:3: Verilog $stop\n", "verilator")
    sequencer_bench.check_errors("reset released with en low    timing as expected\nfailures = 0\n", "vvp")


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("LICORA_MODEL", str(tmp_path / "absent.sv"))
    assert sequencer_bench.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_compile_error_counts_as_failure(tmp_path, monkeypatch, capsys):
    model = tmp_path / "broken.sv"
    model.write_text("module licora_model (\n")
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("LICORA_MODEL", str(model))
    monkeypatch.setattr(sequencer_bench, "verilator", lambda *args: "failures = 0\n")
    assert sequencer_bench.main() == 1
    out = capsys.readouterr().out
    assert "failures = 1" in out
    assert "failures_icarus = 1" in out
