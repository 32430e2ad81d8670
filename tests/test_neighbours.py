import re
from pathlib import Path

import pytest

from missca import netlist, neighbours, spice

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
    found = {f"{name}_victim": 1.0 for name in neighbours.QUANTITIES} | {f"{name}_copy": 255.0 for name in neighbours.QUANTITIES}
    found |= {"edge_victim": 1e-6, "edge_copy": 1e-6}
    assert neighbours.ratios(found)[1] == []
    assert neighbours.ratios(found | {"pix_copy": 1.0})[1] == ["pix"]
    assert neighbours.ratios(found | {"pix_copy": 255 * 1.03})[1] == ["pix"]
    assert neighbours.ratios(found | {"pix_copy": 255 * 0.97})[1] == ["pix"]
    with pytest.raises(spice.SimulationError):
        neighbours.ratios({key: value for key, value in found.items() if key != "vbp_copy"})


def test_copy_passes_its_check(tmp_path):
    copy = neighbours.write_copy(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(neighbours.cells_text())
    result, failures = neighbours.check(tmp_path, copy, cells)
    assert failures == []
    assert result["ramp"] == pytest.approx(255, rel=0.02)


def test_check_fails_on_unmultiplied_capacitors(tmp_path):
    copy = neighbours.write_copy(tmp_path)
    text = copy.read_text()
    cells = netlist.subcircuits(neighbours.cells_text())
    for name, cell in cells.items():
        for line in cell.lines:
            if re.match(r"(?i)x\S* .*cap_cmim", line):
                text = text.replace(re.sub(r"\bm=1\b", "m=255", line), line)
            if line[0] in "cC":
                words = line.split()
                text = re.sub(rf"(?m)^{re.escape(words[0])} {re.escape(words[1])} {re.escape(words[2])} \S+",
                              " ".join(words[:4]), text)
    assert text != copy.read_text()
    copy.write_text(text)
    cells_path = tmp_path / "cells.spice"
    cells_path.write_text(neighbours.cells_text())
    result, failures = neighbours.check(tmp_path, copy, cells_path)
    assert {"ramp", "pix", "vref"} <= set(failures)
