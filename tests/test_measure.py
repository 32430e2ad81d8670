import math

import numpy
import pytest

from missca import measure


def ramp(start, slope, stop=2e-6, step=1e-9):
    times = numpy.arange(0, stop, step)
    return times, start + slope * times


def test_crossing_of_known_ramp():
    times, values = ramp(0.5, 97.65625e3)
    assert measure.crossing(times, values, 0.5 + 0.1) == pytest.approx(0.1 / 97.65625e3, rel=1e-6)


def test_crossing_tells_edges_apart():
    times = numpy.linspace(0, 4e-6, 4001)
    pulse = numpy.where((times > 1e-6) & (times < 3e-6), 1.2, 0.0)
    assert measure.crossing(times, pulse, 0.6, "rise") == pytest.approx(1e-6, abs=2e-9)
    assert measure.crossing(times, pulse, 0.6, "fall") == pytest.approx(3e-6, abs=2e-9)


def test_crossing_after_a_time_skips_earlier_edges():
    times = numpy.linspace(0, 4e-6, 4001)
    pulses = numpy.where((times % 2e-6) > 1e-6, 1.0, 0.0)
    assert measure.crossing(times, pulses, 0.5, after=1.5e-6) == pytest.approx(3e-6, abs=2e-9)


def test_missing_crossing_fails():
    times, values = ramp(0.0, 1e3)
    with pytest.raises(measure.MeasurementError):
        measure.crossing(times, values, 5.0)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.crossing([0, 1e-9, 2e-9], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossing([0, 2e-9, 1e-9], [0, 1, 2], 0.5)


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.1, -0.25]) == (0.25, 1)
    assert measure.worst_magnitude([-0.25, 0.1]) == (0.25, 0)
    assert measure.worst_magnitude([0.2, 0.05]) == (0.2, 0)
    assert measure.worst_magnitude([0.05, 0.2]) == (0.2, 1)


def test_worst_magnitude_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([])
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([0.1, float("nan")])


def test_step_percent_known_answer_and_sign():
    assert measure.step_percent(1.5e-6, [1.5e-6, 1.53e-6, 1.49e-6]) == pytest.approx(2.0)
    assert measure.step_percent(1.5e-6, [1.47e-6, 1.51e-6]) == pytest.approx(2.0)
    assert measure.step_percent(-1.5e-6, [-1.53e-6]) == pytest.approx(2.0)
    assert measure.step_percent(1.5e-6, [0.75e-6]) == pytest.approx(50.0)


def test_step_percent_rejects_zero_static():
    with pytest.raises(measure.MeasurementError):
        measure.step_percent(0.0, [1e-6])


def test_bits_to_code():
    high = 1.2
    assert measure.bits_to_code([high, 0, high] + [0] * 9, high) == 5
    assert measure.bits_to_code([high] * 12, high) == -1
    assert measure.bits_to_code([0] * 11 + [high], high) == -2048
    assert measure.bits_to_code([high, 0], high, signed=False) == 1
    assert measure.bits_to_code([0, high], high, signed=False) == 2


def test_garbled_bit_fails():
    with pytest.raises(measure.MeasurementError):
        measure.bits_to_code([1.2, 0.6, 0], 1.2)


def test_gray_to_binary():
    for count in range(2048):
        assert measure.gray_to_binary(count ^ (count >> 1)) == count


def test_cds_weight_cancels_slow_noise_and_doubles_fast_noise():
    assert measure.cds_weight([1.0], 250e-9, 5e-6)[0] < 1e-9
    fast = numpy.linspace(10e3, 1e6, 100001)
    mean = numpy.mean(measure.cds_weight(fast, 1e-12, 5e-6))
    assert mean == pytest.approx(2.0, rel=0.01)


def test_integrated_white_noise_through_box_average():
    # white noise of density d through a box average of length t has variance d^2 / (2 t)
    frequency = numpy.linspace(0, 2e9, 2000001)
    density = numpy.full(frequency.size, 50e-9)
    weight = numpy.sinc(frequency * 250e-9) ** 2
    expected = 50e-9 / math.sqrt(2 * 250e-9)
    assert measure.integrated_noise(frequency, density, weight) == pytest.approx(expected, rel=0.01)


def test_resample_keeps_the_grid_and_follows_a_power_law():
    frequency = numpy.array([1e3, 1e4, 1e5])
    grid, density = measure.resample(frequency, 1 / numpy.sqrt(frequency), 1e3)
    assert grid[0] == 1e3 and grid[-1] == 1e5 and numpy.all(numpy.isin(frequency, grid))
    assert numpy.all(numpy.diff(grid) <= 1e3 + 1e-9)
    assert density[grid == 4e4][0] == pytest.approx(1 / math.sqrt(4e4), rel=1e-9)
    assert density[grid == 2e3][0] == pytest.approx(1 / math.sqrt(2e3), rel=1e-9)


def test_resample_of_a_zero_density_stays_zero_and_linear():
    grid, density = measure.resample([0.0, 10.0], [0.0, 1.0], 2.5)
    assert list(grid) == [0.0, 2.5, 5.0, 7.5, 10.0]
    assert list(density) == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0])


def test_resample_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.resample([1.0, 2.0], [1e-9], 0.1)
    with pytest.raises(measure.MeasurementError):
        measure.resample([2.0, 1.0], [1e-9, 1e-9], 0.1)
    with pytest.raises(measure.MeasurementError):
        measure.resample([1.0, 2.0], [1e-9, float("nan")], 0.1)


def test_integrated_noise_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise([1.0, 2.0], [1e-9], [1.0, 1.0])
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise([2.0, 1.0], [1e-9, 1e-9], [1.0, 1.0])
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise([], [], [])
