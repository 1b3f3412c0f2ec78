# ==============================================================================
# flow_report.py    Figures of the routed licora_seq from the flow's reports
# ==============================================================================

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_LOG = Path("logs/ihp-sg13g2/licora_seq/base/5_2_route.log")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^slack (\w+) (\w+) ({NUMBER})$")
GATING = re.compile(rf"^gating (\w+) (\w+) ({NUMBER})$")
CELL = re.compile(r"^cell (\w+) (\d+)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Routed design report (check.tcl)
# ------------------------------------------------------------------------------

def add_slack(slacks, pattern, kind, line):
    """One 'KIND CORNER CHECK SLACK' line into slacks, which holds each key once."""
    match = pattern.match(line)
    if not match or match[1] not in CORNERS or match[2] not in CHECKS:
        raise ReportError(f"unreadable {kind} line: {line!r}")
    key = (match[1], match[2])
    if key in slacks:
        raise ReportError(f"{kind} {key[0]} {key[1]} is reported twice")
    slacks[key] = float(match[3])


def require_every_slack(slacks, message):
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{message} {', '.join(missing)}")


def read_check(text):
    """Slack at each corner and check, clk loads, cell counts and area."""
    slacks, cells, loads, area = {}, {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("slack"):
            add_slack(slacks, SLACK, "slack", line)
        elif line.startswith("cell "):
            match = CELL.match(line)
            if not match:
                raise ReportError(f"unreadable cell line: {line!r}")
            cells[match[1]] = int(match[2])
        elif line.startswith("clk_loads"):
            words = line.split()
            if len(words) != 2 or not words[1].isdigit():
                raise ReportError(f"unreadable clock load line: {line!r}")
            loads = int(words[1])
        elif line.startswith("cell_area_um2"):
            try:
                area = float(line.split()[1])
            except (IndexError, ValueError):
                raise ReportError(f"unreadable area line: {line!r}") from None

    require_every_slack(slacks, "no slack for")
    if loads is None:
        raise ReportError("no clk load count")
    if loads != 1:
        raise ReportError(f"clk drives {loads} pins, not the clock gate alone")
    if not cells or area is None:
        raise ReportError("no cell count or area")
    return slacks, cells, area


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def read_gating(text):
    """Slack of the gating checks on the clock gate's enable at each corner."""
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("gating"):
            add_slack(slacks, GATING, "gating", line)
    require_every_slack(slacks, "no gating check on the clock gate for")
    return slacks


# ------------------------------------------------------------------------------
# Detailed route log
# ------------------------------------------------------------------------------

def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise ReportError(f"unreadable violation line: {line!r}")
            counts.append(int(match[1]))
    if not counts:
        raise ReportError("the route log gives no violation count")
    return counts[-1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    paths = {"check": folder / "check.rpt", "route": folder / ROUTE_LOG}
    for path in paths.values():
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    slacks, cells, area = read_check(paths["check"].read_text())
    result = {
        "route_violations": route_violations(paths["route"].read_text()),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]

    gating = read_gating(paths["check"].read_text())
    result["gating_slack_ns"] = min(gating.values())
    for check in CHECKS:
        result[f"gating_{check}_slack_ns"] = worst_slack(gating, check)
    for corner in CORNERS:
        for check in CHECKS:
            result[f"gating_{check}_slack_{corner}_ns"] = gating[(corner, check)]
    physical = ("sg13g2_fill", "sg13g2_decap")
    result["cells"] = sum(count for name, count in cells.items() if not name.startswith(physical))
    result["flops"] = sum(count for name, count in cells.items() if name.startswith("sg13g2_df"))
    result["buffers"] = sum(count for name, count in cells.items() if name.startswith("sg13g2_buf"))
    result["cell_area_um2"] = area
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_report.py FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except ReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
