import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import array, measure, ramp, spice

AUTO_ZERO_END = 1.0e-6
QUIET_SHIFT = 1.05e-6
# the line and the follower's bias settle for 200 ns after the reset preset, as after the signal preset
RESET_RELEASE = 1.3e-6
COUNTS = 128
TRANSFER = 2.6e-6
# the ramp waits below both crossings through the transfer and is preset once the pixel has settled
SIGNAL_PRESET = 3.4e-6
SIGNAL_RELEASE = 3.6e-6
WINDOW = COUNTS * measure.COUNT
RUN_IN = ramp.RUN_IN
LOAD_AFTER = 50e-9
QUIET = 200
# every converted window must reach its crossing level at the full-length ramp's count within this
FOLLOW_LIMIT = 0.1
# a plan whose own ramp-only run puts each crossing this close to the full ramp's count is kept
PRESET_TOLERANCE = 0.01
PLAN_RUNS = 3
# a previous row ends as the sequencer ends one: its ramp reaches the top of a full signal window and falls at the
# readout, 60 counts before the measured row's auto-zero
SIGNAL_COUNTS = 1248
READOUT = 60 * measure.COUNT
PREVIOUS_RELEASE = 100e-9


@dataclass
class Phases:
    """Nominal times of the phases after the reset window, and the end of the signal window."""

    transfer: float
    signal_preset: float
    signal_release: float
    stop: float


def phases(counts=COUNTS):
    """Phase times for windows of a given length: the transfer, signal preset and signal release keep their
    distances from the end of the reset window."""
    later = (counts - COUNTS) * measure.COUNT
    return Phases(TRANSFER + later, SIGNAL_PRESET + later, SIGNAL_RELEASE + later, SIGNAL_RELEASE + later + counts * measure.COUNT)


def pixel_transfer(prepared):
    """Column line level against the pixel's gate, for the bench to set its pixel steps in lsb."""
    lines = ["* pixel transfer", *array.includes(prepared.copy), "vvddpix vddpix 0 {vdd}", "vfd fd 0 {fd_reset}",
             "isink vddpix vbn 5u", "xsink_master vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1",
             "vaz az 0 {vdd}", "xpixel fd pix vddpix 0 vbn az pixel", ".dc vfd {fd_reset-1.6} {fd_reset+0.2} 10m",
             ".control", "run", "wrdata pixel.data v(pix)", ".endc", ".end"]
    spice.run("\n".join(lines), prepared.folder, "pixel_transfer")
    rows = numpy.array(spice.read_table(Path(prepared.folder) / "pixel.data", 2))
    return rows[:, 0], rows[:, 1]


class Pixel:
    def __init__(self, gates, levels, reset):
        self.gates, self.levels, self.reset = gates, levels, reset
        self.rest = float(numpy.interp(reset, gates, levels))

    def gate_for_step(self, step):
        """The gate level that moves the column line down by step volts from its reset level, or up where step
        is negative."""
        target = self.rest - step
        if not self.levels[0] <= target <= self.levels[-1]:
            raise measure.MeasurementError(f"the pixel cannot step {step:g} V")
        return float(numpy.interp(target, self.levels, self.gates))


@dataclass
class Window:
    """One conversion window of length counts: the ramp starts at a reset level, released at a time, with the
    counter loaded at a clock edge so that it reads as if the ramp had run from the start of the row (zero)."""

    start: float
    release: float
    load: float
    preset: int
    zero: float
    length: int = COUNTS

    @property
    def end(self):
        return self.release + self.length * measure.COUNT


def plan_window(start, release, shift, length=COUNTS):
    """Move the release so that the count that the full-length ramp would show falls on the clock grid."""
    zero = release - shift
    grid = array.CLOCK_PHASE + round((zero - array.CLOCK_PHASE) / measure.COUNT) * measure.COUNT
    release += grid - zero
    steps = math.ceil((release + LOAD_AFTER - grid) / measure.COUNT)
    return Window(start, release, grid + steps * measure.COUNT, steps, grid, length)


@dataclass
class Previous:
    """The end of a row before the measured one. Its ramp runs one window from the integrator level where a full
    signal window stands 128 counts before its end, so that it falls from the full level at the readout; the
    measured row follows lead seconds after the start of the deck."""

    start: float

    @property
    def fall(self):
        return PREVIOUS_RELEASE + COUNTS * measure.COUNT

    @property
    def lead(self):
        return self.fall + READOUT


