import dataclasses
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import array, conversion, delay, linearity, measure, neighbours, ramp, spice, window
from .neighbours import capture_load

AGREEMENT = (0.005, 0.25, 0.5, 0.75, 0.99)
DAC_CODES = (0, 1, 2, 4, 8, 16, 32)
BOW_CODES = (0, 32, 63)
ODD_COUNTS = 224
# the searched code's full ramp also sets the conversions' windows, so it covers the whole range with margin
FULL_RISE = 1.25
FULL_LIMIT = 2000
# the fit covers the rise that a conversion and a calibration trial use, run-in included
BOW_RISE = 1.15
FIT_START = 200e-9
RATES = (0.6, 0.8, 1.0, 1.25, 1.6)
RATE_STEP = 20e-9
# input rate in V/ns to which the delay fit is referred, about that of a nominal ramp at the comparator
RATE_NOMINAL = 40e-6
# a last column keeps its ramp at the preset level, so that the comparator's input shows what the release
# of auto-zero left on it, and whether that drifts over a row
HELD_UNTIL = 6.0e-6
HELD_FROM = ramp.PRESET + 0.2e-6
GROUND_LEAD = 16
# columns whose ramp falls back this far (ns) ahead of the first run's edge, finest where the edge is lost at tt
LEADS = (*range(0, 42, 2), *range(44, 84, 4))
REVERSAL_EDGE = 10e-9
REVERSAL_SPAN = 2.0e-6
REVERSAL_AFTER = 0.4e-6
# quiet neighbours cross at least this far behind the victim, beyond its comparator delay
QUIET_LEAST = 64
PER_CODE = 16
SWEEP_LOW, SWEEP_HIGH = -8, 1040
# ngspice runs at once; the six array conversions take most of the bench's time
WORKERS = 3
SOURCES = ["model/model_bench.sv", "model/ramp_model.sv", "model/summing_node.sv", "model/ground_model.sv",
           "model/comparator_model.sv", "model/column_model.sv", "rtl/gray_counter.sv", "rtl/capture.sv", "rtl/readout.sv"]


def full_counts(code, slope=None):
    """Length of a full ramp, so that even the slow corner's ramp rises past BOW_RISE, or from a measured slope."""
    fixed = 1700 - 8 * code
    if slope is None:
        return fixed
    return max(fixed, min(FULL_LIMIT, math.ceil(FULL_RISE / (slope * measure.COUNT))))


def dac(slopes):
    """Slope at code 0 and the slope that each bit adds alone, from {code: slope}."""
    base = slopes[0]
    return base, [slopes[1 << bit] - base for bit in range(6)]


def dac_slope(base, bits, code):
    return base + sum(weight for bit, weight in enumerate(bits) if code >> bit & 1)


def follower(times, far, rest):
    """Far end of the line held through the follower, as shift + gain * vrst, from the rest and preset levels."""
    held_rest = float(numpy.interp(ramp.HOLD_END, times, far))
    held_preset = float(numpy.interp(ramp.RELEASE - 10e-9, times, far))
    gain = (held_rest - held_preset) / (rest - ramp.start_level(rest))
    return held_rest - gain * rest, gain, held_preset


def bow(times, far, held_preset):
    """Cubic fit of the rise of the far end after the release, up to BOW_RISE, re-expanded about its own start
    (the lag): rise = u + bow2 u^2 + bow3 u^3 with u = slope (t - lag), t in ns and levels in volts."""
    elapsed, rise = (times - ramp.RELEASE) * 1e9, far - held_preset
    if rise[-1] < 0.5:
        raise measure.MeasurementError(f"the full ramp rises only {rise[-1]:.3g} V")
    top = min(BOW_RISE, float(rise[-1]))
    inside = (elapsed >= FIT_START * 1e9) & (rise <= top)
    inside &= numpy.cumsum(~inside & (elapsed >= FIT_START * 1e9)) == 0
    if numpy.count_nonzero(inside) < 50:
        raise measure.MeasurementError("too few points of the full ramp to fit")
    fit = numpy.polynomial.Polynomial.fit(elapsed[inside], rise[inside], 3).convert()
    residual = float(numpy.max(numpy.abs(fit(elapsed[inside]) - rise[inside])))
    guess = -fit.coef[0] / fit.coef[1]
    roots = [root.real for root in fit.roots() if abs(root.imag) < 1e-9]
    lag = min(roots, key=lambda root: abs(root - guess))
    slope = fit.deriv(1)(lag)
    return {"slope": float(slope), "bow2": float(fit.deriv(2)(lag) / 2 / slope ** 2),
            "bow3": float(fit.coef[3] / slope ** 3), "lag": float(lag), "residual_lsb": residual / measure.LSB}


