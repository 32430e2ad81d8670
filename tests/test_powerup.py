from pathlib import Path

import numpy
import pytest

from missca import measure, powerup

COUNT = measure.COUNT
ROW = powerup.CALIBRATION_ROW * COUNT
AUTO_ZERO = 100 * COUNT
START = 5e-6


def rows(lengths, starts_high=False):
    """AZ and the line's rise above its auto-zero level over calibration rows whose references lie the given
    counts apart; the line falls 64 lsb at the preset and rises from the opening of the window."""
    times = numpy.arange(0, START + len(lengths) * ROW, 1e-9)
    az = numpy.full(times.shape, 3.3 if starts_high else 0.0)
    rise = numpy.zeros(times.shape)
    for index, length in enumerate(lengths):
        start = START + index * ROW
        end = start + AUTO_ZERO
        opening = end + powerup.TO_WINDOW * COUNT
        az[(times >= start) & (times < end)] = 3.3
        slope = 1.0 / (length * COUNT)
        inside = (times >= end + 10 * COUNT) & (times < start + ROW)
        rise[inside] = numpy.where(times[inside] < opening, -64 * measure.LSB,
                                   -64 * measure.LSB + slope * (times[inside] - opening))
    return times, rise, rise - 1.0, az


def test_counts_of_each_row():
    counts = powerup.row_counts(*rows([1023, 934.7, 1092.6]))
    assert counts == pytest.approx([1023, 934.7, 1092.6], abs=0.05)


def test_top_edge_after_the_window_reads_missing():
    # the top edge would come 1500 counts after the bottom one, 1594 after the opening
    assert powerup.row_counts(*rows([1500, 1023])) == pytest.approx([powerup.MISSING, 1023], abs=0.05)


def test_window_follows_the_end_of_auto_zero():
    # a top edge 1488 counts after the opening, which a window counted from the start of auto-zero misses
    assert powerup.row_counts(*rows([1400]))[0] == pytest.approx(1400, abs=0.05)
    assert powerup.row_counts(*rows([1480]))[0] == powerup.MISSING


def test_row_cut_short_by_the_run_is_left_out():
    times, bottom, top, az = rows([1023, 1023])
    keep = times < START + ROW + 1000 * COUNT
    assert powerup.row_counts(times[keep], bottom[keep], top[keep], az[keep]) == pytest.approx([1023], abs=0.05)


def test_garbled_line_fails():
    times, bottom, top, az = rows([1023])
    top[100] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        powerup.row_counts(times, bottom, top, az)


def test_references_swapped_read_missing():
    times, bottom, top, az = rows([1023])
    assert powerup.row_counts(times, top, bottom, az) == [powerup.MISSING]


LOG = (" Reference value :  6.81673e-04\r Reference value :  6.81900e-04\rcalibrated at 681920.010 ns with trim "
       "code 19\n\nNo. of Data Rows : 363358\n")


def test_kept_code_and_end_read():
    assert powerup.calibration(LOG) == (19, pytest.approx(681.92001e-6))


def test_calibration_that_has_not_ended_fails():
    with pytest.raises(measure.MeasurementError):
        powerup.calibration(LOG.replace("calibrated at 681920.010 ns with trim code 19", ""))


def test_calibration_that_ended_twice_fails():
    with pytest.raises(measure.MeasurementError):
        powerup.calibration(LOG + "calibrated at 700000.000 ns with trim code 20\n")


def test_garbled_end_fails():
    with pytest.raises(measure.MeasurementError):
        powerup.calibration(LOG.replace("trim code 19", "trim code 1x9"))
    with pytest.raises(measure.MeasurementError):
        powerup.calibration(LOG.replace("trim code 19", "trim code 64"))


def test_auto_zero_before_the_request_is_no_row():
    times, bottom, top, az = rows([1023, 940])
    assert powerup.row_counts(times, bottom, top, az, after=START + ROW / 2) == pytest.approx([940], abs=0.05)


def test_request_waits_after_the_supplies_are_up():
    text = powerup.deck(Path("copy.spice"), powerup.RISE + 40e-6, 600e-6, "case")
    assert "vcalibrate calibrate_source 0 pwl(0 0 4.05e-05 0 4.0501e-05 {vddl})" in text
    assert "giref vdda iref_source vdda 0 {iref/vdd}" in text
    assert ".tran 2e-09 0.0006 uic" in text
    assert 'sim_args=["./logic_cosim.vvp"]' in text
    assert "xreference_top pix_top ramp_far vref_far inp_top inn_top vdda_far vdda_far gnda_far input_network" in text
    assert " trim0 trim1 trim2 trim3 trim4 trim5 vbr " in text
