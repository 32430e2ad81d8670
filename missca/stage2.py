import os
import sys
from pathlib import Path

import numpy

from . import measure, spice

AUTO_ZERO_END = 1.0e-6
RAMP_START = 1.2e-6
# the last window falls after the output has reached the clamp, which can take 80 counts with the gate-capacitance band limit
AFTER_EDGE = (2, 8, 32, 56, 96)
WINDOW = 8


def step(times, cmp, supply, ground, ramp, vddl):
    """Stage 2 step: static supply and ground current over counts -64 to -48 of the crossing against
    8-count windows 2, 8, 32, 56 and 96 counts after the output edge; the worst share in percent."""
    rest = float(numpy.interp(AUTO_ZERO_END, times, ramp))
    crossing = measure.crossing(times, ramp, rest, "rise", after=RAMP_START)
    edge = measure.crossing(times, cmp, vddl / 2, "rise", after=RAMP_START)
    count = measure.COUNT
    worst, figures = 0.0, {}
    for name, current in (("supply", supply), ("ground", ground)):
        static = measure.window_average(times, current, crossing - 64 * count, crossing - 48 * count)
        after = [measure.window_average(times, current, edge + start * count, edge + (start + WINDOW) * count)
                 for start in AFTER_EDGE]
        figures[f"{name}_static_ua"] = abs(static) * 1e6
        worst = max(worst, measure.step_percent(static, after))
    figures["step_pct"] = worst
    figures["delay_ns"] = (edge - crossing) * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = numpy.array(spice.read_table(folder / "stage2.data", 8))
    times = rows[:, 0]
    if not (numpy.allclose(rows[:, 2], times) and numpy.allclose(rows[:, 4], times) and numpy.allclose(rows[:, 6], times)):
        sys.exit("stage2.data: the columns do not share one time axis")
    figures = step(times, rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7], float(os.environ.get("SIGNOFF_VDDL", 1.2)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
