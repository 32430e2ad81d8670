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