def previous_row(full):
    """A previous row from the full-length ramp at the bench's trim code."""
    time = (SIGNAL_COUNTS - COUNTS) * measure.COUNT
    if not full.times[0] <= time <= full.times[-1]:
        raise measure.MeasurementError(f"the full-length ramp ends at {full.times[-1]:g} s, before a full signal window")
    return Previous(float(numpy.interp(time, full.times, full.integrator)))


def moved(steps, lead):
    """(time, level) steps that start lead seconds later, holding their first level until then."""
    if not lead:
        return steps
    return [(0, steps[0][1])] + [(time + lead, level) for time, level in steps]


def after_previous(plan, previous, vddl):
    """A control plan behind a previous row. Auto-zero stays closed through the previous row, so that every
    column input starts from the operating point; the ramp line carries the previous row's history all the same."""
    lead = previous.lead
    running = [(0, vddl), (PREVIOUS_RELEASE, 0), (previous.fall, vddl)]
    later = lambda steps: steps and [(time + lead, level) for time, level in steps]
    rest = array.conditions()["ramp_rest"]
    return array.Controls(az=moved(plan.az, lead), reset=running + later(plan.reset), hold=running + later(plan.hold),
                          vrst=[(0, previous.start), (PREVIOUS_RELEASE + 20e-9, ramp.start_level(rest))] + later(plan.vrst),
                          trim=plan.trim, plate_supply=plan.plate_supply and moved(plan.plate_supply, lead),
                          plate_reference=plan.plate_reference and moved(plan.plate_reference, lead))


@dataclass
class Conversion:
    """A CDS pair: the victim's pixel step, and the neighbours' steps in the reset and signal windows, in volts.
    odd_signal, where given, is the odd neighbours' own step in the signal window."""

    victim: float
    neighbours_reset: float
    neighbours_signal: float
    victim_odd: bool = False
    odd_signal: float = None


@dataclass
class Line:
    """The far end of the ramp line over a run, and its level at the end of auto-zero."""

    times: numpy.ndarray
    levels: numpy.ndarray

    def __post_init__(self):
        self.rest = float(numpy.interp(AUTO_ZERO_END, self.times, self.levels))

    def time_at_rise(self, rise, window):
        """When the line first stands rise volts above its rest level inside a window."""
        time = measure.crossing(self.times, self.levels, self.rest + rise, "rise", after=window.release)
        if time > window.end:
            raise measure.MeasurementError(f"the line does not rise {rise:g} V inside the window from {window.release:g} s")
        return time


def preset_error(line, full, window, rise):
    """Counts that the window's counter reads, less the full-length ramp's, where the line has risen by rise."""
    return (line.time_at_rise(rise, window) - window.zero - full.rise_time(rise)) / measure.COUNT


def control_plan(reset, signal, trim, vddl, held=False):
    """AZ, ramp reset, hold, plate and reset levels of a CDS pair, alike in the array and in its ramp-only run.
    With held, every plate stays on VREF, so that odd and even columns cross together."""
    rest = array.conditions()["ramp_rest"]
    plates = {"plate_supply": [(0, 0), (AUTO_ZERO_END + 20e-9, vddl)],
              "plate_reference": [(0, vddl), (AUTO_ZERO_END + 40e-9, 0)]}
    control = [(0, vddl), (reset.release, 0), (reset.end, vddl), (signal.release, 0), (signal.end, vddl)]
    return array.Controls(az=[(0, vddl), (AUTO_ZERO_END, 0)], reset=control, hold=control,
                          vrst=[(0, rest), (ramp.PRESET, reset.start), (phases(reset.length).signal_preset, signal.start)],
                          trim=trim, **({} if held else plates))


def column_lines(conversion, rest, counts=COUNTS):
    """Column line levels of the victim and of the neighbours through a CDS pair, as (time, level) steps."""
    transfer = phases(counts).transfer
    victim = [(0, rest), (transfer, rest - conversion.victim)]
    neighbours = [(0, rest), (QUIET_SHIFT, rest - conversion.neighbours_reset), (transfer, rest - conversion.neighbours_signal)]
    return victim, neighbours