def neighbour_deck(title, copy, controls, vddl):
    """The shared blocks, lines and rails with the neighbours' copies on one pixel level, for block runs of test
    columns at the far end."""
    odd, even = array.copies()
    return [f"* {title}", *array.includes(copy), *array.shared_blocks(controls, vddl), *array.far_end(),
            "isink vdda vbn_pad 5u", "xsink_master vbn_pad vbn_pad 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1",
            "xvbn_line vbn_pad vbn line", "cvbn vbn_pad 0 1p",
            "vfd fd_source 0 {fd_reset}", "rfd fd_source fd 1k",
            f"xpixel_odd fd pix_odd vddpix gnda_far vbn az_far pixel_x{odd}",
            f"xpixel_even fd pix_even vddpix gnda_far vbn az_far pixel_x{even}",
            "xodd pix_odd ramp_far vref_far vbp_far vbpc_far vcl_far az_far cmp_odd vdda_far "
            f"gnda_far vddl_far gndl_far {array.plates(True)} column_x{odd}",
            "xeven pix_even ramp_far vref_far vbp_far vbpc_far vcl_far az_far cmp_even vdda_far "
            f"gnda_far vddl_far gndl_far {array.plates(False)} column_x{even}",
            capture_load("cmp_odd", odd), capture_load("cmp_even", even)]


