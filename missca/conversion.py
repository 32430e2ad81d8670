import argparse
import os
import sys
from pathlib import Path

from . import array, measure, neighbours, ramp, window

MID_SCALE = 0.5
QUIET_RESET = window.QUIET * measure.LSB
# pixel steps of the recorded sweep, from a few millivolts to 10 mV below the top of the range
SWEEP = (0.005, 0.11, 0.22, 0.33, 0.44, 0.55, 0.66, 0.77, 0.88, 0.99)
SWEEP_MISS = 2.0


def prepared(folder):
    """Neighbour copy checked, trim found on the transistor ramp, full-length ramp and pixel transfer."""
    bench = array.Prepared(Path(folder), neighbours.prepared(folder))
    bench.trim, tried = ramp.search(bench)
    print(f"trim_code = {bench.trim}")
    print(f"trim_slope_mv_per_us = {tried[bench.trim] * 1e-3:.6g}")
    bench.full = ramp.full(bench, bench.trim)
    gates, levels = window.pixel_transfer(bench)
    bench.pixel = window.Pixel(gates, levels, array.conditions()["fd_reset"])
    return bench


def checked(result, name):
    """The result, once every window has read the full-length ramp's count at its crossing within the limit."""
    stray = window.strays(result)
    if stray:
        sys.exit(f"{name}: " + ", ".join(f"the {label} window reads {counts:.3g} counts off the full-length ramp"
                                         for label, counts in stray.items())
                 + f" at its crossing, beyond {window.FOLLOW_LIMIT} counts, so its preset count is not that ramp's")
    return result


def quiet(step):
    return window.Conversion(step, QUIET_RESET, step + QUIET_RESET)


def edge_code(result):
    """The code from the victim's edge times, before the count quantises it."""
    span = lambda label: result[f"edge_{label}"] - result[f"zero_{label}"]
    return (span("signal") - span("reset")) / measure.COUNT


def follow_worst(results):
    return measure.worst_magnitude([counts for result in results for counts in result["follow"].values()])[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/conversion")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = prepared(folder)
    dark = checked(window.simulate(bench, quiet(0.0), "dark"), "dark")
    plan = window.windows(bench, quiet(MID_SCALE), "middle")
    middle = checked(window.simulate(bench, quiet(MID_SCALE), "middle", plan=plan), "middle")
    # the same pair behind a previous row; its windows are not held to the full-length ramp, because the line's
    # history from that row is what it measures
    behind = window.simulate(bench, quiet(MID_SCALE), "previous", plan=plan, previous=window.previous_row(bench.full))
    errors = [result["code"] - result["expected"] for result in (dark, middle, behind)]
    print(f"code = {middle['code']}")
    print(f"expected_code = {middle['expected']:.6g}")
    print(f"edge_code = {edge_code(middle):.6g}")
    print(f"dark_code = {dark['code']}")
    print(f"dark_edge_code = {edge_code(dark):.6g}")
    print(f"follow_counts = {follow_worst([dark, middle]):.4g}")
    print(f"offset_lsb = {dark['code'] - dark['expected']:.6g}")
    print(f"previous_code = {behind['code']}")
    print(f"previous_expected_code = {behind['expected']:.6g}")
    print(f"previous_edge_code = {edge_code(behind):.6g}")
    print(f"previous_follow_counts = {follow_worst([behind]):.4g}")
    print(f"previous_step_lsb = {edge_code(behind) - edge_code(middle):.4g}")
    print(f"previous_error_lsb = {abs(errors[-1]):.6g}")
    print(f"error_lsb = {measure.worst_magnitude(errors)[0]:.6g}")


def sweep(folder, steps):
    """Conversions at typical across the range, outside sign-off; a window that strays still stops the run."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = prepared(folder)
    rows = []
    for index, step in enumerate(steps):
        result = checked(window.simulate(bench, quiet(step), f"sweep_{index}"), f"sweep_{index}")
        error = result["code"] - result["expected"]
        rows.append(f"| {step * 1e3:.0f} | {result['expected']:.2f} | {result['code']} | {error:+.2f} | {edge_code(result):.2f} | "
                    f"{follow_worst([result]):.3f} | {'miss' if abs(error) > SWEEP_MISS else 'met'} |")
        print(rows[-1], flush=True)
    table = ["| Input (mV) | Expected | Code | Error (LSB) | Edge code | Window (counts) | Within 2 LSB |",
             "|---|---|---|---|---|---|---|", *rows]
    (folder / "sweep.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true")
    parser.add_argument("--steps", type=float, nargs="+", default=SWEEP, help="pixel steps of the sweep, volts")
    parser.add_argument("--folder", default="build/sweep", help="run folder of the sweep")
    arguments = parser.parse_args()
    if arguments.sweep:
        sweep(Path(arguments.folder).resolve(), arguments.steps)
    else:
        main()
