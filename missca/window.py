import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import array, measure, ramp, spice

AUTO_ZERO_END = 1.0e-6
QUIET_SHIFT = 1.05e-6
RESET_RELEASE = 1.2e-6
TRANSFER = 2.6e-6
# the ramp waits below both crossings through the transfer and is preset once the pixel has settled
SIGNAL_PRESET = 3.4e-6
SIGNAL_RELEASE = 3.6e-6
WINDOW = 128 * measure.COUNT
RUN_IN = 64
LOAD_AFTER = 50e-9
QUIET = 200
# the window's ramp must reach this far above its start when the full-length ramp says it will
FOLLOW = 40 * measure.LSB


def pixel_transfer(folder, copy):
    """Column line level against the pixel's gate, for the bench to set its pixel steps in lsb."""
    lines = ["* pixel transfer", *array.includes(copy), "vvddpix vddpix 0 {vdd}", "vfd fd 0 {fd_reset}",
             "isink vddpix vbn 5u", "xsink_master vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1",
             "xpixel fd pix vddpix 0 vbn pixel", ".dc vfd {fd_reset-1.4} {fd_reset} 10m",
             ".control", "run", "wrdata pixel.data v(pix)", ".endc", ".end"]
    spice.run("\n".join(lines), folder, "pixel_transfer")
    rows = numpy.array(spice.read_table(Path(folder) / "pixel.data", 2))
    return rows[:, 0], rows[:, 1]


class Pixel:
    def __init__(self, gates, levels, reset):
        self.gates, self.levels, self.reset = gates, levels, reset
        self.rest = float(numpy.interp(reset, gates, levels))

    def gate_for_step(self, step):
        """The gate level that moves the column line down by step volts from its reset level."""
        target = self.rest - step
        if not self.levels[0] <= target <= self.levels[-1]:
            raise measure.MeasurementError(f"the pixel cannot step {step:g} V")
        return float(numpy.interp(target, self.levels, self.gates))


@dataclass
class Window:
    """One conversion window: the ramp starts at an integrator level, released at a time, with the
    counter loaded at a clock edge so that it reads as if the ramp had run from the start of the row."""

    start: float
    release: float
    load: float
    preset: int
    zero: float


def plan_window(start, release, shift):
    """Move the release so that the count that the full-length ramp would show falls on the clock grid."""
    zero = release - shift
    grid = array.CLOCK_PHASE + round((zero - array.CLOCK_PHASE) / measure.COUNT) * measure.COUNT
    release += grid - zero
    steps = math.ceil((release + LOAD_AFTER - grid) / measure.COUNT)
    return Window(start, release, grid + steps * measure.COUNT, steps, grid)


@dataclass
class Conversion:
    """A CDS pair: the victim's pixel step, and the neighbours' steps in the reset and signal windows, in volts."""

    victim: float
    neighbours_reset: float
    neighbours_signal: float


def windows(folder, copy, trim, full, pixel_step, name):
    """Reset window at the full ramp's own start; signal window 64 lsb below the victim's crossing."""
    reset = plan_window(full.start, RESET_RELEASE, 0.0)
    start = full.integrator_at_ramp(full.rest + pixel_step) - RUN_IN * measure.LSB
    shift, trajectory = ramp.window_shift(folder, copy, trim, full, start, f"{name}_window_ramp")
    return reset, plan_window(start, SIGNAL_RELEASE, shift), trajectory