def comparator_deck(copy, rest, trim, vddl):
    """Columns at the far end of the array's lines and rails. Each of the first has its own bench ramp at one
    rate; the last shares the ramp line, held by the generator at the trim code, with the neighbours' copies, so
    that what the release of auto-zero leaves on it includes the line's kick from every column and the odd
    columns' plate step. The test columns are even."""
    start = rest - ramp.RUN_IN * measure.LSB
    stop = stop_time()
    controls = array.Controls(az=[(0, vddl), (delay.AUTO_ZERO_END, 0)], reset=[(0, vddl)], hold=[(0, vddl)],
                              vrst=[(0, array.conditions()["ramp_rest"]), (ramp.PRESET, ramp.start_level(array.conditions()["ramp_rest"]))],
                              trim=trim, plate_supply=[(0, 0), (delay.AUTO_ZERO_END + 20e-9, vddl)],
                              plate_reference=[(0, vddl), (delay.AUTO_ZERO_END + 40e-9, 0)])
    lines = neighbour_deck("comparator delay against the input's rate, at the bottom of the range", copy, controls, vddl)
    probes = []
    for index, factor in enumerate(RATES):
        slope = ramp.TARGET * factor
        top = start + slope * (stop - ramp.RELEASE)
        # the bench's ramp stands in for the generator here, through the buffer's output resistance and the line
        lines += [f"vramp{index} ramp{index}_source 0 pwl(0 {rest:.9g} {ramp.PRESET:.9g} {rest:.9g} "
                  f"{ramp.PRESET + 1e-9:.9g} {start:.9g} {ramp.RELEASE:.9g} {start:.9g} {stop:.9g} {top:.9g})",
                  f"rramp{index} ramp{index}_source ramp{index} 300",
                  f"xline{index} ramp{index} ramp_far{index} line ohm=28 farad=141f"]
    for index in range(len(RATES) + 1):
        line = f"ramp_far{index}" if index < len(RATES) else "ramp_far"
        lines += [f"xpixel{index} fd pix{index} vddpix gnda_far vbn az_far pixel",
                  f"xtest{index} pix{index} {line} vref_far vbp_far vbpc_far vcl_far az_far cmp{index} "
                  f"vdda_far gnda_far vddl_far gndl_far {array.plates(False)} column",
                  capture_load(f"cmp{index}")]
        probes += [f"v(xtest{index}.inp,xtest{index}.inn)", f"v(cmp{index})", f"v({line})"]
    lines += [f".tran 2n {stop:.9g}", ".control", "run", f"wrdata comparator.data {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines)


def reversal_deck(copy, rest, vddl, falls, stop):
    """Even columns at the far end of the array's lines and rails, beside the neighbours' copies as in the
    comparator run, each on its own bench ramp at the nominal rate from the preset level. The first ramp keeps
    rising; each of the others falls back to the preset level at its time in falls, within REVERSAL_EDGE, as the
    generator's ramp does at the end of a window. The copies load the bias and control lines as the array does,
    without which the edge came 21 ns later with one test column than with 31 at tt."""
    start = rest - ramp.RUN_IN * measure.LSB
    controls = array.Controls(az=[(0, vddl), (delay.AUTO_ZERO_END, 0)], reset=[(0, vddl)], hold=[(0, vddl)],
                              vrst=[(0, rest)], plate_supply=[(0, 0), (delay.AUTO_ZERO_END + 20e-9, vddl)],
                              plate_reference=[(0, vddl), (delay.AUTO_ZERO_END + 40e-9, 0)])
    lines = neighbour_deck("comparator edges with the ramp falling back after the crossing", copy, controls, vddl)
    probes = []
    for index, fall in enumerate([None, *falls]):
        points = [(0, rest), (ramp.PRESET, rest), (ramp.PRESET + 1e-9, start), (ramp.RELEASE, start)]
        if fall is None:
            points.append((stop, start + ramp.TARGET * (stop - ramp.RELEASE)))
        else:
            points += [(fall, start + ramp.TARGET * (fall - ramp.RELEASE)), (fall + REVERSAL_EDGE, start), (stop, start)]
        lines += [f"vramp{index} ramp{index}_source 0 pwl({' '.join(f'{time:.12g} {level:.9g}' for time, level in points)})",
                  f"rramp{index} ramp{index}_source ramp{index} 300",
                  f"xline{index} ramp{index} ramp_far{index} line ohm=28 farad=141f",
                  f"xpixel{index} fd pix{index} vddpix gnda_far vbn az_far pixel",
                  f"xtest{index} pix{index} ramp_far{index} vref_far vbp_far vbpc_far vcl_far az_far cmp{index} "
                  f"vdda_far gnda_far vddl_far gndl_far {array.plates(False)} column",
                  capture_load(f"cmp{index}")]
        probes += [f"v(xtest{index}.inp,xtest{index}.inn)", f"v(cmp{index})"]
    lines += [f".tran 1n {stop:.9g}", ".control", "run", f"wrdata reversal.data {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines)


def late_edge(times, cmp, vddl):
    """(edge, fall) of the output through half the supply after the ramp's release, or None where it stays low."""
    try:
        edge = measure.crossing(times, cmp, vddl / 2, "rise", after=delay.RAMP_START)
    except measure.MeasurementError:
        return None
    return edge, measure.crossing(times, cmp, vddl / 2, "fall", after=edge)


def reversal_time(leads, delivered):
    """The comparator's reversal time: the longest lead of its due edge over the ramp falling back that still
    lets the edge through, midway between the longest lead delivered and the shortest one lost."""
    if len(leads) != len(delivered) or not numpy.all(numpy.isfinite(leads)):
        raise measure.MeasurementError("the reversal runs need one finite lead for each column")
    kept = [lead for lead, through in zip(leads, delivered) if through]
    lost = [lead for lead, through in zip(leads, delivered) if not through]
    if not kept or not lost:
        raise measure.MeasurementError(f"the reversal runs deliver {len(kept)} of {len(leads)} edges, so no lead "
                                       "between them is bracketed")
    if max(kept) >= min(lost):
        raise measure.MeasurementError(f"an edge {min(lost):.3g} ns ahead of the input's return is lost while one "
                                       f"{max(kept):.3g} ns ahead comes")
    return (max(kept) + min(lost)) / 2


def fall_delay(falls, outputs):
    """The longest time from the ramp falling back to the output's fall, over the late edges delivered, in ns."""
    delays = [output - fall for fall, output in zip(falls, outputs)]
    if not delays or len(falls) != len(outputs) or not numpy.all(numpy.isfinite(delays)) or min(delays) <= 0:
        raise measure.MeasurementError("each delivered edge must fall after its ramp fell back")
    return float(max(delays))


def reversal(prepared, rest):
    """Reversal time and fall delay in ns at the nominal ramp rate. A first run, whose one ramp keeps rising, places
    the falls of a second LEADS ahead of its edge; the second run's own rising column gives the due time against
    which the leads count, since 30 more columns on the shared lines moved the edge by 10 ns at tt. The model's
    ramp falls back at once, so both figures count from the start of the fall."""
    vddl = array.corner("vddl", 1.2)
    stop = ramp.RELEASE + REVERSAL_SPAN
    spice.run(reversal_deck(prepared.copy, rest, vddl, [], stop), prepared.folder, "reversal_reference")
    rows = numpy.array(spice.read_table(Path(prepared.folder) / "reversal.data", 4))
    _, due = delay.crossing_and_edge(rows[:, 0], rows[:, 1], rows[:, 3], vddl)
    falls = [due - lead * 1e-9 for lead in LEADS]
    spice.run(reversal_deck(prepared.copy, rest, vddl, falls, max(falls) + REVERSAL_AFTER), prepared.folder, "reversal")
    rows = numpy.array(spice.read_table(Path(prepared.folder) / "reversal.data", 4 * (len(falls) + 1)))
    times = rows[:, 0]
    _, due = delay.crossing_and_edge(times, rows[:, 1], rows[:, 3], vddl)
    found = [late_edge(times, rows[:, 4 * index + 3], vddl) for index in range(1, len(falls) + 1)]
    leads = [(due - fall) * 1e9 for fall in falls]
    late = [(fall * 1e9, edge[1] * 1e9) for lead, fall, edge in zip(leads, falls, found) if edge is not None and lead > 0]
    return reversal_time(leads, [edge is not None for edge in found]), fall_delay(*zip(*late))


def stop_time():
    return max(ramp.RELEASE + ramp.RUN_IN * measure.LSB / (ramp.TARGET * min(RATES)) + 1.0e-6, HELD_UNTIL)


def delays(times, columns, vddl):
    """(input rate in V/ns, delay in ns, ramp rate in V/ns) for each column: (difference, cmp, far end)."""
    found = []
    for difference, cmp, far in columns:
        crossing, edge = delay.crossing_and_edge(times, difference, cmp, vddl)
        around = numpy.interp([crossing - RATE_STEP, crossing + RATE_STEP], times, difference)
        line = numpy.interp([crossing - RATE_STEP, crossing + RATE_STEP], times, far)
        found.append(((around[1] - around[0]) / (2 * RATE_STEP) * 1e-9, (edge - crossing) * 1e9,
                      (line[1] - line[0]) / (2 * RATE_STEP) * 1e-9))
    return found


def delay_fit(found):
    """delay = nominal * (rate / RATE_NOMINAL) ** -exponent, least squares in logarithms; returns the delay at
    the nominal rate (ns), the exponent and the largest residual (ns)."""
    rates = numpy.array([rate for rate, _, _ in found])
    measured = numpy.array([delay_ns for _, delay_ns, _ in found])
    if rates.size < 2 or numpy.any(rates <= 0) or numpy.any(measured <= 0) or numpy.ptp(rates) == 0:
        raise measure.MeasurementError("the delay fit needs two or more distinct positive rates and delays")
    slope, intercept = numpy.polyfit(numpy.log(rates / RATE_NOMINAL), numpy.log(measured), 1)
    fitted = numpy.exp(intercept) * (rates / RATE_NOMINAL) ** slope
    return float(numpy.exp(intercept)), float(-slope), float(numpy.max(numpy.abs(fitted - measured)))


def release_step(times, difference, far, attenuation):
    """What the release of auto-zero leaves on the comparator's input, less the ramp's own share, averaged once
    the preset step has settled; returns the step and its spread over the run in volts."""
    stored = numpy.interp(delay.AUTO_ZERO_END, times, difference)
    line = numpy.interp(delay.AUTO_ZERO_END, times, far)
    after = times >= HELD_FROM
    if numpy.count_nonzero(after) < 20:
        raise measure.MeasurementError("too few points after the preset step")
    left = difference[after] - stored - attenuation * (far[after] - line)
    return float(numpy.mean(left)), float(numpy.ptp(left))


def comparator(prepared, rest, trim):
    """Delays against the input's rate, the attenuation from the ramp to the input, and the release step."""
    vddl = array.corner("vddl", 1.2)
    spice.run(comparator_deck(prepared.copy, rest, trim, vddl), prepared.folder, "comparator")
    rows = numpy.array(spice.read_table(Path(prepared.folder) / "comparator.data", 6 * (len(RATES) + 1)))
    columns = [(rows[:, 6 * index + 1], rows[:, 6 * index + 3], rows[:, 6 * index + 5]) for index in range(len(RATES))]
    found = delays(rows[:, 0], columns, vddl)
    attenuation = float(numpy.mean([rate / line for rate, _, line in found]))
    held = len(RATES)
    return found, attenuation, release_step(rows[:, 0], rows[:, 6 * held + 1], rows[:, 6 * held + 5], attenuation)


def ground_step(quiet, active, slope):
    """Input-referred step in volts of the sum of ramp and pixel, from the victim's code shift with all
    neighbours flipped ahead of it; a later crossing is a negative step."""
    return -(conversion.edge_code(active) - conversion.edge_code(quiet)) * slope * measure.COUNT


PARAMETERS = """`timescale 1ns / 1ps

// written by the model bench from its block runs at the corner {corner}
package model_parameters;

{lines}

endpackage
"""


def parameters(corner, values):
    lines = [f"    localparam real {name} = {value:.12g};" for name, value in values.items()]
    return PARAMETERS.format(corner=corner, lines="\n".join(lines))


def model_values(rest, shift, gain, base, bits, fits, attenuation, release, nominal, exponent, step, timing_shift,
                 reversal_ns, fall_ns):
    """The figures of the parameter file. fits is {code: bow fit} at four codes, repeats allowed; timing_shift is
    the odd columns' shift in counts; reversal_ns and fall_ns are the comparator's reversal time and fall delay."""
    values = {"NEIGHBOURS": float(neighbours.FACTOR), "VRST_REST": rest, "FOLLOWER_SHIFT": shift, "FOLLOWER_GAIN": gain,
              "SLOPE_CODE0": base}
    values |= {f"SLOPE_BIT{bit}": weight for bit, weight in enumerate(bits)}
    codes = sorted(fits)
    codes += [codes[-1]] * (4 - len(codes))
    for index, code in enumerate(codes):
        fit = fits[code]
        values[f"FIT_CODE{index}"] = float(code)
        values[f"FIT_SCALE{index}"] = fit["slope"] / dac_slope(base, bits, code)
        values[f"FIT_BOW2_{index}"] = fit["bow2"]
        values[f"FIT_BOW3_{index}"] = fit["bow3"]
        values[f"FIT_LAG{index}"] = fit["lag"]
    values |= {"ATTENUATION": attenuation, "RELEASE_STEP": release, "RATE_NOMINAL": RATE_NOMINAL, "DELAY_NOMINAL": nominal,
               "DELAY_EXPONENT": exponent, "GROUND_STEP_ALL": step, "SHIFT_COUNTS": timing_shift,
               "REVERSAL_TIME": reversal_ns, "FALL_DELAY": fall_ns}
    return values


def compile_model(folder):
    target = Path(folder) / "model_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(target),
                           *[str(spice.ROOT / source) for source in SOURCES]], capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def cds_input(result):
    """The column line's fall between a transistor run's reset and signal crossings, in volts."""
    return result["rise_signal"] - result["rise_reset"]


def odd_conversion(bench, item, name, later):
    """An odd victim's CDS pair, in windows as long as the sequencer's reset window so that its later crossing,
    later volts up the ramp, falls inside them."""
    plan = window.windows(bench, item, name, ODD_COUNTS, later)
    return window.simulate(bench, item, name, saturation=True, plan=plan, later=later)


def run_model(folder, trim, inputs, name, quiet=False, odd=False):
    """Codes, edge codes and reset edges of the model at the given inputs (volts below the pixel's reset level), on
    even columns or on odd ones; over-range reads as 1023."""
    folder = Path(folder)
    (folder / f"{name}_inputs.txt").write_text("\n".join(f"{level:.9f}" for level in inputs) + "\n")
    arguments = ["vvp", "-n", "model_bench.vvp", f"+trim={trim}", f"+inputs={name}_inputs.txt"] + ["+quiet"] * quiet
    arguments += ["+odd"] * odd
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise spice.SimulationError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    (folder / "codes.txt").replace(folder / f"{name}_codes.txt")
    return read_codes(folder / f"{name}_codes.txt", inputs)


# input, code, over-range flag, edge code and reset edge: a row of the model bench's codes file
CODE_COLUMNS = 5


def read_codes(path, inputs):
    """Codes, edge codes (from the edge times, before the count quantises them) and reset edges (counts from the
    ramp's release to the edge in the reset window) of the model's columns."""
    rows = spice.read_table(path, CODE_COLUMNS)
    if len(rows) != len(inputs):
        raise measure.MeasurementError(f"{path}: {len(rows)} codes for {len(inputs)} inputs")
    codes, edges, resets = [], [], []
    for (level, code, over, edge, reset), expected in zip(rows, inputs):
        if abs(level - expected) > 1e-8 or over not in (0, 1):
            raise measure.MeasurementError(f"{path}: the row for {expected:.9f} V reads {level}, {code}, {over}")
        codes.append(int(code))
        edges.append(edge)
        resets.append(reset)
    return codes, edges, resets


def sweep_inputs():
    """Evenly spread inputs, PER_CODE a code, interleaved so that each row of the bench spans the range."""
    count = (SWEEP_HIGH - SWEEP_LOW) * PER_CODE
    levels = (SWEEP_LOW + (numpy.arange(count) + 0.5) / PER_CODE) * measure.LSB
    rows = math.ceil(count / 64)
    order = [index for row in range(rows) for index in range(row, count, rows)]
    return [float(levels[index]) for index in order]


def quiet(level, pixel):
    """A conversion whose neighbours cross after the victim's edge: 200 lsb behind where the pixel can step
    that far, or as far as it can near the top of the range at a low supply."""
    reach = pixel.rest - float(numpy.min(pixel.levels)) - 2e-3
    neighbours_signal = min(level + conversion.QUIET_RESET, reach)
    if neighbours_signal - level < QUIET_LEAST * measure.LSB:
        raise measure.MeasurementError(f"the neighbours' pixels reach {reach:.4g} V, too close behind {level:g} V")
    return window.Conversion(level, conversion.QUIET_RESET, neighbours_signal)


CALIBRATION = ["model/ramp_model.sv", "model/summing_node.sv", "model/comparator_model.sv", "model/ground_model.sv",
               "model/column_model.sv", "rtl/gray_counter.sv", "rtl/capture.sv", "rtl/readout.sv", "rtl/sequencer.sv",
               "rtl/calibration.sv", "rtl/missca_logic.sv", "model/calibration_bench.sv"]
CALIBRATED = re.compile(r"^(trim_code|calibration_rows|model_counts) = (\S+)$", re.M)


def calibrate(folder):
    """The start-up calibration (missca_logic) on the model in Icarus: the chosen code, its rows and the model's
    full scale at that code."""
    program = Path(folder) / "calibration_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "calibration_bench", "-o", str(program),
                           str(Path(folder) / "model_parameters.svh"), *[str(spice.ROOT / source) for source in CALIBRATION]],
                          capture_output=True, text=True)
    (Path(folder) / "calibration_iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise spice.SimulationError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True, timeout=600)
    (Path(folder) / "calibration.log").write_text(done.stdout + done.stderr)
    return calibration_result(done.stdout + done.stderr)


def calibration_result(text):
    if "FATAL" in text or re.search(r"\berror\b", text, re.I):
        raise spice.SimulationError(f"the calibration bench failed: {text.strip()[-400:]}")
    found = {name: float(word) for name, word in CALIBRATED.findall(text)}
    if set(found) != {"trim_code", "calibration_rows", "model_counts"}:
        raise measure.MeasurementError(f"the calibration bench printed {sorted(found)}")
    if not (found["trim_code"].is_integer() and 0 <= found["trim_code"] <= 63):
        raise measure.MeasurementError(f"trim code {found['trim_code']:g} is not a 6-bit code")
    return int(found["trim_code"]), int(found["calibration_rows"]), found["model_counts"]


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    link = folder / "capture_cosim.vvp"
    if not link.exists():
        link.symlink_to(array.LOGIC)
    rest = array.conditions()["ramp_rest"]
    bench = array.Prepared(folder, neighbours.prepared(folder))

    with ThreadPoolExecutor(max_workers=WORKERS - 1) as pool:
        def full_run(code, slope=None):
            return ramp.run(bench, code, full_counts(code, slope) * measure.COUNT, f"full_{code}")

        def trial(code):
            times, far, _ = ramp.run(bench, code, ramp.TRIAL, f"dac_{code}")
            return ramp.slope(times, far)

        fulls = {code: pool.submit(full_run, code) for code in BOW_CODES if code < 63}
        pixel_job = pool.submit(window.pixel_transfer, bench)
        held = fulls[32].result()
        rest_far = float(numpy.interp(ramp.HOLD_END, held[0], held[1]))
        trim, tried = ramp.search(bench)
        comparator_job = pool.submit(comparator, bench, rest_far, trim)
        reversal_job = pool.submit(reversal, bench, rest_far)
        trials = {code: pool.submit(trial, code) for code in DAC_CODES if code not in tried}
        for code in {63, trim} - set(fulls):
            fulls[code] = pool.submit(full_run, code, tried.get(code))
        runs = {code: job.result() for code, job in fulls.items()}
        slopes = dict(tried) | {code: job.result() for code, job in trials.items()}
        gates, levels = pixel_job.result()
        found_delays, attenuation, (release, release_spread) = comparator_job.result()
        reversal_ns, fall_ns = reversal_job.result()

    print(f"trim_code = {trim}")
    shift, gain, _ = follower(*runs[trim][:2], rest)
    fits = {code: bow(times, far, follower(times, far, rest)[2]) for code, (times, far, _) in runs.items()}
    base, bits = dac({code: slope * 1e-9 for code, slope in slopes.items()})
    for code, fit in sorted(fits.items()):
        print(f"ramp_slope_{code}_mv_per_us = {fit['slope'] * 1e6:.6g}")
        print(f"ramp_bow2_{code}_per_v = {fit['bow2']:.6g}")
        print(f"ramp_fit_residual_{code}_lsb = {fit['residual_lsb']:.4g}")
    bench.trim, bench.full = trim, ramp.FullRamp(*runs[trim], ramp.start_level(rest))
    bench.pixel = window.Pixel(gates, levels, array.conditions()["fd_reset"])

    conversions = [quiet(level, bench.pixel) for level in AGREEMENT]
    for level, item in zip(AGREEMENT, conversions):
        print(f"quiet_lead_{level * 1e3:.0f}mv_lsb = {(item.neighbours_signal - level) / measure.LSB:.4g}")
    flip = window.Conversion(conversion.MID_SCALE, conversion.QUIET_RESET, conversion.MID_SCALE - GROUND_LEAD * measure.LSB)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # a ramp too slow for the trim range takes the top input past full scale, where both converters saturate
        jobs = [pool.submit(window.simulate, bench, item, f"agreement_{index}", saturation=True)
                for index, item in enumerate(conversions)]
        middle = AGREEMENT.index(conversion.MID_SCALE)
        middle_odd = dataclasses.replace(conversions[middle], victim_odd=True)
        first = window.first_odd(bench, middle_odd, window.windows(bench, middle_odd, "odd_shift", ODD_COUNTS))
        later = window.later_crossing(jobs[middle].result(), first)
        odd_jobs = [pool.submit(odd_conversion, bench, dataclasses.replace(item, victim_odd=True), f"agreement_odd_{index}",
                                later) for index, item in enumerate(conversions)]
        flip_job = pool.submit(window.simulate, bench, flip, "ground", neighbours_flip=True, with_logic=False)
        results = [conversion.checked(job.result(), f"agreement_{index}") for index, job in enumerate(jobs)]
        odd_results = [conversion.checked(job.result(), f"agreement_odd_{index}") for index, job in enumerate(odd_jobs)]
        flipped = conversion.checked(flip_job.result(), "ground")
    timing_shift = later / measure.LSB

    nominal, exponent, residual = delay_fit(found_delays)
    slope = fits[trim]["slope"]
    middle = results[AGREEMENT.index(conversion.MID_SCALE)]
    step = ground_step(middle, flipped, slope * 1e9)
    array_delays = [(result["edge_signal"] - result["crossing_signal"]) * 1e9 for result in results]
    print(f"attenuation = {attenuation:.5g}")
    print(f"delay_exponent = {exponent:.5g}")
    print(f"delay_fit_residual_ns = {residual:.4g}")
    print(f"release_step_mv = {release * 1e3:.5g}")
    print(f"release_spread_uv = {release_spread * 1e6:.4g}")
    print(f"comparator_delay_ns = {nominal * (attenuation * slope / RATE_NOMINAL) ** -exponent:.5g}")
    print(f"array_delay_ns = {numpy.mean(array_delays):.5g}")
    print(f"ground_step_uv = {step * 1e6:.5g}")
    print(f"timing_shift_counts = {timing_shift:.5g}")
    print(f"reversal_time_ns = {reversal_ns:.4g}")
    print(f"fall_delay_ns = {fall_ns:.4g}")

    values = model_values(rest, shift, gain, base, bits, fits, attenuation, release, nominal, exponent, step,
                          timing_shift, reversal_ns, fall_ns)
    (folder / "model_parameters.svh").write_text(parameters(corner, values))
    compile_model(folder)

    # the model converts the column line's own step between the two crossings of each transistor run, so that
    # the pixel model's transfer and its sink's release step stay out of the comparison
    for level, result in zip(AGREEMENT, results):
        print(f"input_{level * 1e3:.0f}mv_mv = {cds_input(result) * 1e3:.6g}")
    model_codes, model_edges, model_resets = run_model(folder, trim, [cds_input(result) for result in results], "agreement",
                                                       quiet=True)
    transistor_codes = [result["code"] for result in results]
    for level, model_code, model_edge, result in zip(AGREEMENT, model_codes, model_edges, results):
        print(f"code_{level * 1e3:.0f}mv_model = {model_code}")
        print(f"edge_code_{level * 1e3:.0f}mv_model = {model_edge:.5g}")
        print(f"code_{level * 1e3:.0f}mv_transistor = {result['code']}")
        print(f"edge_code_{level * 1e3:.0f}mv_transistor = {conversion.edge_code(result):.5g}")
        print(f"expected_code_{level * 1e3:.0f}mv_transistor = {result['expected']:.5g}")
    worst, _ = linearity.agreement(model_codes, transistor_codes)

    # the same inputs on odd columns, whose shift the CDS pair cancels
    odd_codes, odd_edges, odd_resets = run_model(folder, trim, [cds_input(result) for result in odd_results], "agreement_odd",
                                                 quiet=True, odd=True)
    for level, odd_code, odd_edge, result in zip(AGREEMENT, odd_codes, odd_edges, odd_results):
        print(f"code_{level * 1e3:.0f}mv_odd_model = {odd_code}")
        print(f"edge_code_{level * 1e3:.0f}mv_odd_model = {odd_edge:.5g}")
        print(f"code_{level * 1e3:.0f}mv_odd_transistor = {result['code']}")
        print(f"edge_code_{level * 1e3:.0f}mv_odd_transistor = {conversion.edge_code(result):.5g}")
    odd_worst, _ = linearity.agreement(odd_codes, [result["code"] for result in odd_results])
    odd_even, _ = linearity.agreement(odd_codes, model_codes)
    print(f"reset_edge_even_counts = {max(model_resets):.5g}")
    print(f"reset_edge_odd_counts = {max(odd_resets):.5g}")
    print(f"odd_even_model_lsb = {odd_even}")
    print(f"agreement_even_lsb = {worst}")
    print(f"agreement_odd_lsb = {odd_worst}")
    worst = max(worst, odd_worst)

    calibrated, _, calibrated_counts = calibrate(folder)
    print(f"calibrated_trim_code = {calibrated}")
    print(f"calibrated_model_counts = {calibrated_counts:.6g}")
    codes, _, _ = run_model(folder, calibrated, sweep_inputs(), "sweep")
    dnl, dnl_at, inl, inl_at = linearity.peaks(codes)
    print(f"note: DNL and INL by code density over {PER_CODE} evenly spread inputs a code with the neighbours converting "
          f"across the range, INL against the endpoint line through the first and last transitions, at the trim code {calibrated} that "
          f"the start-up calibration chose on the model")
    print(f"dnl_code = {dnl_at}")
    print(f"inl_code = {inl_at}")
    print(f"dnl_lsb = {dnl:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"agreement_lsb = {worst}")


if __name__ == "__main__":
    main()
