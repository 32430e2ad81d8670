import pytest

from missca import measure, parity

COUNT = measure.COUNT


def result(reset, signal, crossing):
    return {"edge_reset": reset, "zero_reset": 1.0e-6, "edge_signal": signal, "zero_signal": 3.0e-6,
            "crossing_reset": crossing}


def test_shift_cancels_in_cds_and_counts_forward():
    even = result(2.0e-6, 8.0e-6, 1.7e-6)
    odd = result(2.0e-6 + 78 * COUNT, 8.0e-6 + 78 * COUNT + 3e-9, 1.7e-6 + 78 * COUNT)
    found = parity.figures(even, odd, 4.0e-6)
    assert found["shift_counts"] == pytest.approx(78.0)
    assert found["shift_signal_counts"] == pytest.approx(78.3)
    assert found["odd_even_lsb"] == pytest.approx(0.3)
    assert found["delay_even_counts"] == pytest.approx(30.0)
    assert found["room_counts"] == pytest.approx(122.0)
    assert found["clear_counts"] == pytest.approx(48.0)


def test_difference_is_a_magnitude_in_both_orders():
    even = result(2.0e-6, 8.0e-6, 1.7e-6)
    odd = result(2.5e-6, 8.5e-6 - 2e-9, 2.2e-6)
    assert parity.figures(even, odd, 4e-6)["odd_even_lsb"] == pytest.approx(0.2)
    assert parity.figures(odd, even, 4e-6)["odd_even_lsb"] == pytest.approx(0.2)
    assert parity.figures(odd, even, 4e-6)["shift_counts"] == pytest.approx(-50.0)


def test_missing_edge_fails():
    even = result(2.0e-6, 8.0e-6, 1.7e-6)
    del even["edge_signal"]
    with pytest.raises(KeyError):
        parity.figures(even, result(2.5e-6, 8.5e-6, 2.2e-6), 4e-6)
