import math

import numpy

COUNT = 10e-9
LSB = 1.0 / 1024
# the input range, a pixel fall of 0 to 1 V
RANGE = 1.0


class MeasurementError(ValueError):
    pass


def finite(values, what):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"{what}: missing or not a number")
    return values


def crossing(times, values, level, edge="rise", after=None):
    """Time at which the waveform first crosses the level on the given edge, after a time; interpolated."""
    times, values = finite(times, "times"), finite(values, "values")
    if times.shape != values.shape or times.size < 2 or numpy.any(numpy.diff(times) < 0):
        raise MeasurementError("times and values must be equal, ordered series of two points or more")
    sign = {"rise": 1, "fall": -1}[edge]
    above = sign * (values - level) >= 0
    start = 0 if after is None else int(numpy.searchsorted(times, after))
    for index in range(max(start, 1), times.size):
        if above[index] and not above[index - 1]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasurementError(f"no {edge} through {level:g}" + (f" after {after:g}" if after is not None else ""))


def time_at_level(times, values, level):
    """Time at which a rising ramp first reaches a level."""
    return crossing(times, values, level, "rise")


def worst_magnitude(values):
    """The largest magnitude among the figures, with its index."""
    values = finite(values, "figures")
    index = int(numpy.argmax(numpy.abs(values)))
    return abs(float(values[index])), index


def step_percent(static, after):
    """Largest change of a current after the edge, as a share of its static value before it."""
    static = float(finite([static], "static current")[0])
    if static == 0:
        raise MeasurementError("static current is zero")
    worst, _ = worst_magnitude([value - static for value in finite(after, "currents after the edge")])
    return 100 * worst / abs(static)


def bits_to_code(levels, high, signed=True):
    """An integer from the bit voltages, least significant first; a level between the rails is garbled."""
    levels = finite(levels, "bit levels")
    bits = []
    for index, level in enumerate(levels):
        if level > 0.8 * high:
            bits.append(1)
        elif level < 0.2 * high:
            bits.append(0)
        else:
            raise MeasurementError(f"bit {index} at {level:g} V is neither low nor high")
    code = sum(bit << index for index, bit in enumerate(bits))
    if signed and bits[-1]:
        code -= 1 << len(bits)
    return code


def gray_to_binary(gray):
    binary = 0
    while gray:
        binary ^= gray
        gray >>= 1
    return binary


def cds_weight(frequency, integration, separation):
    """Power weight of one CDS pair: two box averages of length integration, separation apart."""
    frequency = numpy.asarray(frequency, dtype=float)
    average = numpy.sinc(frequency * integration) ** 2
    difference = 4 * numpy.sin(math.pi * frequency * separation) ** 2
    return average * difference


def spectrum(frequency, density):
    frequency, density = finite(frequency, "frequencies"), finite(density, "noise density")
    if frequency.shape != density.shape or frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise and match the densities")
    return frequency, density


def resample(frequency, density, spacing):
    """The density on its grid joined with a uniform one of the given spacing, interpolated log-log where positive."""
    frequency, density = spectrum(frequency, density)
    grid = numpy.union1d(frequency, numpy.arange(frequency[0], frequency[-1], spacing))
    if frequency[0] > 0 and numpy.all(density > 0):
        return grid, numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density)))
    return grid, numpy.interp(grid, frequency, density)


def integrated_noise(frequency, density, weight):
    """Root of the integral of density squared times weight over frequency (trapezoidal)."""
    frequency, density = spectrum(frequency, density)
    power = density ** 2 * numpy.asarray(weight, dtype=float)
    return math.sqrt(float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequency))))


def window_average(times, values, start, stop):
    """Time average of a sampled waveform over a window, trapezoidal, with the ends interpolated."""
    times, values = finite(times, "times"), finite(values, "values")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the run")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate([[start], times[inside], [stop]])
    levels = numpy.interp(grid, times, values)
    return float(numpy.sum((levels[1:] + levels[:-1]) / 2 * numpy.diff(grid)) / (stop - start))
