import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import array, measure, model, neighbours, ramp, spice

RANGE = 1.0
POINTS = 1001
ROW_CODE = 32
# the product's row: auto-zero to 1.0 us, the reset window of 224 counts, 1 us of transfer, the signal window
RESET_COUNTS, TRANSFER, SIGNAL_COUNTS = 224, 1.0e-6, 1248


def inl_lsb(bow2, bow3, span=RANGE):
    """Peak deviation in lsb of the rise u + bow2 u^2 + bow3 u^3 from its endpoint line over 0 to span volts."""
    if not all(numpy.isfinite([bow2, bow3, span])) or span <= 0:
        raise measure.MeasurementError(f"no ramp shape to judge: bow2 {bow2}, bow3 {bow3}, span {span}")
    rise = numpy.linspace(0.0, span, POINTS)
    bent = bow2 * rise ** 2 + bow3 * rise ** 3
    line = bent[-1] * rise / span
    return float(numpy.max(numpy.abs(bent - line))) / measure.LSB


def row_plan(rest, vddl, trim):
    """Controls of a whole row on the ramp generator: both windows run from the same preset level, as the
    sequencer runs them. Returns the plan, the signal window's release and the row's end."""
    reset_end = ramp.RELEASE + RESET_COUNTS * measure.COUNT
    signal_release = reset_end + TRANSFER
    stop = signal_release + SIGNAL_COUNTS * measure.COUNT
    steps = [(0, vddl), (ramp.RELEASE, 0), (reset_end, vddl), (signal_release, 0), (stop, vddl)]
    plan = array.Controls(az=[(0, vddl), (1.0e-6, 0)], reset=steps, hold=steps,
                          vrst=[(0, rest), (ramp.PRESET, ramp.start_level(rest))], trim=trim)
    return plan, signal_release, stop


def row_fit(times, far, signal_release):
    """The signal window's bow, fitted as model.bow fits a lone ramp, its release moved onto the lone ramp's."""
    moved = times - (signal_release - ramp.RELEASE)
    held = float(numpy.interp(ramp.RELEASE - 10e-9, moved, far))
    return model.bow(moved, far, held)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    rest = array.conditions()["ramp_rest"]
    bench = array.Prepared(folder, neighbours.prepared(folder))

    # the model's ramp block runs alone, the shortest bench that feeds the model's bow
    with ThreadPoolExecutor(max_workers=len(model.BOW_CODES) + 1) as pool:
        jobs = {code: pool.submit(ramp.run, bench, code, model.full_counts(code) * measure.COUNT, f"full_{code}")
                for code in model.BOW_CODES}
        plan, signal_release, stop = row_plan(rest, array.corner("vddl", 1.2), ROW_CODE)
        row_job = pool.submit(ramp.history, bench, plan, stop, "row")
        runs = {code: job.result() for code, job in jobs.items()}
        row_times, row_far, _ = row_job.result()
    worst = []
    for code, (times, far, _) in sorted(runs.items()):
        fit = model.bow(times, far, model.follower(times, far, rest)[2])
        worst.append(inl_lsb(fit["bow2"], fit["bow3"]))
        print(f"ramp_slope_{code}_mv_per_us = {fit['slope'] * 1e6:.6g}")
        print(f"ramp_bow2_{code}_per_v = {fit['bow2']:.6g}")
        print(f"ramp_bow3_{code}_per_v2 = {fit['bow3']:.6g}")
        print(f"ramp_inl_{code}_lsb = {worst[-1]:.4g}")
    # quoted: the same code's bow in the signal window of a whole row, after the reset window and transfer
    row = row_fit(row_times, row_far, signal_release)
    lone = model.bow(*runs[ROW_CODE][:2], model.follower(*runs[ROW_CODE][:2], rest)[2])
    print(f"row_bow2_{ROW_CODE}_per_v = {row['bow2']:.6g}")
    print(f"row_bow3_{ROW_CODE}_per_v2 = {row['bow3']:.6g}")
    print(f"row_inl_lsb = {inl_lsb(row['bow2'], row['bow3']):.4g}")
    print(f"row_inl_more_lsb = {inl_lsb(row['bow2'], row['bow3']) - inl_lsb(lone['bow2'], lone['bow3']):.4g}")
    print(f"inl_lsb = {measure.worst_magnitude(worst)[0]:.4g}")


if __name__ == "__main__":
    main()
