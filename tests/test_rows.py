import numpy
import pytest

from missca import measure, rows

REST = 0.4


def line(history=0.0, stop=None):
    """Two rows of an ideal ramp line at one lsb a count from 64 lsb below the rest level in each window.
    The second row stands history volts higher from its readout to the end of its reset window."""
    first, second = rows.rows()
    stop = second.signal_end + 50e-9 if stop is None else stop
    times = numpy.arange(0, stop, 1e-9)
    far = numpy.full(times.size, REST - 64 * measure.LSB)
    for row in (first, second):
        for release, end in ((row.reset_release, row.reset_end), (row.signal_release, row.signal_end)):
            inside = (times >= release) & (times < end)
            far[inside] += (times[inside] - release) / measure.COUNT * measure.LSB
        resting = (times >= row.start) & (times < row.preset)
        far[resting] = REST
    carried = (times >= first.signal_end) & (times < second.reset_end)
    far[carried] += history
    return times, far


def test_rows_follow_the_sequencer():
    first, second = rows.rows()
    assert second.start == pytest.approx(1752 * measure.COUNT)
    assert first.reset_release == pytest.approx(120 * measure.COUNT)
    assert first.signal_release - first.reset_release == pytest.approx((224 + 100) * measure.COUNT)
    assert first.signal_end - first.signal_release == pytest.approx(1248 * measure.COUNT)
    assert first.end == pytest.approx(second.start)


def test_plan_resets_the_ramp_outside_the_windows():
    plan = rows.plan(REST, 1.2, 35)
    first, second = rows.rows()
    assert [level for _, level in plan.reset] == [1.2] + [0, 1.2] * 4
    assert plan.reset[1][0] == pytest.approx(first.reset_release)
    assert plan.reset[-1][0] == pytest.approx(second.signal_end)
    assert plan.az == [(first.start, 1.2), (first.auto_zero_end, 0), (second.start, 1.2), (second.auto_zero_end, 0)]
    assert plan.vrst[2] == (second.start, REST)
    assert plan.vrst[3][1] == pytest.approx(REST - 64 * measure.LSB)
    assert plan.trim == 35


def test_ideal_rows_read_their_levels_and_no_step():
    times, far = line()
    found = rows.steps(times, far)
    for level, (first, second) in found.items():
        assert first == pytest.approx(level, abs=0.01)
        assert second == pytest.approx(level, abs=0.01)
    assert rows.worst_step(found)[0] < 0.01


def test_a_line_left_high_by_the_last_row_reads_higher_in_the_second():
    times, far = line(history=1.2 * measure.LSB)
    found = rows.steps(times, far)
    for first, second in found.values():
        assert second - first == pytest.approx(1.2, abs=0.01)


def test_a_line_left_low_reads_lower():
    times, far = line(history=-0.6 * measure.LSB)
    found = rows.steps(times, far, levels=(512,))
    first, second = found[512]
    assert second - first == pytest.approx(-0.6, abs=0.01)


def test_worst_step_in_either_order():
    assert rows.worst_step({0: (0.0, 0.2), 512: (511.0, 510.5)}) == (pytest.approx(0.5), 512)
    assert rows.worst_step({512: (511.0, 510.5), 0: (0.0, 0.2)}) == (pytest.approx(0.5), 512)
    assert rows.worst_step({0: (0.0, -0.7), 1000: (1000.0, 1000.3)}) == (pytest.approx(0.7), 0)


def test_a_run_that_stops_early_fails():
    first, second = rows.rows()
    times, far = line(stop=second.signal_release + 5e-6)
    with pytest.raises(measure.MeasurementError):
        rows.steps(times, far)


def test_a_level_beyond_the_window_fails():
    times, far = line()
    with pytest.raises(measure.MeasurementError):
        rows.steps(times, far, levels=(1300,))


def test_a_garbled_line_fails():
    times, far = line()
    far[100] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        rows.steps(times, far)
