import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import spice

MODEL = ["model/ramp_model.sv", "model/summing_node.sv", "model/comparator_model.sv", "model/ground_model.sv",
         "model/column_model.sv"]
LOGIC = ["rtl/gray_counter.sv", "rtl/capture.sv", "rtl/readout.sv", "rtl/sequencer.sv", "rtl/calibration.sv",
         "rtl/missca_logic.sv"]
BENCH = "benches/logic_bench.sv"
# typed-in ramp figures: the model's package of parameters, one file for each case set of the testbench
RAMPS = {"typical": "tests/cases/model_typical.svh", "slow": "tests/cases/model_slow.svh",
         "fast": "tests/cases/model_fast.svh"}
SUMMARY = re.compile(r"summary: checks (\d+) failures (\d+) unknown_outputs (\d+)")
MINUTES = 5


PHASES = ("AUTO_ZERO", "RELEASE", "PRESET", "RESET_WINDOW", "TRANSFER", "SIGNAL_WINDOW", "READOUT")
WINDOWS = ("RESET_WINDOW", "SIGNAL_WINDOW")


class BenchError(RuntimeError):
    pass


def row_counts(text):
    """Counts of a normal row and of its two windows, from the sequencer's phase lengths."""
    lengths = {}
    for phase in PHASES:
        found = re.findall(rf"^\s*localparam int {phase}_COUNTS\s*=\s*(\d+);", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the sequencer gives {len(found)} lengths of {phase.lower().replace('_', ' ')}")
        lengths[phase] = int(found[0])
    return sum(lengths.values()), sum(lengths[phase] for phase in WINDOWS)


def parse(text):
    """Checks, failed checks and unknown outputs from the testbench's output; any other line is an error."""
    summary = None
    failed = unknown = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if summary is not None:
            raise BenchError(f"output after the summary: {line!r}")
        match = SUMMARY.fullmatch(line.strip())
        if match:
            summary = [int(group) for group in match.groups()]
        elif line.startswith("FAIL "):
            failed += 1
        elif line.startswith("UNKNOWN "):
            unknown += 1
        elif not line.startswith("case "):
            raise BenchError(f"unparsed line: {line!r}")
    if summary is None:
        raise BenchError("the testbench printed no summary")
    checks, failures, unknown_outputs = summary
    if checks == 0:
        raise BenchError("the testbench ran no check")
    if failures != failed or unknown_outputs != unknown:
        raise BenchError(f"the summary counts {failures} failures and {unknown_outputs} unknown outputs, "
                         f"the lines {failed} and {unknown}")
    return {"checks": checks, "failures": failures, "unknown_outputs": unknown_outputs}


def tools():
    missing = [name for name in ("iverilog", "vvp") if shutil.which(name) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")


def compile_bench(folder, ramp, logic=LOGIC):
    """The testbench with the model under one ramp's parameters; any diagnostic of the compiler is an error."""
    output = Path(folder) / f"logic_bench_{ramp}.vvp"
    sources = [RAMPS[ramp], *MODEL, *logic, BENCH]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_bench", "-o", str(output),
                           *[str(spice.ROOT / source) for source in sources]],
                          capture_output=True, text=True, timeout=MINUTES * 60)
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise BenchError(f"iverilog for the {ramp} ramp:\n{done.stdout}{done.stderr}")
    return output


def run_bench(program, ramp):
    try:
        done = subprocess.run(["vvp", "-n", str(program), f"+ramp={ramp}"], capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the {ramp} ramp's run took over {MINUTES} minutes") from error
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"vvp for the {ramp} ramp ended with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def bench(folder):
    tools()
    totals = {"checks": 0, "failures": 0, "unknown_outputs": 0}
    for ramp in RAMPS:
        text = run_bench(compile_bench(folder, ramp), ramp)
        (Path(folder) / f"logic_bench_{ramp}.log").write_text(text)
        for line in text.splitlines():
            if line.startswith(("FAIL ", "UNKNOWN ")):
                print(f"{ramp}: {line}", file=sys.stderr)
        for name, value in parse(text).items():
            totals[name] += value
    return totals


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            figures = bench(folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                figures = bench(scratch)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"logic bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
