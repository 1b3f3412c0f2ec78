# ==============================================================================
# test_flow.py    Known-answer tests of the flow's report and netlist scripts
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic" / "flow"))
import flow_report  # noqa: E402
import netlist_spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_LOG = Path("logs/ihp-sg13g2/licora_seq/base/5_2_route.log")


# ------------------------------------------------------------------------------
# Flow report
# ------------------------------------------------------------------------------

def flow_folder(tmp_path, check=None, route=None):
    (tmp_path / "check.rpt").write_text(check if check is not None else (CASES / "flow_check.rpt").read_text())
    (tmp_path / ROUTE_LOG).parent.mkdir(parents=True)
    (tmp_path / ROUTE_LOG).write_text(route if route is not None else (CASES / "flow_route.log").read_text())
    return tmp_path


def test_flow_figures(tmp_path):
    figures = flow_report.figures(flow_folder(tmp_path))
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(61.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.0625)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3125)
    assert figures["cells"] == 12
    assert figures["flops"] == 3
    assert figures["buffers"] == 6
    assert figures["cell_area_um2"] == pytest.approx(210.5)


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_flow_takes_the_worst_corner(tmp_path, slow, fast):
    text = (CASES / "flow_check.rpt").read_text()
    text = text.replace("slow hold 0.3125", f"slow hold {slow}").replace("fast hold 0.0625", f"fast hold {fast}")
    text = text.replace("slow setup 61.2500", f"slow setup {slow + 10}").replace("fast setup 78.0000", f"fast setup {fast + 10}")
    figures = flow_report.figures(flow_folder(tmp_path, check=text))
    assert figures["hold_slack_ns"] == pytest.approx(-0.25)
    assert figures["setup_slack_ns"] == pytest.approx(9.75)


@pytest.mark.parametrize("change", [
    ("slack fast hold 0.0625\n", ""),
    ("slack slow setup 61.2500", "slack slow setup sixty"),
    ("slack fast setup 78.0000", "slack typ setup 78.0000"),
    ("slack fast hold 0.0625", "slack fast hold 0.0625\nslack fast hold 0.5"),
    ("clk_loads 1", "clk_loads 2"),
    ("clk_loads 1\n", ""),
    ("cell sg13g2_buf_1 6", "cell sg13g2_buf_1 six"),
])
def test_flow_refuses_a_wrong_report(tmp_path, change):
    text = (CASES / "flow_check.rpt").read_text()
    assert change[0] in text
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(flow_folder(tmp_path, check=text.replace(*change)))


@pytest.mark.parametrize("route", ["[INFO DRT-0198] Complete detail routing.\n",
                                   "[INFO DRT-0199]   Number of violations = many.\n"])
def test_flow_refuses_a_route_log_without_a_count(tmp_path, route):
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(flow_folder(tmp_path, route=route))


