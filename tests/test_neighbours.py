import re
from pathlib import Path

import pytest

from missca import array, netlist, neighbours, spice, window

CASES = Path(__file__).parent / "cases"


def test_every_element_multiplied():
    text = netlist.multiplied((CASES / "two_level.spice").read_text(), ["top"], 255)
    assert "xleaf IN mid VDD VSS leaf_x255" in text
    assert re.search(r"XM1 .* m=510\b", text) and re.search(r"XM2 .* m=255\b", text)
    assert re.search(r"XC1 .* m=255\b", text) and re.search(r"XR1 .* m=255\b", text)
    assert re.search(r"Cwire B VSS 5\.1e-13", text)
    assert re.search(r"rseries mid OUT 3\.92157\b", text)
    assert "vprobe OUT sense 0" in text


def test_unknown_element_fails():
    with pytest.raises(ValueError):
        netlist.multiplied(".subckt top A B\nE1 A 0 B 0 2\n.ends top\n", ["top"])
    with pytest.raises(ValueError):
        netlist.multiplied(".subckt top A B\nX1 A B foreign_cell\n.ends top\n", ["top"])
    with pytest.raises(ValueError):
        netlist.multiplied((CASES / "two_level.spice").read_text(), ["absent"])


def test_ratio_check_reads_both_orders():
    for parity, factor in neighbours.COPIES.items():
        names = neighbours.quantities(parity)
        found = {f"{name}_victim_{parity}": 1.0 for name in names} | {f"{name}_copy_{parity}": float(factor) for name in names}
        found |= {f"edge_victim_{parity}": 1e-6, f"edge_copy_{parity}": 1e-6}
        assert neighbours.ratios(found, parity, factor)[1] == []
        assert neighbours.ratios(found | {f"pix_copy_{parity}": 1.0}, parity, factor)[1] == ["pix"]
        assert neighbours.ratios(found | {f"pix_copy_{parity}": factor * 1.03}, parity, factor)[1] == ["pix"]
        assert neighbours.ratios(found | {f"pix_copy_{parity}": factor * 0.97}, parity, factor)[1] == ["pix"]
        with pytest.raises(spice.SimulationError):
            neighbours.ratios({key: value for key, value in found.items() if key != f"vbp_copy_{parity}"}, parity, factor)
    assert "plate_vref" in neighbours.quantities("odd") and "plate_vref" not in neighbours.quantities("even")
    found = {f"{name}_victim_odd": 1.0 for name in neighbours.QUANTITIES} | {f"{name}_copy_odd": 128.0 for name in neighbours.QUANTITIES}
    with pytest.raises(spice.SimulationError):
        neighbours.ratios(found | {"edge_victim_odd": 1e-6, "edge_copy_odd": 1e-6}, "odd", 128)


def test_copies_follow_the_victims_parity():
    assert array.copies(False) == (neighbours.ODD, neighbours.EVEN) == (128, 127)
    assert array.copies(True) == (127, 128)
    lines = array.columns([(0, 1.0)], [(0, 1.0)])
    assert any(line.startswith("xodd ") and line.endswith("plate_supply_far plate_reference_far column_x128") for line in lines)
    assert any(line.startswith("xeven ") and line.endswith("vdda_far gnda_far column_x127") for line in lines)
    assert any(line.startswith("xvictim ") and line.endswith("vdda_far gnda_far column") for line in lines)
    lines = array.columns([(0, 1.0)], [(0, 1.0)], victim_odd=True)
    assert any(line.startswith("xvictim ") and line.endswith("plate_supply_far plate_reference_far column") for line in lines)
    assert any(line.startswith("xodd ") and line.endswith("column_x127") for line in lines)
    assert any(line.startswith("xpixel_even ") and line.endswith("pixel_x128") for line in lines)


def test_plate_lines_hold_the_plate_on_vref_unless_planned():
    held = array.Controls(az=[(0, 1.2)], reset=[(0, 1.2)], hold=[(0, 1.2)], vrst=[(0, 0.4)])
    lines = array.shared_blocks(held, 1.2)
    assert "vplate_supply_logic plate_supply_source 0 pwl(0 1.2)" in lines
    assert "vplate_reference_logic plate_reference_source 0 pwl(0 0)" in lines
    assert "xplate_supply_up plate_supply_logic plate_supply vddl 0 vdda 0 level_up" in lines
    assert "xplate_reference_line plate_reference plate_reference_far line ohm=28 farad=141f" in array.far_end()
    planned = window.control_plan(window.plan_window(0.3, window.RESET_RELEASE, 0.0),
                                  window.plan_window(0.8, window.SIGNAL_RELEASE, 0.0), 35, 1.2)
    opened = next(time for time, level in planned.plate_supply if level == 1.2)
    closed = next(time for time, level in planned.plate_reference if level == 0)
    assert window.AUTO_ZERO_END < opened < closed < window.RESET_RELEASE


def test_copy_passes_its_check(tmp_path):
    copy = neighbours.write_copy(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(neighbours.cells_text())
    checked = neighbours.check(tmp_path, copy, cells)
    for parity, factor in neighbours.COPIES.items():
        result, failures = checked[parity]
        assert failures == []
        assert result["ramp"] == pytest.approx(factor, rel=0.02)
    assert checked["odd"][0]["plate_vref"] == pytest.approx(128, rel=0.02)


def test_check_fails_on_unmultiplied_capacitors(tmp_path):
    copy = neighbours.write_copy(tmp_path)
    text = copy.read_text()
    cells = netlist.subcircuits(neighbours.cells_text())
    for name, cell in cells.items():
        for line in cell.lines:
            if re.match(r"(?i)x\S* .*cap_cmim", line):
                for factor in neighbours.COPIES.values():
                    text = text.replace(re.sub(r"\bm=1\b", f"m={factor}", line), line)
            if line[0] in "cC":
                words = line.split()
                text = re.sub(rf"(?m)^{re.escape(words[0])} {re.escape(words[1])} {re.escape(words[2])} \S+",
                              " ".join(words[:4]), text)
    assert text != copy.read_text()
    copy.write_text(text)
    cells_path = tmp_path / "cells.spice"
    cells_path.write_text(neighbours.cells_text())
    checked = neighbours.check(tmp_path, copy, cells_path)
    assert {"ramp", "pix", "vref"} <= set(checked["even"][1])
    assert {"ramp", "pix", "vref", "plate_vref"} <= set(checked["odd"][1])
