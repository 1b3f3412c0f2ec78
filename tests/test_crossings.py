# ==============================================================================
# test_crossings.py    Record of the crossing runs from known run folders
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
TAU = "Soft-start time constant with switch and reference source"


def run(folder, bench, crossing, status, rows):
    (folder / crossing / bench / "spec").mkdir(parents=True)
    (folder / crossing / f"{bench}.status").write_text(f"{status}\n")
    (folder / crossing / f"{bench}.log").write_text("".join(f"row {name}, {why}\n" for name, why in rows.get("log", [])))
    table = "".join(f"| {about} | at most 0.65 | {worst} | us | {crossing} | {worst} | {worst} | {verdict} |\n"
                    for about, worst, verdict in rows.get("table", []))
    (folder / crossing / bench / "spec" / "table.md").write_text(HEADER + table)


def lines(record, start):
    return [line for line in record.read_text().splitlines() if line.startswith(start)]


def test_record_of_known_runs(tmp_path):
    names = [crossing[0] for crossing in crossings.CROSSINGS]
    run(tmp_path, "softstart", names[0], 0, {"table": [(TAU, "0.61", "met on the schematic")]})
    run(tmp_path, "softstart", names[1], 1, {"table": [(TAU, "0.71", "missed on the schematic")]})
    run(tmp_path, "softstart", names[2], 1, {"table": [(TAU, "", "not measured")],
                                             "log": [("softstart_tau", "not measured: the run stopped; see x")]})
    record = tmp_path / "crossings.rst"
    problems = crossings.write_record(tmp_path, record)

    row = lines(record, "softstart  softstart_tau")[0].split()
    assert row[2:7] == ["at", "most", "0.65", "us", "0.61"]
    assert row[7:9] == ["0.71", "missed"]
    assert row[9:11] == ["not", "measured"]
    outcome = lines(record, "divider and soft-start")[0].split()
    assert outcome[4:8] == ["met", "missed", "failed", "not"]
    assert f"softstart softstart_tau at {names[1]}: 0.71 missed" in problems
    assert f"softstart softstart_tau at {names[2]}: not measured: the run stopped" in problems
    assert f"softstart at {names[3]}: no run was made" in problems
    assert f"softstart at {names[0]}: no run was made" not in problems


def test_status_that_disagrees_with_the_rows_is_a_failure(tmp_path):
    name = crossings.CROSSINGS[0][0]
    run(tmp_path, "softstart", name, 2, {"table": [(TAU, "0.61", "met on the schematic")]})
    problems = crossings.write_record(tmp_path, tmp_path / "crossings.rst")
    assert any(item.startswith(f"softstart at {name}: signoff sim exited 2") for item in problems)


def test_garbled_table_fails(tmp_path):
    name = crossings.CROSSINGS[0][0]
    run(tmp_path, "softstart", name, 0, {})
    table = tmp_path / name / "softstart" / "spec" / "table.md"
    table.write_text(HEADER + "| a row cut short | at most 1 |\n")
    with pytest.raises(ValueError):
        crossings.write_record(tmp_path, tmp_path / "crossings.rst")
