import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import array, measure, model, neighbours, powerup, ramp, spice

TARGET = 1023
MID_CODE = 32
# the calibration rows convert the two references alone, so no neighbour flips in this bench
NO_NEIGHBOURS = 0.0


def full_scale(times, far, rest, offset):
    """Counts of a full-length ramp between the crossings of the bottom and top references: the far end of the
    line risen by 0 and by 1 V from its auto-zero level, less the input offset that the release leaves."""
    running = times >= ramp.RELEASE
    bottom = measure.time_at_level(times[running], far[running], rest - offset)
    top = measure.time_at_level(times[running], far[running], rest + measure.RANGE - offset)
    return (top - bottom) / measure.COUNT


def gain_percent(counts):
    return (counts / TARGET - 1.0) * 100.0


def calibrated(bench, folder, corner, rest):
    """The model's calibration from block runs at the corner, and the transistor ramp again at its code."""
    # the calibration converts even reference columns alone, so no timing shift enters
    timing_shift = 0.0
    with ThreadPoolExecutor(max_workers=2) as pool:
        fulls = {code: pool.submit(ramp.run, bench, code, model.full_counts(code) * measure.COUNT, f"full_{code}")
                 for code in model.BOW_CODES}
        trials = {code: pool.submit(ramp.run, bench, code, ramp.TRIAL, f"dac_{code}") for code in model.DAC_CODES}
        runs = {code: job.result() for code, job in fulls.items()}
        rest_far = float(numpy.interp(ramp.HOLD_END, runs[MID_CODE][0], runs[MID_CODE][1]))
        reversal_job = pool.submit(model.reversal, bench, rest_far)
        found, attenuation, (release, _) = model.comparator(bench, rest_far, MID_CODE)
        reversal_ns, fall_ns = reversal_job.result()
        slopes = {code: ramp.slope(*job.result()[:2]) * 1e-9 for code, job in trials.items()}
    nominal, exponent, _ = model.delay_fit(found)
    shift, gain, _ = model.follower(*runs[MID_CODE][:2], rest)
    fits = {code: model.bow(times, far, model.follower(times, far, rest)[2]) for code, (times, far, _) in runs.items()}
    base, bits = model.dac(slopes)
    values = model.model_values(rest, shift, gain, base, bits, fits, attenuation, release, nominal, exponent, NO_NEIGHBOURS,
                                timing_shift, reversal_ns, fall_ns)
    (folder / "model_parameters.svh").write_text(model.parameters(corner, values))

    trim, rows, model_counts = model.calibrate(folder)
    times, far, _ = ramp.run(bench, trim, model.full_counts(trim) * measure.COUNT, f"rerun_{trim}")
    offset = release / attenuation
    counts = full_scale(times, far, float(numpy.interp(ramp.HOLD_END, times, far)), offset)
    untrimmed = full_scale(runs[MID_CODE][0], runs[MID_CODE][1], rest_far, offset)
    print(f"trim_code = {trim}")
    print(f"calibration_rows = {rows}")
    print(f"model_counts = {model_counts:.6g}")
    print(f"untrimmed_counts = {untrimmed:.6g}")
    print(f"gain_untrimmed_pct = {gain_percent(untrimmed):.4g}")
    print(f"gain_trimmed_pct = {gain_percent(counts):.4g}")
    print(f"counts = {counts:.6g}")


def powered_up(bench, found):
    """The code that the power-up case kept, rerun on the transistor ramp from its operating point. The references
    there have no offset, so none is taken off here."""
    code, length, rows = found
    times, far, _ = ramp.run(bench, code, model.full_counts(code) * measure.COUNT, f"power_up_rerun_{code}")
    print(f"power_up_wait_us = {powerup.WAIT * 1e6:.6g}")
    print(f"power_up_calibration_us = {length * 1e6:.6g}")
    print(f"power_up_calibration_rows = {len(rows)}")
    for index, count in enumerate(rows[:4], 1):
        print(f"power_up_first_trial_row_{index}_counts = {count:.6g}")
    print(f"power_up_trim_code = {code}")
    print(f"power_up_counts = {full_scale(times, far, float(numpy.interp(ramp.HOLD_END, times, far)), 0.0):.6g}")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/fullscale")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    rest = array.conditions()["ramp_rest"]
    bench = array.Prepared(folder, neighbours.prepared(folder))
    # the power-up case takes longest, so it runs beside the calibration from the operating point
    with ThreadPoolExecutor(max_workers=1) as pool:
        power_up = pool.submit(powerup.case, bench, powerup.WAIT)
        calibrated(bench, folder, corner, rest)
        powered_up(bench, power_up.result())

if __name__ == "__main__":
    main()
