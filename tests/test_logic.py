import re
import subprocess

import pytest

from missca import logic, spice

BENCH = spice.ROOT / "build/logic/capture_tb.vvp"

SUMMARY = """case calibration: trim 32 full scale 1021.03 counts; nearest code 32 at 1021.03
FAIL one_volt: code 1019 over_range 0, expected 1021.03
UNKNOWN trim: xxxxxx after reset
FAIL zero: code 1 over_range 0
summary: checks 29 failures 2 unknown_outputs 1
"""


def test_capture_logic_bench_passes():
    done = subprocess.run(["vvp", "-n", str(BENCH)], capture_output=True, text=True, timeout=120)
    result = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert result, done.stdout + done.stderr
    assert int(result[1]) > 0 and int(result[2]) == 0, done.stdout
    assert done.returncode == 0


def test_summary_known_answer():
    assert logic.parse(SUMMARY) == {"checks": 29, "failures": 2, "unknown_outputs": 1}


def test_summary_clean():
    assert logic.parse("summary: checks 6 failures 0 unknown_outputs 0\n") == {"checks": 6, "failures": 0,
                                                                                "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("summary: checks 29 failures 2 unknown_outputs 1\n", ""),
    SUMMARY.replace("failures 2", "failures two"),
    SUMMARY + "summary: checks 29 failures 2 unknown_outputs 1\n",
    SUMMARY.replace("case calibration", "warning: calibration"),
    SUMMARY.replace("failures 2", "failures 1"),
    SUMMARY.replace("unknown_outputs 1", "unknown_outputs 0"),
    "summary: checks 0 failures 0 unknown_outputs 0\n",
])
def test_garbled_or_missing_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text)


def test_reset_test_counts_unknown_outputs(tmp_path):
    program = logic.compile_bench(tmp_path, "typical", logic=["tests/cases/logic_unreset.sv"])
    text = logic.run_bench(program, "none")
    assert logic.parse(text) == {"checks": 3, "failures": 3, "unknown_outputs": 3}
    assert re.findall(r"(?m)^UNKNOWN (\w+):", text) == ["trim", "result", "plate_reference_n"]
    assert re.findall(r"(?m)^FAIL (\w+):", text) == ["reset_plate", "reset_values", "ramp_case"]


def sequencer_with(tmp_path, old, new):
    text = (spice.ROOT / "rtl/sequencer.sv").read_text()
    assert text.count(old) == 1
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(old, new))
    return [str(path) if source == "rtl/sequencer.sv" else source for source in logic.LOGIC]


def test_plate_switches_one_clock_apart_fail(tmp_path):
    sources = sequencer_with(tmp_path, "PLATE_BREAK_COUNTS        = 2;", "PLATE_BREAK_COUNTS        = 1;")
    text = logic.run_bench(logic.compile_bench(tmp_path, "fast", logic=sources), "fast")
    assert logic.parse(text)["failures"] == 3
    assert re.findall(r"(?m)^FAIL (\w+):", text) == ["plate_supply_on_after_az", "plate_supply_off_after_release",
                                                     "plate_reference_on_after_supply_off"]


def test_plate_switches_swapped_after_the_release_fail(tmp_path):
    sources = sequencer_with(tmp_path, "remaining_next <= 11'(RELEASE_COUNTS - 1 - PLATE_BREAK_COUNTS);",
                             "remaining_next <= 11'(RELEASE_COUNTS - 1 - 3 * PLATE_BREAK_COUNTS);")
    text = logic.run_bench(logic.compile_bench(tmp_path, "fast", logic=sources), "fast")
    assert "FAIL plate_break_before_make:" in text
    # the odd column's model refuses a plate shorted from VDDA to VREF, so the bench's output does not parse
    with pytest.raises(logic.BenchError, match="both plate switches on"):
        logic.parse(text)


def test_row_length_from_the_sequencer():
    assert logic.row_counts((spice.ROOT / "rtl/sequencer.sv").read_text()) == (1752, 1472)
    with pytest.raises(logic.BenchError, match="release"):
        logic.row_counts("localparam int AUTO_ZERO_COUNTS = 100;\n")


def test_power_bench_row_follows_the_sequencer():
    """The power bench averages over one row and steps its pixel inside the transfer, which follows the reset window."""
    text = (spice.ROOT / "rtl/sequencer.sv").read_text()
    row, _ = logic.row_counts(text)
    length = lambda phase: int(re.search(rf"localparam int {phase}_COUNTS\s*=\s*(\d+);", text)[1])
    transfer = sum(length(phase) for phase in logic.PHASES[:4])
    deck = (spice.ROOT / "benches/power.sp").read_text()
    ends = re.findall(r"(?:^\.tran 2n |to=)\{row_start\+([\d.]+)u\}", deck, re.M)
    assert len(ends) == 5 and {float(end) for end in ends} == {row * 0.01}
    steps = re.findall(r"^vfd fd_source 0 pwl\(0 \{fd_reset\} \{row_start\+([\d.]+)u\} \{fd_reset\} "
                       r"\{row_start\+([\d.]+)u\}", deck, re.M)
    assert len(steps) == 1
    assert transfer * 0.01 < float(steps[0][0]) < float(steps[0][1]) < (transfer + length("TRANSFER")) * 0.01


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module missca_logic (input logic clock\nendmodule\n")
    with pytest.raises(logic.BenchError):
        logic.compile_bench(tmp_path, "typical", logic=[str(broken)])


def test_crash_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_bench(tmp_path / "missing.vvp", "typical")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None if name == "vvp" else "/usr/bin/" + name)
    with pytest.raises(logic.BenchError, match="vvp"):
        logic.tools()
