# ==============================================================================
# test_datasheet.py    Tests of the datasheet generator's parsing and tables
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

PHASE_MARGIN = {"name": "phase_margin", "about": "Phase margin", "figure": "stability.phase_margin_deg",
                "min": 45, "unit": "deg", "at": {"iload": ["100u", "1m", "10m"]}}
LINE = {"name": "line_regulation", "about": "Line", "figure": "line.vout_shift_pct", "max": 1,
        "unit": "%", "corners": ["slow_cold"]}
PSRR = {"name": "psrr", "about": "PSRR", "figure": "psrr.psrr_1khz_db", "min": 55, "unit": "dB", "stretch": True}


def make_run(folder, values="datasheet_values.csv", commit="abc1234"):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_report.json", folder / "report.json")
    if commit is not None:
        (folder / "commit").write_text(commit + "\n")
    return folder


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def test_values_by_row_and_corner():
    rows = datasheet.read_values(CASES / "datasheet_values.csv")
    assert len(rows["phase_margin"]) == 5
    first = rows["phase_margin"][0]
    assert (first.corner, first.conditions, first.value, first.unit) == ("typ", "iload=100u", 75.0, "deg")
    assert rows["line_regulation"][0].corner == "slow_cold"
    assert rows["line_regulation"][0].conditions == ""


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_garbled.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nphase_margin,75\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_margin,typ,75\n")
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        datasheet.read_values(path)


def test_empty_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# report.json and the commit
# ------------------------------------------------------------------------------

def test_report_statuses_with_stretch_note():
    verdict, statuses = datasheet.read_report(CASES / "datasheet_report.json")
    assert verdict == "OPEN"
    assert statuses["phase_margin"] == "pass"
    assert statuses["sequencer_bench"] == "fail"
    assert statuses["psrr"] == "fail"
    assert "function_typ" not in statuses


