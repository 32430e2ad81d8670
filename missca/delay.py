import os
from pathlib import Path

import numpy

from . import measure, spice

AUTO_ZERO_END = 1.0e-6
RAMP_START = 1.2e-6


def crossing_and_edge(times, difference, cmp, vddl):
    """The crossing, where the comparator's input difference returns to what auto-zero stored, and the edge."""
    stored = numpy.interp(AUTO_ZERO_END, times, difference)
    crossing = measure.crossing(times, difference - stored, 0.0, "rise", after=RAMP_START)
    edge = measure.crossing(times, cmp, vddl / 2, "rise", after=RAMP_START)
    return crossing, edge


def difference(times, bottom, top, vddl):
    """Comparator delays at both ends of the range and their difference, in ns, with the run-in in counts."""
    figures = {}
    for name, (inputs, cmp) in (("bottom", bottom), ("top", top)):
        crossing, edge = crossing_and_edge(times, inputs, cmp, vddl)
        figures[f"delay_{name}_ns"] = (edge - crossing) * 1e9
        figures[f"runin_{name}_counts"] = (crossing - RAMP_START) / measure.COUNT
    figures["difference_ns"] = abs(figures["delay_top_ns"] - figures["delay_bottom_ns"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = numpy.array(spice.read_table(folder / "delay.data", 8))
    figures = difference(rows[:, 0], (rows[:, 1], rows[:, 3]), (rows[:, 5], rows[:, 7]), float(os.environ.get("SIGNOFF_VDDL", 1.2)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
