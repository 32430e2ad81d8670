import subprocess
import sys

import numpy
import pytest

from missca import plots, spice


def write_sweep(folder, levels, codes, edges):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [f"{level:.9f} {code} 0 {edge:.4f} 91.5" for level, code, edge in zip(levels, codes, edges)]
    (folder / "sweep_codes.txt").write_text("\n".join(rows) + "\n")


def test_sweep_codes_sorted_by_input(tmp_path):
    write_sweep(tmp_path, [0.5, 0.1, 0.3], [512, 103, 307], [511.4, 102.6, 306.9])
    levels, codes, edges = plots.sweep_codes(tmp_path)
    assert list(levels) == [0.1, 0.3, 0.5]
    assert list(codes) == [103, 307, 512]
    assert list(edges) == [102.6, 306.9, 511.4]


def test_code_error_plot_is_written(tmp_path):
    levels = numpy.linspace(-0.01, 1.01, 200)
    write_sweep(tmp_path / "run", levels, numpy.ceil(levels * 1023).astype(int), levels * 1023)
    plots.code_error(tmp_path / "run", tmp_path / "code-error.png")
    assert (tmp_path / "code-error.png").read_bytes()[:4] == b"\x89PNG"


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "sweep_codes.txt").write_text("0.1 103 0\n")
    with pytest.raises(spice.SimulationError):
        plots.sweep_codes(tmp_path)


def test_sweep_without_its_reset_edges_fails(tmp_path):
    (tmp_path / "sweep_codes.txt").write_text("0.1 103 0 102.6\n")
    with pytest.raises(spice.SimulationError):
        plots.sweep_codes(tmp_path)


def test_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "missca.plots", str(tmp_path), str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no run of the stage2 bench" in done.stderr


def test_logic_supply_of_the_corner(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_cold\n.temp -25\n.param vdd=3.0\n.param vddl=1.08\n")
    assert plots.logic_supply(tmp_path) == pytest.approx(1.08)


def test_missing_logic_supply_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* stage2\n.param vdd=3.3\n")
    with pytest.raises(plots.measure.MeasurementError):
        plots.logic_supply(tmp_path)
