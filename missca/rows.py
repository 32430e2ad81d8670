import os
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import array, measure, neighbours, ramp, spice

# the sequencer's phases in counts
AUTO_ZERO, RELEASE, PRESET, RESET_WINDOW, TRANSFER, SIGNAL_WINDOW, READOUT = 100, 10, 10, 224, 100, 1248, 60
ROW = AUTO_ZERO + RELEASE + PRESET + RESET_WINDOW + TRANSFER + SIGNAL_WINDOW + READOUT
ROWS = 2
LEVELS = (0, 512, 1000)
PROBES = ["v(ramp_far)", "v(vbf)", "v(vdda,ramp)"]


@dataclass
class Row:
    """Times of one row of the sequencer from its start: end of auto-zero, and release and end of both windows."""

    start: float

    def at(self, counts):
        return self.start + counts * measure.COUNT

    @property
    def auto_zero_end(self):
        return self.at(AUTO_ZERO)

    @property
    def preset(self):
        return self.at(AUTO_ZERO + RELEASE)

    @property
    def reset_release(self):
        return self.at(AUTO_ZERO + RELEASE + PRESET)

    @property
    def reset_end(self):
        return self.reset_release + RESET_WINDOW * measure.COUNT

    @property
    def signal_release(self):
        return self.reset_end + TRANSFER * measure.COUNT

    @property
    def signal_end(self):
        return self.signal_release + SIGNAL_WINDOW * measure.COUNT

    @property
    def end(self):
        return self.signal_end + READOUT * measure.COUNT


def rows(count=ROWS):
    return [Row(index * ROW * measure.COUNT) for index in range(count)]


def plan(rest, vddl, trim, count=ROWS):
    """Controls of rows back to back: the ramp runs in both windows and is reset everywhere else, its reset
    level at rest through auto-zero and release and 64 lsb below from the preset to the end of the readout."""
    reset, az, vrst = [(0, vddl)], [], []
    for row in rows(count):
        reset += [(row.reset_release, 0), (row.reset_end, vddl), (row.signal_release, 0), (row.signal_end, vddl)]
        az += [(row.start, vddl), (row.auto_zero_end, 0)]
        vrst += [(row.start, rest), (row.preset, ramp.start_level(rest))]
    return array.Controls(az=az, reset=reset, hold=reset, vrst=vrst, trim=trim)


def code(times, far, row, level):
    """CDS code of a column auto-zeroed on the line's level at the end of the row's auto-zero, for a pixel level
    lsb below its reset: crossing counts in the signal window less those in the reset window, unquantised."""
    rest = float(numpy.interp(row.auto_zero_end, times, far))
    counts = []
    for release, end, rise in ((row.reset_release, row.reset_end, 0.0), (row.signal_release, row.signal_end, level * measure.LSB)):
        if times[-1] < end:
            raise measure.MeasurementError(f"the run ends at {times[-1]:g} s, before the window ending {end:g} s")
        crossing = measure.crossing(times, far, rest + rise, "rise", after=release)
        if crossing > end:
            raise measure.MeasurementError(f"the line does not rise {rise:g} V inside the window from {release:g} s")
        counts.append((crossing - release) / measure.COUNT)
    return counts[1] - counts[0]


def steps(times, far, levels=LEVELS):
    """{level: (first row's code, second row's code)} over the given pixel levels in lsb."""
    times, far = measure.finite(times, "times"), measure.finite(far, "ramp line")
    first, second = rows()
    return {level: (code(times, far, first, level), code(times, far, second, level)) for level in levels}


def worst_step(found):
    """Largest magnitude of the second row's code less the first's, and the level where it stands."""
    levels = list(found)
    magnitude, index = measure.worst_magnitude([second - first for first, second in found.values()])
    return magnitude, levels[index]


def run(prepared, trim, name="rows"):
    """The ramp generator, bias and control shifters under two rows, loaded as in the array: times, far end
    of the ramp line, VBF, and the follower's current source from VDDA to the ramp line."""
    vddl, rest = array.corner("vddl", 1.2), array.conditions()["ramp_rest"]
    stop = rows()[-1].signal_end
    spice.run(ramp.deck(prepared.copy, plan(rest, vddl, trim), stop, PROBES, vddl, name), prepared.folder, name)
    table = numpy.array(spice.read_table(Path(prepared.folder) / f"{name}.data", 2 * len(PROBES)))
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/rows")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    bench = array.Prepared(folder, neighbours.prepared(folder))
    trim, tried = ramp.search(bench)
    print(f"trim_code = {trim}")
    print(f"trim_slope_mv_per_us = {tried[trim] * 1e-3:.6g}")

    times, far, bias, source = run(bench, trim)
    first, second = rows()
    found = steps(times, far)
    for level, (first_code, second_code) in found.items():
        print(f"code_first_{level} = {first_code:.6g}")
        print(f"code_second_{level} = {second_code:.6g}")
        print(f"step_{level}_lsb = {second_code - first_code:.4g}")
    # the history that a row carries into the next: the line and VBF at the end of auto-zero
    levels = lambda wave: numpy.interp([first.auto_zero_end, second.auto_zero_end], times, wave)
    print(f"rest_step_mv = {numpy.diff(levels(far))[0] * 1e3:.4g}")
    print(f"vbf_step_mv = {numpy.diff(levels(bias))[0] * 1e3:.4g}")
    # the follower's current source is tightest at the top of the ramp
    print(f"source_vsd_min_v = {numpy.min(source):.4g}")
    print(f"step_lsb = {worst_step(found)[0]:.4g}")


if __name__ == "__main__":
    main()
