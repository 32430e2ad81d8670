import numpy
import pytest

from missca import linearity
from missca.measure import MeasurementError

PER_CODE = 16


def converted(transfer, per_code=PER_CODE, low=-4, high=1028):
    """Codes of evenly spread inputs (in lsb) through a transfer from input to a continuous code."""
    inputs = low + (numpy.arange((high - low) * per_code) + 0.5) / per_code
    return numpy.clip(numpy.floor(transfer(inputs)), -8, 1030)


def test_straight_ramp_is_ideal():
    dnl, dnl_at, inl, inl_at = linearity.peaks(converted(lambda x: x))
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


def test_gain_alone_is_no_nonlinearity():
    dnl, _, inl, _ = linearity.peaks(converted(lambda x: 1.02 * x - 3, per_code=64))
    assert dnl < 0.05 and inl < 0.05


def test_bow_gives_its_inl():
    # a parabolic bow of 1 lsb at mid scale against the endpoint line
    _, _, inl, inl_at = linearity.peaks(converted(lambda x: x + x * (1024 - x) / 1024 ** 2 * 4, per_code=64))
    assert inl == pytest.approx(1.0, abs=0.05)
    assert 400 < inl_at < 624
    _, _, doubled, _ = linearity.peaks(converted(lambda x: x + x * (1024 - x) / 1024 ** 2 * 8, per_code=64))
    assert doubled == pytest.approx(2.0, abs=0.05)


def test_bow_sign_is_in_the_inl():
    _, inl_up = linearity.code_density(converted(lambda x: x + x * (1024 - x) / 1024 ** 2 * 4, per_code=64))
    _, inl_down = linearity.code_density(converted(lambda x: x - x * (1024 - x) / 1024 ** 2 * 4, per_code=64))
    assert inl_up[511] == pytest.approx(-1.0, abs=0.05)
    assert inl_down[511] == pytest.approx(1.0, abs=0.05)


def test_missing_code_gives_dnl_of_minus_one():
    codes = converted(lambda x: x)
    codes[codes == 300] = 301
    dnl, inl = linearity.code_density(codes)
    assert dnl[299] == pytest.approx(-1, abs=0.01)
    assert dnl[300] == pytest.approx(1, abs=0.01)
    assert linearity.peaks(codes)[:2] == (pytest.approx(1, abs=0.01), 300)


def test_wide_code_picked_in_both_orders():
    for wide, narrow in ((200, 700), (700, 200)):
        codes = converted(lambda x: x)
        codes[(codes == wide + 1) & (numpy.arange(codes.size) % 2 == 0)] = wide
        codes[(codes == narrow) & (numpy.arange(codes.size) % 4 == 0)] = narrow + 1
        dnl, dnl_at, _, _ = linearity.peaks(codes)
        assert dnl_at == wide
        assert dnl == pytest.approx(0.5, abs=0.02)


def test_range_not_covered_fails():
    with pytest.raises(MeasurementError):
        linearity.peaks(converted(lambda x: x, low=10))
    with pytest.raises(MeasurementError):
        linearity.peaks(converted(lambda x: x, high=900))


def test_garbled_codes_fail():
    with pytest.raises(MeasurementError):
        linearity.peaks([])
    with pytest.raises(MeasurementError):
        linearity.peaks([0, 1, float("nan"), 1023])
    with pytest.raises(MeasurementError):
        linearity.peaks([0, 1.5, 1023])


def test_agreement_picks_the_worst_in_both_orders():
    assert linearity.agreement([5, 255, 510], [5, 254, 513]) == (3, 2)
    assert linearity.agreement([5, 252, 510], [5, 255, 511]) == (3, 1)
    assert linearity.agreement([10, 20], [12, 20]) == (2, 0)
    assert linearity.agreement([12, 20], [10, 20]) == (2, 0)


def test_agreement_needs_matching_codes():
    with pytest.raises(MeasurementError):
        linearity.agreement([1, 2, 3], [1, 2])
    with pytest.raises(MeasurementError):
        linearity.agreement([], [])
