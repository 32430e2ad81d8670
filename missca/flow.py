import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "missca_logic"
TIMING_CORNERS = ("slow", "fast")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text()


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches, not one")
    return float(found[0])


def worst_slack(text):
    """Worst setup and hold slack in ns from OpenSTA's report_worst_slack -max and -min."""
    return (one_number(text, rf"^worst slack max {NUMBER}\s*$", "worst setup slack"),
            one_number(text, rf"^worst slack min {NUMBER}\s*$", "worst hold slack"))


def worst_over_corners(reports):
    """The least setup and the least hold slack over corners, each with its corner; reports maps a corner to its text."""
    if not reports:
        raise ReportError("no corner reports")
    slacks = {corner: worst_slack(text) for corner, text in reports.items()}
    setup = min(slacks, key=lambda corner: slacks[corner][0])
    hold = min(slacks, key=lambda corner: slacks[corner][1])
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


def route_violations(log, report):
    """Detailed routing violations: the router's last count, which its report must list entry by entry."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != count:
        raise ReportError(f"the router counts {count} violations and its report lists {listed}")
    return count


def antenna_violations(text):
    return int(one_number(text, rf"^antenna net violations {NUMBER}\s*$", "antenna violations"))


def total_power(text):
    """Total power in W from report_power's design table."""
    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"power report: {len(rows)} total rows, not one")
    return float(rows[0][3])


def instances_power(text, expected):
    """Sum in W of the Total column of report_power -instances, which must list the expected count of instances."""
    rows = re.findall(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(rows) != expected:
        raise ReportError(f"instance power report: {len(rows)} instances, not {expected}")
    return sum(float(row[3]) for row in rows)


def design_area(text):
    return one_number(text, rf"^Design area {NUMBER} um\^2", "design area")


def cell_count(text):
    """Placed cells without fill, from report_cell_usage."""
    total = one_number(text, r"^\s*Total\s+(\d+)\s+[\d.]+\s*$", "cell total")
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s+[\d.]+\s*$", text, re.MULTILINE)
    return int(total) - sum(int(count) for count in fill)


def timing_setup_clean(text, corner):
    """check_setup and the slew, capacitance and fanout violators print nothing on a clean design."""
    if text.strip():
        raise ReportError(f"{corner}: the timing setup is not clean:\n{text.strip()}")


def capture_size(text):
    """Registers, all cells and cell area in um2 of the column's capture logic, as the power step counted them."""
    return (int(one_number(text, rf"^capture registers {NUMBER}\s*$", "capture register count")),
            int(one_number(text, rf"^capture cells {NUMBER}\s*$", "capture cell count")),
            one_number(text, rf"^capture area {NUMBER}\s*$", "capture area"))


def figures(work=WORK, design=DESIGN):
    reports = Path(work) / "signoff"
    logs = Path(work) / "orfs" / "logs" / "ihp-sg13g2" / design / "base"
    orfs_reports = Path(work) / "orfs" / "reports" / "ihp-sg13g2" / design / "base"
    for corner in TIMING_CORNERS:
        timing_setup_clean(read(reports / f"{corner}.check.rpt"), corner)
    (setup, setup_corner), (hold, hold_corner) = worst_over_corners(
        {corner: read(reports / f"{corner}.slack.rpt") for corner in TIMING_CORNERS})
    drc = route_violations(read(logs / "5_2_route.log"), read(orfs_reports / "5_route_drc.rpt"))
    antenna = antenna_violations(read(reports / "antenna.rpt"))
    power = read(reports / "power.rpt")
    registers, capture_cells, capture_area = capture_size(read(reports / "capture.rpt"))
    capture = instances_power(read(reports / "capture_power.rpt"), capture_cells)
    capture_registers = instances_power(read(reports / "capture_registers_power.rpt"), registers)
    corners = {"setup": setup_corner, "hold": hold_corner}
    return corners, {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": drc + antenna,
        "route_violations": drc,
        "antenna_violations": antenna,
        "capture_registers": registers,
        "capture_cells": capture_cells,
        "capture_area_um2": capture_area,
        "capture_uw": capture * 1e6,
        "capture_registers_uw": capture_registers * 1e6,
        "logic_uw": total_power(power) * 1e6,
        "cells": cell_count(read(reports / "cells.rpt")),
        "area_um2": design_area(read(reports / "area.rpt")),
        "flow_seconds": one_number(read(reports / "time.txt"), rf"^flow_seconds {NUMBER}\s*$", "flow time"),
    }


def main():
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if run.returncode:
        sys.exit(f"flow/run.sh failed with status {run.returncode}")
    try:
        corners, values = figures()
    except ReportError as error:
        sys.exit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"note: worst setup slack at the {corners['setup']} corner, worst hold slack at the {corners['hold']} corner, "
          "each with 5% derate and wire RC 11% off nominal")
    print("note: power at the typical corner with the activity of one row of 1752 counts: the count runs 1472 of them, "
          "the comparator rises twice, each captured bit changes once, other inputs switch twice; capture_uw is the "
          "column's capture registers with the cells of their data fan-in")


if __name__ == "__main__":
    main()