def test_flow_needs_both_reports(tmp_path):
    flow_folder(tmp_path)
    (tmp_path / "check.rpt").unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(tmp_path)
    assert flow_report.main([str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Gating checks on the clock gate's enable
# ------------------------------------------------------------------------------

def test_gating_figures(tmp_path):
    figures = flow_report.figures(flow_folder(tmp_path))
    assert figures["gating_slack_ns"] == pytest.approx(0.375)
    assert figures["gating_setup_slack_ns"] == pytest.approx(48.5)
    assert figures["gating_hold_slack_ns"] == pytest.approx(0.375)
    assert figures["gating_hold_slack_slow_ns"] == pytest.approx(0.875)
    assert figures["gating_setup_slack_fast_ns"] == pytest.approx(49.25)


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_gating_takes_the_worst_corner(tmp_path, slow, fast):
    text = (CASES / "flow_check.rpt").read_text()
    text = text.replace("gating slow hold 0.8750", f"gating slow hold {slow}")
    text = text.replace("gating fast hold 0.3750", f"gating fast hold {fast}")
    figures = flow_report.figures(flow_folder(tmp_path, check=text))
    assert figures["gating_hold_slack_ns"] == pytest.approx(-0.25)
    assert figures["gating_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.0625)


def test_gating_setup_miss_sets_the_figure(tmp_path):
    text = (CASES / "flow_check.rpt").read_text().replace("gating fast setup 49.2500", "gating fast setup -1.5")
    figures = flow_report.figures(flow_folder(tmp_path, check=text))
    assert figures["gating_slack_ns"] == pytest.approx(-1.5)
    assert figures["gating_setup_slack_ns"] == pytest.approx(-1.5)


@pytest.mark.parametrize("change", [
    ("gating fast hold 0.3750\n", ""),
    ("gating slow setup 48.5000\n", ""),
    ("gating slow hold 0.8750", "gating slow hold none"),
    ("gating fast setup 49.2500", "gating typ setup 49.2500"),
    ("gating slow hold 0.8750", "gating slow hold 0.8750\ngating slow hold 1.0"),
    ("gating slow setup 48.5000", "gating slow recovery 48.5000"),
])
def test_gating_refuses_a_missing_or_garbled_line(tmp_path, change):
    text = (CASES / "flow_check.rpt").read_text()
    assert change[0] in text
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(flow_folder(tmp_path, check=text.replace(*change)))


def test_gating_report_without_checks_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "flow_check.rpt").read_text().splitlines() if not line.startswith("gating"))
    flow_folder(tmp_path, check=text + "\n")
    assert flow_report.main([str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Routed netlist to SPICE
# ------------------------------------------------------------------------------

def convert(text):
    cells = netlist_spice.read_cells((CASES / "netlist_cells.spice").read_text())
    module, ports, instances = netlist_spice.read_verilog(text)
    return netlist_spice.write_spice(module, ports, instances, cells, "small.v")


def test_netlist_known_answer():
    lines = convert((CASES / "netlist_small.v").read_text()).splitlines()
    assert lines[0].startswith("* small_routed.spice    generated by logic/flow/netlist_spice.py from small.v")
    body = [line for line in lines if line and not line.startswith("*")]
    assert body == [
        ".subckt small a b y VDD VSS",
        "Xu1 n_0_ a b VDD VSS tnand",
        "Xu2_x y n_0_ VDD VSS tinv",
        "Xload0 open_load0_Y y VDD VSS tinv",
        ".ends",
    ]
    assert "1 tfill" in lines[1]


@pytest.mark.parametrize("change", [
    ("tinv \\u2$x", "tnor \\u2$x"),
    ("(.A(a),", "(.A(a)"),
    (".B(b),", ".B(),"),
    (".B(b),\n", ""),
    ("wire _1_;", "wire [3:0] bus;"),
    ("endmodule", "assign y = a;\nendmodule"),
    (".Y(y),\n    .VDD(VDD)", ".Y(y),\n    .Z(q),\n    .VDD(VDD)"),
    ("tinv load0 (.A(y),", "tinv load0 (.A(y2),"),
])
def test_netlist_refuses_an_unknown_cell_or_a_garbled_line(change):
    text = (CASES / "netlist_small.v").read_text()
    assert change[0] in text
    with pytest.raises(netlist_spice.NetlistError):
        convert(text.replace(*change, 1))


def test_netlist_refuses_names_that_meet():
    text = (CASES / "netlist_small.v").read_text().replace("wire _1_;", "wire _1_;\n wire n_0_;")
    text = text.replace("tinv load0 (.A(y),", "tinv load0 (.A(n_0_),")
    with pytest.raises(netlist_spice.NetlistError):
        convert(text)


def test_netlist_main_writes_nothing_on_a_missing_file(tmp_path):
    out = tmp_path / "out.spice"
    assert netlist_spice.main([str(tmp_path / "none.v"), str(CASES / "netlist_cells.spice"), str(out)]) == 1
    assert not out.exists()
