# ==============================================================================
# test_rules.py    Known-answer layouts for layout/rules.py
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
NARROW_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, top="core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y, size=1.0, cell=None):
        self.box(ACTIV, x, y, x + size, y + size, cell)
        self.box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2, cell)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def pair(self, layer, x, y, width, space, run, narrow=0.5):
        """A wide line and a narrower one beside it, facing over run."""
        self.box(METAL[layer], x, y, x + width, y + run)
        self.box(METAL[layer], x + width + space, y, x + width + space + narrow, y + run)

    def write(self, folder, name="core.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def counts(path, top="core"):
    return {result.name: result.count for result in rules.check(path, top)}


def result(path, name, top="core"):
    return next(item for item in rules.check(path, top) if item.name == name)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def clean():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(5, 0, 15, 2)
    drawing.box(NWELL, 30, 0, 80, 20)
    drawing.nplus(60, 5, 62, 7)
    drawing.box(ACTIV, 90, 0, 92, 2)
    drawing.box(PSD, 89.8, -0.2, 92.2, 2.2)
    y = 30
    for layer, narrow in NARROW_SPACE.items():
        wide_rule = 0.22 if layer == "Metal1" else 0.24
        drawing.pair(layer, 0, y, 1.0, wide_rule, 5.0)
        drawing.pair(layer, 10, y, 12.0, 0.6, 12.0)
        drawing.pair(layer, 30, y, 0.3 if layer == "Metal1" else 0.39, narrow, 5.0, narrow=0.3)
        y += 20
    drawing.pair("TopMetal2", 0, y, 6.0, 5.0, 60.0, narrow=2.0)
    return drawing


# ------------------------------------------------------------------------------
# Clean layout
# ------------------------------------------------------------------------------

def test_clean_layout_passes(tmp_path):
    path = clean().write(tmp_path)
    assert set(counts(path).values()) == {0}
    outcome = run(path, "core")
    assert outcome.returncode == 0, outcome.stdout + outcome.stderr
    assert "rules core: PASS" in outcome.stdout


def test_every_rule_sees_its_shapes(tmp_path):
    path = clean().write(tmp_path)
    found = {item.name: item.inputs for item in rules.check(path, "core")}
    assert found["LU.b"] == "1 N+ areas, 2 substrate ties"
    assert found["M1.e"] == "4 wide of 6 shapes"
    assert found["M1.f"] == "1 wide of 6 shapes"
    assert found["M5.f"] == "1 wide of 6 shapes"
    assert found["TM2.bR"] == "1 wide of 2 shapes"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("far, expected", [(20.9, 0), (21.1, 1)])
def test_latchup_edge_of_reach(tmp_path, far, expected):
    # The tie's right edge is at 1 um, so the N+ area's far edge lies far - 1 from it.
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(far - 2, 0, far, 1)
    path = drawing.write(tmp_path)
    assert counts(path)["LU.b"] == expected
    assert run(path, "core").returncode == expected


def test_latchup_counts_any_part_of_an_area(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(3, 0, 26, 1)
    path = drawing.write(tmp_path)
    item = result(path, "LU.b")
    assert item.count == 1
    assert item.worst == "25.00 um from a tie"


def test_latchup_counts_each_area(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(30, 0, 31, 1)
    drawing.nplus(0, 40, 1, 41)
    drawing.nplus(10, 0, 12, 1)
    assert counts(drawing.write(tmp_path))["LU.b"] == 2


def test_latchup_area_with_two_far_ends_is_one_violation(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 2)
    drawing.nplus(-30, 0, 31, 1)
    item = result(drawing.write(tmp_path), "LU.b")
    assert item.count == 1
    # Both ends lie 30 um across and 2 um down from the tie.
    assert item.worst == "30.07 um from a tie"


@pytest.mark.parametrize("order", [(24, 30), (30, 24)])
def test_latchup_reports_the_farthest(tmp_path, order):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(order[0], 0, order[0] + 1, 1)
    drawing.nplus(0, order[1], 1, order[1] + 1)
    item = result(drawing.write(tmp_path), "LU.b")
    assert item.count == 2
    assert item.worst == "30.00 um from a tie"
    assert item.where == ("(0.500, 30.995) um" if order[1] == 30 else "(30.995, 0.500) um")


def test_latchup_ignores_nplus_in_a_well(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(NWELL, 40, 0, 50, 10)
    drawing.nplus(42, 2, 44, 4)
    assert counts(drawing.write(tmp_path))["LU.b"] == 0


def test_latchup_tie_in_a_well_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(NWELL, -1, -1, 2, 2)
    drawing.nplus(5, 0, 6, 1)
    assert counts(drawing.write(tmp_path))["LU.b"] == 1


def test_latchup_reads_through_the_hierarchy(tmp_path):
    drawing = Drawing()
    child = drawing.layout.create_cell("tap")
    drawing.tie(0, 0, cell=child)
    drawing.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(30, 0))))
    drawing.nplus(45, 0, 46, 1)
    drawing.nplus(5, 0, 6, 1)
    assert counts(drawing.write(tmp_path))["LU.b"] == 1


def test_latchup_without_any_tie_fails(tmp_path):
    drawing = Drawing()
    drawing.nplus(0, 0, 1, 1)
    item = result(drawing.write(tmp_path), "LU.b")
    assert item.count == 1
    assert item.worst == "no substrate tie at all"


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

WIDE = [("Metal1", "M1.e", 0.5, 0.22), ("Metal2", "M2.e", 0.5, 0.24), ("Metal3", "M3.e", 0.5, 0.24),
        ("Metal4", "M4.e", 0.5, 0.24), ("Metal5", "M5.e", 0.5, 0.24)]


@pytest.mark.parametrize("layer, name, width, space", WIDE)
def test_wide_line_at_the_narrow_rule_fails(tmp_path, layer, name, width, space):
    drawing = Drawing()
    drawing.pair(layer, 0, 0, width, NARROW_SPACE[layer], 2.0)
    path = drawing.write(tmp_path)
    found = counts(path)
    assert found[name] == 1
    assert sum(found.values()) == 1
    assert result(path, name).worst == f"{NARROW_SPACE[layer]:.3f} um"
    assert run(path, "core").returncode == 1


@pytest.mark.parametrize("layer, name, width, space", WIDE)
def test_wide_line_at_its_rule_passes(tmp_path, layer, name, width, space):
    drawing = Drawing()
    drawing.pair(layer, 0, 0, width, space, 2.0)
    drawing.pair(layer, 10, 0, width, space - 0.01, 2.0)
    found = counts(drawing.write(tmp_path))
    assert found[name] == 1
    assert sum(found.values()) == 1


@pytest.mark.parametrize("layer, name, width, space", WIDE)
def test_short_run_passes(tmp_path, layer, name, width, space):
    drawing = Drawing()
    drawing.pair(layer, 0, 0, width, NARROW_SPACE[layer], 0.9)
    drawing.pair(layer, 10, 0, width, NARROW_SPACE[layer], 1.0)
    assert counts(drawing.write(tmp_path))[name] == 0


@pytest.mark.parametrize("layer, name, width", [("Metal1", "M1.e", 0.3), ("Metal2", "M2.e", 0.39)])
def test_line_at_the_width_is_not_wide(tmp_path, layer, name, width):
    drawing = Drawing()
    drawing.pair(layer, 0, 0, width, NARROW_SPACE[layer], 5.0, narrow=width)
    drawing.pair(layer, 10, 0, width + 0.01, NARROW_SPACE[layer], 5.0, narrow=width)
    assert counts(drawing.write(tmp_path))[name] == 1


@pytest.mark.parametrize("layer, name", [("Metal1", "M1.f"), ("Metal2", "M2.f"), ("Metal3", "M3.f"),
                                         ("Metal4", "M4.f"), ("Metal5", "M5.f")])
def test_very_wide_line(tmp_path, layer, name):
    drawing = Drawing()
    drawing.pair(layer, 0, 0, 12.0, 0.5, 12.0)
    drawing.pair(layer, 20, 0, 12.0, 0.5, 9.0)
    drawing.pair(layer, 40, 0, 9.0, 0.5, 12.0)
    drawing.pair(layer, 60, 0, 12.0, 0.6, 12.0)
    found = counts(drawing.write(tmp_path))
    assert found[name] == 1
    assert sum(found.values()) == 1


def test_top_metal(tmp_path):
    drawing = Drawing()
    drawing.pair("TopMetal2", 0, 0, 6.0, 4.9, 60.0, narrow=2.0)
    drawing.pair("TopMetal2", 20, 0, 6.0, 4.9, 40.0, narrow=2.0)
    drawing.pair("TopMetal2", 40, 0, 5.0, 4.9, 60.0, narrow=2.0)
    drawing.pair("TopMetal2", 60, 0, 6.0, 5.0, 60.0, narrow=2.0)
    path = drawing.write(tmp_path)
    found = counts(path)
    assert found["TM2.bR"] == 1
    assert sum(found.values()) == 1
    assert result(path, "TM2.bR").worst == "4.900 um"


def test_two_wide_lines_are_one_violation(tmp_path):
    drawing = Drawing()
    drawing.pair("Metal2", 0, 0, 1.0, 0.22, 3.0, narrow=1.0)
    assert counts(drawing.write(tmp_path))["M2.e"] == 1


@pytest.mark.parametrize("order", [(0.20, 0.23), (0.23, 0.20)])
def test_spacing_reports_the_closest(tmp_path, order):
    drawing = Drawing()
    drawing.pair("Metal3", 0, 0, 1.0, order[0], 3.0)
    drawing.pair("Metal3", 10, 0, 1.0, order[1], 3.0)
    item = result(drawing.write(tmp_path), "M3.e")
    assert item.count == 2
    assert item.worst == "0.200 um"
    assert item.where == ("(1.100, 1.500) um" if order[0] < order[1] else "(11.100, 1.500) um")


def test_notch_in_one_shape(tmp_path):
    drawing = Drawing()
    drawing.box(METAL["Metal4"], 0, 0, 1, 3)
    drawing.box(METAL["Metal4"], 0, 3, 2.2, 3.5)
    drawing.box(METAL["Metal4"], 1.2, 0, 2.2, 3)
    drawing.box(METAL["Metal4"], 1.0, 0, 1.2, 0.5)
    assert counts(drawing.write(tmp_path))["M4.e"] == 1


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    outcome = run(tmp_path / "none.gds", "core")
    assert outcome.returncode == 2
    assert "is missing" in outcome.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    outcome = run(path, "core")
    assert outcome.returncode == 2
    assert "cannot be read" in outcome.stderr


def test_truncated_file_fails(tmp_path):
    path = clean().write(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert run(path, "core").returncode == 2


def test_missing_top_cell_fails(tmp_path):
    path = clean().write(tmp_path)
    outcome = run(path, "pass_array")
    assert outcome.returncode == 2
    assert "no cell pass_array" in outcome.stderr


def test_empty_layout_fails(tmp_path):
    drawing = Drawing()
    drawing.box((63, 0), 0, 0, 5, 5)
    outcome = run(drawing.write(tmp_path), "core")
    assert outcome.returncode == 2
    assert "nothing to check" in outcome.stderr
