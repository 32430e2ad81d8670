import pytest

from missca import bow, measure


def test_square_bow_peaks_at_mid_range():
    assert bow.inl_lsb(1e-3, 0.0) == pytest.approx(0.25e-3 / measure.LSB, rel=1e-3)


def test_sign_of_the_bow_gives_the_same_magnitude():
    assert bow.inl_lsb(-2e-3, 0.0) == pytest.approx(2 * bow.inl_lsb(1e-3, 0.0), rel=1e-3)


def test_cubic_bow_peaks_off_centre():
    # u^3 - u over 0..1 peaks at u = 1/sqrt(3), 0.3849 V per unit of bow3
    assert bow.inl_lsb(0.0, 1e-3) == pytest.approx(0.3849e-3 / measure.LSB, rel=1e-3)


def test_straight_ramp_has_no_inl():
    assert bow.inl_lsb(0.0, 0.0) == 0.0


def test_garbled_fit_fails():
    with pytest.raises(measure.MeasurementError):
        bow.inl_lsb(float("nan"), 0.0)


def test_row_plan_runs_both_windows_from_one_preset():
    plan, signal_release, stop = bow.row_plan(0.4, 1.2, 32)
    assert signal_release == pytest.approx(bow.ramp.RELEASE + 224 * measure.COUNT + 1.0e-6)
    assert stop - signal_release == pytest.approx(1248 * measure.COUNT)
    assert [level for _, level in plan.reset] == [1.2, 0, 1.2, 0, 1.2]
    assert plan.vrst[-1][1] == pytest.approx(0.4 - 64 * measure.LSB)


def test_row_fit_reads_a_bent_signal_window():
    import numpy
    plan, signal_release, stop = bow.row_plan(0.4, 1.2, 32)
    times = numpy.arange(0, stop, 1e-9)
    slope = 1e-4
    u = numpy.clip(slope * (times - signal_release - 20e-9) * 1e9, 0, None)
    far = 1.0 + u + 2e-3 * u ** 2
    fit = bow.row_fit(times, far, signal_release)
    assert fit["bow2"] == pytest.approx(2e-3, rel=0.05)