def test_report_without_spec_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="spec items"):
        datasheet.read_report(path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(path)


def test_missing_commit_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make signoff writes"):
        datasheet.read_commit(tmp_path)


def test_garbled_commit_fails(tmp_path):
    (tmp_path / "commit").write_text("abc1234 def5678\n")
    with pytest.raises(datasheet.DatasheetError, match="one commit"):
        datasheet.read_commit(tmp_path)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def run_of(values):
    return datasheet.Run(Path("."), "abc1234", "OPEN", values, {"phase_margin": "pass"}, ["core"])


def test_min_typ_max_over_corners():
    run = run_of(datasheet.read_values(CASES / "datasheet_values.csv"))
    line = datasheet.characteristic(PHASE_MARGIN, run, set())
    assert (line["min"], line["typ"], line["max"]) == ("75", "91", "94")
    assert line["limit"] == "at least 45"
    assert line["status"] == "met"
    assert line["source"] == "schematic, core extracted"


def test_min_typ_max_in_both_orders():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    forward = datasheet.characteristic(PHASE_MARGIN, run_of(values), set())
    values["phase_margin"].reverse()
    backward = datasheet.characteristic(PHASE_MARGIN, run_of(values), set())
    assert forward == backward


def test_typ_is_a_dash_without_the_typical_corner():
    run = run_of(datasheet.read_values(CASES / "datasheet_values.csv"))
    line = datasheet.characteristic(LINE, run, {"licora:spec:line_regulation"})
    assert line["typ"] == "-"
    assert line["min"] == line["max"] == "0.000165"
    assert line["status"] == "not run, open"


def test_stretch_row_status():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    run = run_of(values)
    run.statuses["psrr"] = "fail"
    line = datasheet.characteristic(PSRR, run, set())
    assert line["status"] == "missed (stretch)"
    assert (line["min"], line["max"]) == ("50.3", "50.8")


def test_row_without_values_is_not_run():
    spec = {"name": "model_wake_time", "figure": "model.wake_error_pct", "max": 15, "unit": "%"}
    line = datasheet.characteristic(spec, run_of({}), set())
    assert (line["min"], line["typ"], line["max"], line["source"]) == ("not run",) * 4


def test_unmeasured_value_is_not_a_number():
    values = {"phase_margin": [datasheet.Value("typ", "", math.nan, "deg", "schematic")]}
    line = datasheet.characteristic(PHASE_MARGIN, run_of(values), set())
    assert line["min"] == line["max"] == "not measured"


def test_limits():
    assert datasheet.limit_text({"min": 15, "max": 35}) == "15 to 35"
    assert datasheet.limit_text({"max": 0.1}) == "at most 0.1"
    assert datasheet.limit_text({"min": 45}) == "at least 45"
    assert datasheet.limit_text({"min": 1.1496}) == "at least 1.1496"


def test_sources():
    schematic = [datasheet.Value("typ", "", 1.0, "V", "schematic")]
    assert datasheet.source_mark(schematic, [], "wakeup") == "schematic"
    assert datasheet.source_mark(schematic, ["core"], "wakeup") == "schematic, core extracted"
    assert datasheet.source_mark(schematic, ["core"], "sequencer") == "RTL with the model"
    assert datasheet.source_mark(schematic, ["core"], "model") == "model"
    assert datasheet.source_mark(schematic, [], "flow") == "routed netlist"
    assert datasheet.source_mark(schematic, ["core"], "sequence_phases") == "routed netlist as kit cells"
    assert datasheet.source_mark(schematic, ["core"], "powerdown") == "schematic, core extracted, routed sequencer"
    layout = [datasheet.Value("typ", "", 26.9, "mA", "layout")]
    assert datasheet.source_mark(layout, [], "core_limit") == "extracted"


def test_core_area(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {"core.area_um2": 6050.004, "spec.core_current_limit": 27.4}}')
    assert datasheet.core_area(path) == pytest.approx(6050.004)
    path.write_text('{"figures": {"spec.core_current_limit": 27.4}}')
    assert datasheet.core_area(path) is None


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_plot_starts_before_the_first_event():
    t = np.linspace(0, 18e-6, 1801)
    load = np.where((t > 8e-6) & (t < 13e-6), 10e-3, 0.1e-3)
    load[t < 1e-6] = 0.0
    assert datasheet.events_start(t, load) == pytest.approx(7e-6, abs=2e-8)


# ------------------------------------------------------------------------------
# Whole document
# ------------------------------------------------------------------------------

def test_datasheet_without_waveforms(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    out = tmp_path / "doc" / "datasheet.md"
    out.parent.mkdir()
    assert datasheet.main(["--run", str(run), "--core-run", str(tmp_path / "none"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "commit abc1234" in text
    assert "Figure 1. Wake-up into 5 mA: VOUT, vref_ss, pass gate and ready: not run" in text
    for section in ("## 1 Description", "## 4 Electrical characteristics", "## 9 Open items"):
        assert section in text
    assert not list((out.parent / "datasheet").glob("*.png"))


def test_garbled_waveform_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    folder = run / "spec" / "wakeup" / "typ"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "garbled.dat", folder / "wakeup.dat")
    out = tmp_path / "datasheet.md"
    assert datasheet.main(["--run", str(run), "--core-run", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "plot wakeup" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    folder = run / "spec" / "psrr" / "typ"
    folder.mkdir(parents=True)
    for name in ("psrr_light.dat", "psrr_heavy.dat"):
        (folder / name).write_text("frequency v(vout)\n10 1e-3\n100 1e-3\n1000 1e-3\n")
    out = tmp_path / "datasheet.md"
    assert datasheet.main(["--run", str(run), "--core-run", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "no column v(vin_sum)" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "absent"), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "run make signoff first" in capsys.readouterr().err


def test_run_without_commit_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", commit=None)
    assert datasheet.main(["--run", str(run), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "commit" in capsys.readouterr().err


def test_bench_figures(tmp_path):
    folder = tmp_path / "spec" / "powerdown" / "fast_hot"
    folder.mkdir(parents=True)
    log = folder / "post.log"
    log.write_text("ipd_ua = 0.941014\nseq_ua = 0.885222\nTEMP = 25.0 and TNOM = 27.0\nplain line\n")
    run = datasheet.Run(tmp_path, "abc1234", "OPEN", [], {}, [])
    names = ("ipd_ua", "seq_ua")
    figures = datasheet.bench_figures(run, "powerdown", "fast_hot", "post.log", names)
    assert figures == {"ipd_ua": pytest.approx(0.941014), "seq_ua": pytest.approx(0.885222)}
    assert datasheet.bench_figures(run, "powerdown", "typ", "post.log", names) == {}

    log.write_text("ipd_ua = 0.941014\nseq_ua = nan uA\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(run, "powerdown", "fast_hot", "post.log", names)


# ------------------------------------------------------------------------------
# Input tracking and noise
# ------------------------------------------------------------------------------

def write_table(path, columns):
    """Columns as ngspice's wrdata writes them; a complex column takes two."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def write_frequency_benches(run, top=7.0):
    frequency = np.logspace(1, top, 121)
    psrr = run / "spec" / "psrr" / "typ"
    noise = run / "spec" / "noise" / "typ"
    psrr.mkdir(parents=True)
    noise.mkdir(parents=True)
    for load, gain in (("light", 1e-3), ("heavy", 2e-3)):
        write_table(psrr / f"psrr_{load}.dat", {"frequency": frequency + 0j, "v(vout)": gain * (1 + 1j * frequency / 1e4),
                                                "v(vin_sum)": np.ones_like(frequency) + 0j})
        write_table(noise / f"noise_{load}.dat", {"frequency": frequency,
                                                  "onoise_spectrum": gain * 1e-4 * np.sqrt(1 + 1e3 / frequency)})
    (noise / "post.log").write_text("noise_uvrms = 49.884\ndensity_1khz_nv = 282.87\ndensity_100khz_nv = 137.85\n")
    return psrr, noise


def test_input_tracking_rows_are_grouped():
    for figure in ("psrr.psrr_1khz_db", "psrr.psrr_lowest_db", "line_ramp.vout_min_v", "noise.noise_uvrms"):
        assert datasheet.group_of({"figure": figure}) == "Input tracking and noise"
    assert datasheet.group_of({"figure": "fast_line.rise_peak_v"}) == "Load and line transients"


def test_rejection_and_noise_curves(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    write_frequency_benches(run)
    out = tmp_path / "doc" / "datasheet.md"
    out.parent.mkdir()
    assert datasheet.main(["--run", str(run), "--core-run", str(tmp_path / "none"), "--out", str(out)]) == 0
    made = {path.name for path in (out.parent / "datasheet").glob("*.png")}
    assert made == {"psrr.png", "noise.png"}
    text = out.read_text()
    assert "Output noise density against frequency at 0.1 and 10 mA. Bench noise" in text
    assert "VIN ramps between 1.6 and 3.3 V in 10 us at 0.1 and 10 mA: not run" in text
    assert "282.9 nV/sqrt(Hz) at 1 kHz and 137.8 nV/sqrt(Hz) at 100 kHz" in text
    assert "49.88 uVrms from 10 Hz to 100 kHz" in text


def test_noise_sentence_without_the_bench():
    run = datasheet.Run(Path("/nonexistent"), "abc1234", "OPEN", {}, {}, [])
    assert datasheet.noise_sentence(run).endswith("is not run.")


def test_rejection_curve_short_of_10_mhz_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    write_frequency_benches(run, top=6.5)
    out = tmp_path / "datasheet.md"
    assert datasheet.main(["--run", str(run), "--core-run", str(tmp_path / "none"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "plot psrr" in error and "sweep covers" in error


def test_garbled_noise_curve_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    _, noise = write_frequency_benches(run)
    shutil.copy(CASES / "garbled.dat", noise / "noise_heavy.dat")
    out = tmp_path / "datasheet.md"
    assert datasheet.main(["--run", str(run), "--core-run", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "plot noise" in capsys.readouterr().err
