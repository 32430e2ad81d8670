from pathlib import Path

import numpy

from . import array, measure, spice

TARGET = 97.65625e3
HOLD_END = 1.0e-6
PRESET = 1.1e-6
RELEASE = 1.2e-6
TRIAL = 2.2e-6
FULL = 1300 * measure.COUNT
RUN_IN = 64


def controls(rest, start, release, stop, vddl, trim):
    steps = [(0, vddl), (release, 0), (stop, vddl)]
    return array.Controls(az=[(0, 0)], reset=steps, hold=steps, vrst=[(0, rest), (PRESET, start)], trim=trim)


def deck(copy, plan, stop, probes, vddl, name, pixels=(), victim_odd=False):
    lines = ["* ramp generator with its line and the input networks of 256 columns", *array.includes(copy),
             *array.shared_blocks(plan, vddl), *array.far_end(), *array.ramp_load(*pixels, victim_odd=victim_odd),
             f".tran 2n {stop:.12g}",
             ".control", "run", f"wrdata {name}.data {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines)


def start_level(rest):
    return rest - RUN_IN * measure.LSB


def history(prepared, plan, stop, name, pixels=(), victim_odd=False):
    """The ramp-only deck under a given control plan, with the column lines' steps where given: times, far end
    of the ramp line, integrator."""
    vddl = array.corner("vddl", 1.2)
    spice.run(deck(prepared.copy, plan, stop, ["v(ramp_far)", "v(xramp.integrator)"], vddl, name, pixels, victim_odd),
              prepared.folder, name)
    rows = numpy.array(spice.read_table(Path(prepared.folder) / f"{name}.data", 4))
    return rows[:, 0], rows[:, 1], rows[:, 3]


def run(prepared, trim, stop, name):
    vddl, rest = array.corner("vddl", 1.2), array.conditions()["ramp_rest"]
    return history(prepared, controls(rest, start_level(rest), RELEASE, RELEASE + stop, vddl, trim), RELEASE + stop, name)


def slope(times, ramp):
    """Mean slope of the ramp line from 0.3 us after the release to the end of a trial."""
    start, stop = RELEASE + 0.3e-6, RELEASE + TRIAL - 0.05e-6
    levels = numpy.interp([start, stop], times, ramp)
    return (levels[1] - levels[0]) / (stop - start)


def search(prepared):
    """Six-step binary search of the trim code on the transistor ramp, then the nearer of the result and
    its upper neighbour. Returns the code and the slopes tried."""
    tried = {}

    def trial(code):
        if code not in tried:
            times, ramp, _ = run(prepared, code, TRIAL, f"trim_{code}")
            tried[code] = slope(times, ramp)
        return tried[code]

    code = 0
    for bit in range(5, -1, -1):
        if trial(code | 1 << bit) <= TARGET:
            code |= 1 << bit
    if code < 63 and abs(trial(code + 1) - TARGET) < abs(trial(code) - TARGET):
        code += 1
    return code, tried


class FullRamp:
    """A full-length ramp at one trim code: when the integrator and the far end of the line reach a level,
    counted from the release of the ramp."""

    def __init__(self, times, ramp, integrator, vrst):
        self.vrst = vrst
        self.rest = float(numpy.interp(HOLD_END, times, ramp))
        self.start = float(numpy.interp(RELEASE - 10e-9, times, integrator))
        running = times >= RELEASE
        self.times, self.ramp, self.integrator = times[running] - RELEASE, ramp[running], integrator[running]

    def integrator_time(self, level):
        return measure.time_at_level(self.times, self.integrator, level)

    def ramp_time(self, level):
        return measure.time_at_level(self.times, self.ramp, level)

    def rise_time(self, rise):
        """When the far end of the line stands rise volts above its level during auto-zero."""
        return self.ramp_time(self.rest + rise)

    def integrator_at_ramp(self, level):
        return float(numpy.interp(self.ramp_time(level), self.times, self.integrator))


def full(prepared, trim):
    return FullRamp(*run(prepared, trim, FULL, "ramp_full"), start_level(array.conditions()["ramp_rest"]))