def deck(copy, full, pixel, conversion, trim, vddl, neighbours_flip, reset, signal, with_logic):
    rest = array.conditions()["ramp_rest"]
    stop = signal.release + WINDOW
    control = [(0, vddl), (reset.release, 0), (reset.release + WINDOW, vddl), (signal.release, 0), (stop, vddl)]
    plan = array.Controls(az=[(0, vddl), (AUTO_ZERO_END, 0)], reset=control, hold=control,
                          vrst=[(0, rest), (ramp.PRESET, reset.start), (SIGNAL_PRESET, signal.start)], trim=trim)
    victim_fd = [(0, pixel.reset), (TRANSFER, pixel.gate_for_step(conversion.victim))]
    neighbour_fd = [(0, pixel.reset), (QUIET_SHIFT, pixel.gate_for_step(conversion.neighbours_reset)),
                    (TRANSFER, pixel.gate_for_step(conversion.neighbours_signal))]
    logic = array.Logic(reset_n=[(0, 0), (reset.release - 50e-9, vddl)],
                        enable=[(0, 0), (reset.load - 5e-9, vddl)],
                        load=[(0, 0), (reset.load - 7e-9, vddl), (reset.load + 3e-9, 0),
                              (signal.load - 7e-9, vddl), (signal.load + 3e-9, 0)],
                        phase=[(0, 0), (TRANSFER, vddl)],
                        presets=[(0, reset.preset), (reset.load + 3e-9, signal.preset)])
    read = stop - 20e-9
    lines = ["* victim column at the far end of the rail with its 255 neighbours", *array.includes(copy),
             *array.shared_blocks(plan, vddl), *array.far_end(), *array.columns(victim_fd, neighbour_fd),
             *array.logic(logic, vddl) * with_logic, f".tran 2n {stop:.12g}", *array.result_measures(read) * with_logic,
             f".meas tran pixel_rest find v(pix_victim) at={AUTO_ZERO_END:.12g}",
             f".meas tran pixel_reset find v(pix_victim) at={reset.release + WINDOW / 2:.12g}",
             f".meas tran pixel_signal find v(pix_victim) at={signal.release + WINDOW / 2:.12g}",
             f".meas tran edge_reset when v(cmp_victim)={{vddl/2}} rise=1 from={reset.release:.12g}",
             f".meas tran edge_signal when v(cmp_victim)={{vddl/2}} rise=1 from={signal.release:.12g}",
             *[f".meas tran neighbours_signal when v(cmp_neighbours)={{vddl/2}} rise=1 from={signal.release:.12g}"] * neighbours_flip,
             f".meas tran follow when v(xramp.integrator)={signal.start + FOLLOW:.9g} rise=1 from={signal.release:.12g}",
             ".end"]
    return "\n".join(lines)


def simulate(folder, copy, full, pixel, conversion, trim, name, neighbours_flip=False, with_logic=True):
    """Run one CDS pair; return the code, the expected code from the full ramp, and the edge times."""
    vddl = array.corner("vddl", 1.2)
    reset, signal, trajectory = windows(folder, copy, trim, full, conversion.victim, name)
    text = deck(copy, full, pixel, conversion, trim, vddl, neighbours_flip, reset, signal, with_logic)
    link = Path(folder) / "capture_cosim.vvp"
    if not link.exists():
        link.symlink_to(array.LOGIC)
    text = text.replace(str(array.LOGIC), "./capture_cosim.vvp")
    found = spice.figures(spice.run(text, folder, name, minutes=20))
    code = None
    if with_logic:
        code = measure.bits_to_code([found[f"level_result{bit}"] for bit in range(array.RESULT_BITS)], vddl)
        flags = [measure.bits_to_code([found[f"level_{flag}"]], vddl, signed=False) for flag in ("over_range", "reset_valid", "signal_valid")]
        if flags != [0, 1, 1]:
            raise measure.MeasurementError(f"{name}: over-range {flags[0]}, reset valid {flags[1]}, signal valid {flags[2]}")
    rest = found["pixel_rest"]
    expected = (full.ramp_time(full.rest + rest - found["pixel_signal"]) - full.ramp_time(full.rest + rest - found["pixel_reset"])) / measure.COUNT
    followed = found["follow"] - (signal.release + measure.time_at_level(*trajectory, signal.start + FOLLOW))
    return {"code": code, "expected": expected, "edge_reset": found["edge_reset"], "edge_signal": found["edge_signal"],
            "neighbours_signal": found.get("neighbours_signal"), "follow_counts": followed / measure.COUNT,
            "zero_reset": reset.zero, "zero_signal": signal.zero}
