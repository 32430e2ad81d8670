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
    assert logic.parse(text) == {"checks": 2, "failures": 2, "unknown_outputs": 2}
    assert re.findall(r"(?m)^UNKNOWN (\w+):", text) == ["trim", "result"]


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