def windows(prepared, conversion, name, counts=COUNTS, later=0.0):
    """Reset window from the full ramp's own start level, signal window 64 lsb below the victim's crossing,
    each counts long. An odd victim crosses later volts further up the same ramp, and its counts are preset there.

    The follower's bias recovers from a preset step with a time constant of microseconds, so the far end of
    the line carries each window's history. The counts are preset from a ramp-only run under the array's
    own control plan, with the column lines stepping as in the array, at the level where the victim will cross.
    The plan is run again until each window reads the full-length ramp's count there."""
    vddl, full = array.corner("vddl", 1.2), prepared.full
    pixel_step = conversion.victim
    rises = (later, pixel_step + later)
    starts = (full.vrst, full.integrator_at_ramp(full.rest + pixel_step) - RUN_IN * measure.LSB)
    nominal = (RESET_RELEASE, phases(counts).signal_release)
    shifts = (0.0, full.rise_time(pixel_step) - RUN_IN * measure.COUNT)
    for _ in range(PLAN_RUNS):
        planned = [plan_window(start, release, shift, counts) for start, release, shift in zip(starts, nominal, shifts)]
        times, far, _ = ramp.history(prepared, control_plan(*planned, prepared.trim, vddl), planned[1].end,
                                     f"{name}_history", column_lines(conversion, prepared.pixel.rest, counts))
        line = Line(times, far)
        errors = [preset_error(line, full, window, rise) for window, rise in zip(planned, rises)]
        if max(abs(error) for error in errors) <= PRESET_TOLERANCE:
            return planned, line
        shifts = [shift - error * measure.COUNT for shift, error in zip(shifts, errors)]
    raise measure.MeasurementError(f"{name}: the window presets still miss the full-length ramp by "
                                   f"{', '.join(f'{error:.3g}' for error in errors)} counts after {PLAN_RUNS} runs")


PROBES = ["ramp_far", "pix_victim", "cmp_victim", "cmp_even", "cmp_odd", "xvictim.inp,xvictim.inn"]
INPUT = PROBES[-1]
# an odd victim's plate step is read against an even victim's input at this time, after SW2 has closed and
# before the ramp's preset
PLATE_AFTER = ramp.PRESET - 5e-9
# the input's gain from the ramp line is read over this part of the reset window, before any crossing
GAIN_FROM, GAIN_TO = 8, 40


def input_gain(times, far, difference, reset):
    """Gain of the victim's input difference from the far end of the ramp line, early in the reset window."""
    span = numpy.array([reset.release + GAIN_FROM * measure.COUNT, reset.release + GAIN_TO * measure.COUNT])
    gain = numpy.ptp(numpy.interp(span, times, difference)) / numpy.ptp(numpy.interp(span, times, far))
    if not numpy.isfinite(gain) or gain <= 0:
        raise measure.MeasurementError(f"the victim's input follows the ramp line at a gain of {gain:g}")
    return float(gain)


def first_odd(prepared, conversion, plan):
    """An odd victim's first run under the even victim's plan, whose inputs later_crossing compares."""
    return simulate(prepared, conversion, "odd_shift", with_logic=False, plan=plan, later=0.0)


def later_crossing(even, odd):
    """Ramp volts by which an odd victim crosses after an even one at the same input and plan: the difference of
    their inputs once the plates have switched, over the odd input's gain. The release of auto-zero steps both
    inputs alike, so it drops out."""
    return (even["input_after"] - odd["input_after"]) / odd["input_gain"]


def clock_file(name):
    return f"{name}_clock.text"


