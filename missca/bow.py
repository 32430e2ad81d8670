import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import array, measure, model, neighbours, ramp, spice

RANGE = 1.0
POINTS = 1001


def inl_lsb(bow2, bow3, span=RANGE):
    """Peak deviation in lsb of the rise u + bow2 u^2 + bow3 u^3 from its endpoint line over 0 to span volts."""
    if not all(numpy.isfinite([bow2, bow3, span])) or span <= 0:
        raise measure.MeasurementError(f"no ramp shape to judge: bow2 {bow2}, bow3 {bow3}, span {span}")
    rise = numpy.linspace(0.0, span, POINTS)
    bent = bow2 * rise ** 2 + bow3 * rise ** 3
    line = bent[-1] * rise / span
    return float(numpy.max(numpy.abs(bent - line))) / measure.LSB


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    rest = array.conditions()["ramp_rest"]
    bench = array.Prepared(folder, neighbours.prepared(folder))

    # the model's ramp block runs alone, the shortest bench that feeds the model's bow
    with ThreadPoolExecutor(max_workers=len(model.BOW_CODES)) as pool:
        jobs = {code: pool.submit(ramp.run, bench, code, model.full_counts(code) * measure.COUNT, f"full_{code}")
                for code in model.BOW_CODES}
        runs = {code: job.result() for code, job in jobs.items()}
    worst = []
    for code, (times, far, _) in sorted(runs.items()):
        fit = model.bow(times, far, model.follower(times, far, rest)[2])
        worst.append(inl_lsb(fit["bow2"], fit["bow3"]))
        print(f"ramp_slope_{code}_mv_per_us = {fit['slope'] * 1e6:.6g}")
        print(f"ramp_bow2_{code}_per_v = {fit['bow2']:.6g}")
        print(f"ramp_bow3_{code}_per_v2 = {fit['bow3']:.6g}")
        print(f"ramp_inl_{code}_lsb = {worst[-1]:.4g}")
    print(f"inl_lsb = {measure.worst_magnitude(worst)[0]:.4g}")


if __name__ == "__main__":
    main()
