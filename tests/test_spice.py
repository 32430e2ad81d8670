from pathlib import Path

import pytest

from missca import spice

CASES = Path(__file__).parent / "cases"


def test_values_with_suffixes():
    assert spice.value("2f") == pytest.approx(2e-15)
    assert spice.value("1.5meg") == pytest.approx(1.5e6)
    assert spice.value("10u") == pytest.approx(1e-5)
    assert spice.value("-3.3") == pytest.approx(-3.3)
    with pytest.raises(ValueError):
        spice.value("vdd")


def test_figures_from_a_log():
    log = "edge_reset          =   1.56162e-06\nlevel_result0       =  1.200000e+00 at=4.8e-06\nnoise here\n"
    assert spice.figures(log) == {"edge_reset": pytest.approx(1.56162e-6), "level_result0": pytest.approx(1.2)}


def test_failed_measure_is_an_error():
    with pytest.raises(spice.SimulationError):
        spice.figures(" .meas tran edge when v(a)=0.6 rise=1 failed!\n")
    with pytest.raises(spice.SimulationError):
        spice.figures("edge = failed\n")


def test_raw_file_keeps_repeated_names_apart():
    table = spice.read_raw(CASES / "noise_plot.txt")
    assert table["frequency"] == [1e3, 1e4, 1e5]
    assert table["inoise_spectrum"] == [2e-8, 1e-8, 5e-9]
    assert table["onoise_n.x1.nr1_flicker"] == [1e-9, 2e-9, 3e-9]
    assert table["onoise_n.x1.nr1_flicker#2"] == [3e-9, 4e-9, 5e-9]


def test_truncated_or_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(CASES / "noise_plot_truncated.txt")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(CASES / "garbled.data")
    with pytest.raises(FileNotFoundError):
        spice.read_raw(tmp_path / "absent.raw")


def test_garbled_or_empty_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "garbled.data", 4)
    empty = tmp_path / "empty.data"
    empty.write_text("")
    with pytest.raises(spice.SimulationError):
        spice.read_table(empty, 4)


def test_short_time_reversal_of_the_logic_is_tolerated():
    short = "Error: time reversal (4.567848e-06->4.567845069e-06) in Icarus Shim VPI!\n"
    long = "Error: time reversal (4.567848e-06->4.5670e-06) in Icarus Shim VPI!\n"
    assert spice.FAILURE.search(spice.tolerated(short)) is None
    assert spice.FAILURE.search(spice.tolerated(long))
    assert spice.FAILURE.search(spice.tolerated(short + "Error: measure failed\n"))


def test_finer_step_holds_the_largest_step_to_half_the_print_step():
    deck = "* title\n.tran 2n 6.8e-06\n.end\n"
    assert spice.finer(deck) == "* title\n.tran 2n 6.8e-06 0 1e-09\n.end\n"
    assert spice.finer("* title\n.tran 2n 6.8e-06 0 1n\n.end\n") is None
    assert spice.finer("* title\n.dc v1 0 1 0.1\n.end\n") is None


def test_nodesets_keep_circuit_nodes_only():
    lines = spice.nodesets((CASES / "operating_point.values").read_text())
    assert lines == [".nodeset v(az)=3.2999999605e+00", ".nodeset v(xvictim.inp)=1.0782691509e+00",
                     ".nodeset v(cmp_victim)=4.0676647501e-04"]


def test_garbled_or_empty_operating_point_fails():
    with pytest.raises(spice.SimulationError):
        spice.nodesets((CASES / "operating_point_garbled.values").read_text())
    with pytest.raises(spice.SimulationError):
        spice.nodesets("vvdda#branch = -1.78e-03\n")


def test_operating_point_of_a_transient_deck_starts_it_there(tmp_path):
    deck = ("* divider\nv1 top 0 pwl(0 3 1u 3 1.001u 0)\nr1 top mid 2k\nr2 mid 0 1k\nc1 mid 0 1p\n"
            ".tran 1n 2u\n.save v(mid)\n.control\nrun\nwrdata divider.data v(mid)\n.endc\n.end\n")
    path = spice.operating_point(deck, tmp_path, "start")
    assert "tran" not in (tmp_path / "start.sp").read_text()
    found = dict(line.split("=") for line in path.read_text().splitlines())
    assert set(found) == {".nodeset v(top)", ".nodeset v(mid)"}
    assert float(found[".nodeset v(mid)"]) == pytest.approx(1.0, rel=1e-6)
    assert float(found[".nodeset v(top)"]) == pytest.approx(3.0, rel=1e-6)
