import math
import os
import re
from pathlib import Path

import numpy

from . import delay, measure, spice

INTEGRATOR = 10e-12
RESET_CROSSING = 64 * measure.COUNT
# a full-scale pixel: reset window, transfer and 1024 counts of the signal window apart
SEPARATION = 128 * measure.COUNT + 1.0e-6 + 1024 * measure.COUNT
SIGNAL_CROSSING = RESET_CROSSING + 1024 * measure.COUNT
# the CDS weight repeats every 1 / SEPARATION, 80 kHz, which 20 points a decade of .noise do not resolve above
# about 1 MHz, so each spectrum is interpolated onto 16 points a period before it is weighted
SPACING = 1 / (16 * SEPARATION)
RESISTOR = re.compile(r"^onoise_n\.(?:[\w]+\.)*nr1$")


def ramp_source_variance(frequency, current, crossing):
    """Voltage variance of the integrator at a crossing from its source's current noise."""
    frequency, current = measure.resample(frequency, current, SPACING)
    gain = crossing * numpy.sinc(frequency * crossing) / INTEGRATOR
    return measure.integrated_noise(frequency, current, gain ** 2) ** 2


def cds_noise(spectrum, name, integration):
    frequency, density = measure.resample(spectrum["frequency"], spectrum[name], SPACING)
    return measure.integrated_noise(frequency, density, measure.cds_weight(frequency, integration, SEPARATION))


def estimate(comparator, source, buffer, integration):
    figures = {"integration_ns": integration * 1e9}
    figures["comparator_uvrms"] = cds_noise(comparator, "inoise_spectrum", integration) * 1e6
    variance = sum(ramp_source_variance(source["frequency"], source["onoise_spectrum"], time)
                   for time in (RESET_CROSSING, SIGNAL_CROSSING))
    buffered = cds_noise(buffer, "onoise_spectrum", integration)
    figures["ramp_uvrms"] = math.sqrt(variance + buffered ** 2) * 1e6
    resistors = [name for name in comparator if RESISTOR.match(name)]
    if not resistors:
        raise measure.MeasurementError("no rppd noise source in the comparator's .noise run")
    total = cds_noise(comparator, "onoise_spectrum", integration) ** 2
    share = sum(cds_noise(comparator, name, integration) ** 2 for name in resistors)
    if share <= 0:
        raise measure.MeasurementError("the rppd resistors make no noise in .noise")
    figures["rppd_share_pct"] = 100 * share / total
    figures["cds_uvrms"] = math.hypot(figures["comparator_uvrms"], figures["ramp_uvrms"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = numpy.array(spice.read_table(folder / "noise_step.data", 4))
    crossing, edge = delay.crossing_and_edge(rows[:, 0], rows[:, 1], rows[:, 3], float(os.environ.get("SIGNOFF_VDDL", 1.2)))
    figures = estimate(spice.read_raw(folder / "noise_comparator.raw"), spice.read_raw(folder / "noise_ramp_source.raw"),
                       spice.read_raw(folder / "noise_ramp_buffer.raw"), edge - crossing)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