def deck(prepared, conversion, vddl, reset, signal, with_logic, name, held=False, max_step=None, until=None, start=None,
         previous=None):
    """The array deck of one CDS pair. With held, the neighbours' timing-shift switches are held so that every
    column crosses together; max_step bounds the time step. A run without the logic may stop until seconds after
    the signal window's release, once the edges that it measures are past. start is a file of .nodeset lines.
    With previous, the pair follows the end of a previous row and every time of the pair moves by its lead."""
    if until is not None and with_logic:
        raise ValueError("a run with the capture logic runs to the end of its signal window")
    lead = previous.lead if previous else 0.0
    stop = lead + (signal.end if until is None else min(signal.end, signal.release + until))
    transfer = phases(reset.length).transfer
    plan = control_plan(reset, signal, prepared.trim, vddl, held)
    if previous:
        plan = after_previous(plan, previous, vddl)
    pixel = prepared.pixel
    victim_fd = moved([(0, pixel.reset), (transfer, pixel.gate_for_step(conversion.victim))], lead)
    neighbours = lambda signal: moved([(0, pixel.reset), (QUIET_SHIFT, pixel.gate_for_step(conversion.neighbours_reset)),
                                       (transfer, pixel.gate_for_step(signal))], lead)
    neighbour_fd = neighbours(conversion.neighbours_signal)
    odd_fd = None if conversion.odd_signal is None else neighbours(conversion.odd_signal)
    logic = array.Logic(reset_n=moved([(0, 0), (reset.release - 50e-9, vddl)], lead),
                        enable=moved([(0, 0), (reset.load - 5e-9, vddl)], lead),
                        load=moved([(0, 0), (reset.load - 7e-9, vddl), (reset.load + 3e-9, 0),
                                    (signal.load - 7e-9, vddl), (signal.load + 3e-9, 0)], lead),
                        phase=moved([(0, 0), (transfer, vddl)], lead),
                        presets=[(0, reset.preset), (lead + reset.load + 3e-9, signal.preset)])
    probes = [f"v({node})" for node in PROBES]
    # measures go in the control block: with .meas lines as well, ngspice -b runs the transient twice
    lines = ["* victim column at the far end of the rail with its 255 neighbours", *array.includes(prepared.copy),
             *array.shared_blocks(plan, vddl), *array.far_end(),
             *array.columns(victim_fd, neighbour_fd, conversion.victim_odd, odd_fd),
             *array.logic(logic, vddl, clock_file(name)) * with_logic, *[f".include {start}"] * (start is not None),
             f".tran 2n {stop:.12g}" + (f" 0 {max_step:.12g}" if max_step else ""),
             f".save {' '.join(probes + array.result_probes() * with_logic)}", ".control", "run",
             *array.result_measures(stop - 20e-9) * with_logic, f"wrdata {name}.data {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines)


def neighbour_leads(conversion, reset, signal):
    """Volts by which the neighbours cross before the victim, in each window whose ramp passes their crossing."""
    leads = {"reset": -conversion.neighbours_reset, "signal": conversion.victim - conversion.neighbours_signal}
    spans = {"reset": reset, "signal": signal}
    return {label: lead for label, lead in leads.items()
            if -(spans[label].length - RUN_IN) * measure.LSB < lead < RUN_IN * measure.LSB}


def analysed(waves, full, line, reset, signal, vddl, leads=None, later=0.0):
    """Crossings, edges, expected code and each window's count error at its crossing, from the array's waveforms.

    The victim crosses where the line has risen as far above its auto-zero level as the pixel has fallen.
    In a window where the neighbours cross (leads: volts before the victim, negative after it), the array's line
    is compared with its ramp-only run no later than the first of the two crossings, because the neighbours'
    kick is what the interference bench measures; their edge there is kept too. An odd victim crosses later
    volts further up the ramp (later_crossing)."""
    leads = leads or {}
    times = waves["times"]
    far, pixel, victim = (waves[name] for name in PROBES[:3])
    array_line = Line(times, far)
    pixel_rest = float(numpy.interp(AUTO_ZERO_END, times, pixel))
    plate = later
    result = {"zero_reset": reset.zero, "zero_signal": signal.zero, "follow": {}, "later": later,
              "input_after": float(numpy.interp(PLATE_AFTER, times, waves[INPUT])),
              "input_gain": input_gain(times, far, waves[INPUT], reset)}
    for label, window in (("reset", reset), ("signal", signal)):
        crossing = measure.crossing(times, far + pixel, array_line.rest + pixel_rest + plate, "rise", after=window.release)
        if crossing > window.end:
            raise measure.MeasurementError(f"the victim does not cross inside the {label} window")
        rise = pixel_rest - float(numpy.interp(crossing, times, pixel)) + plate
        checked_rise = min(rise, rise - leads[label]) if label in leads else rise
        followed = (array_line.time_at_rise(checked_rise, window) - line.time_at_rise(checked_rise, window)) / measure.COUNT
        result["follow"][label] = preset_error(line, full, window, rise) + followed
        result[f"rise_{label}"] = rise
        result[f"crossing_{label}"] = crossing
        result[f"edge_{label}"] = edge(times, victim, vddl, window, f"the victim's {label}")
        if label in leads:
            result[f"neighbours_{label}"] = edge(times, waves["cmp_even"], vddl, window, f"the neighbours' {label}")
            try:
                result[f"odd_neighbours_{label}"] = edge(times, waves["cmp_odd"], vddl, window, "")
            except measure.MeasurementError:
                pass
    result["expected"] = (full.rise_time(result["rise_signal"]) - full.rise_time(result["rise_reset"])) / measure.COUNT
    return result


def edge(times, output, vddl, window, what):
    time = measure.crossing(times, output, vddl / 2, "rise", after=window.release)
    if time > window.end:
        raise measure.MeasurementError(f"{what} edge comes after its window")
    return time


def strays(result):
    """The windows whose count at the crossing strays from the full-length ramp's by more than the limit."""
    return {label: counts for label, counts in result["follow"].items()
            if not numpy.isfinite(counts) or abs(counts) > FOLLOW_LIMIT}


def read_waves(path):
    rows = numpy.array(spice.read_table(path, 2 * len(PROBES)))
    return {"times": rows[:, 0]} | {name: rows[:, 2 * index + 1] for index, name in enumerate(PROBES)}


def flags_accepted(over_range, under_range, reset_valid, signal_valid, saturation=False):
    """Both captures must be valid and neither window may open on a high comparator; a code past full scale is
    accepted only where the saturation code is."""
    return reset_valid == 1 and signal_valid == 1 and under_range == 0 and (over_range == 0 or saturation)


def operating_point(prepared, conversion, vddl, reset, signal, held, previous=None):
    """The nodeset file of the array decks that share this one's circuit and levels at time zero: the victim's
    parity, the plates held or switched, whether a previous row comes first (its ramp then starts near the top),
    and the trim code, pixels and controls of the prepared array. The first deck of each kind runs the operating point; the
    others wait for it."""
    kind = ("odd" if conversion.victim_odd else "even") + ("_held" if held else "") + ("_previous" if previous else "")
    with prepared.lock:
        if kind not in prepared.starts:
            text = deck(prepared, conversion, vddl, reset, signal, False, f"start_{kind}", held, previous=previous)
            prepared.starts[kind] = spice.operating_point(text, prepared.folder, f"start_{kind}").name
    return prepared.starts[kind]


def simulate(prepared, conversion, name, neighbours_flip=False, with_logic=True, saturation=False, plan=None, held=False,
             max_step=None, later=None, until=None, previous=None):
    """Run one CDS pair in the array; return the code, the expected code from the full ramp, edges and window errors.
    With saturation, a code past full scale reads as the readout's saturation code, as at the column's output.
    A plan from windows() is used as given; without one, the pair plans its own. held, max_step, until and previous
    go to deck(). The windows are planned as for a first row, so that a previous row's history shows in the code."""
    vddl = array.corner("vddl", 1.2)
    folder = prepared.folder
    (reset, signal), line = plan or windows(prepared, conversion, name)
    start = operating_point(prepared, conversion, vddl, reset, signal, held, previous)
    text = deck(prepared, conversion, vddl, reset, signal, with_logic, name, held, max_step, until, start, previous)
    link = Path(folder) / "capture_cosim.vvp"
    if not link.exists():
        link.symlink_to(array.LOGIC)
    text = text.replace(str(array.LOGIC), "./capture_cosim.vvp")
    if with_logic:
        (Path(folder) / clock_file(name)).write_text(array.clock_vector(signal.end + (previous.lead if previous else 0.0)))
    found = spice.figures(spice.run(text, folder, name, minutes=20))
    code = None
    if with_logic:
        code = measure.bits_to_code([found[f"level_result{bit}"] for bit in range(array.RESULT_BITS)], vddl)
        flags = [measure.bits_to_code([found[f"level_{flag}"]], vddl, signed=False) for flag in array.RESULTS[array.RESULT_BITS:]]
        if not flags_accepted(*flags, saturation):
            raise measure.MeasurementError(f"{name}: over-range {flags[0]}, under-range {flags[1]}, reset valid {flags[2]}, "
                                           f"signal valid {flags[3]}")
    leads = neighbour_leads(conversion, reset, signal) if neighbours_flip else None
    if conversion.victim_odd and later is None:
        raise measure.MeasurementError(f"{name}: an odd victim needs the later crossing of its plate step")
    waves = read_waves(Path(folder) / f"{name}.data")
    if previous:
        waves["times"] = waves["times"] - previous.lead
    return analysed(waves, prepared.full, line, reset, signal, vddl, leads, later or 0.0) | {"code": code}
