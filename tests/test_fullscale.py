import shutil
from pathlib import Path

import numpy
import pytest

from missca import fullscale, measure, model, ramp, spice

CASES = Path(__file__).parent / "cases"
SLOPE = 97.65625e3


def straight_ramp(slope=SLOPE, rest=0.4):
    times = numpy.linspace(0, ramp.RELEASE + 14e-6, 20001)
    far = numpy.where(times < ramp.RELEASE, rest - 64 * measure.LSB, rest - 64 * measure.LSB + slope * (times - ramp.RELEASE))
    return times, far


def test_full_scale_of_a_nominal_ramp_is_1024_counts():
    times, far = straight_ramp()
    assert fullscale.full_scale(times, far, 0.4, 0.0) == pytest.approx(1024.0, abs=0.05)


def test_full_scale_of_a_ramp_twice_as_fast_is_half():
    times, far = straight_ramp(2 * SLOPE)
    assert fullscale.full_scale(times, far, 0.4, 0.0) == pytest.approx(512.0, abs=0.05)


def test_offset_moves_both_references_alike():
    times, far = straight_ramp()
    assert fullscale.full_scale(times, far, 0.4, 3e-3) == pytest.approx(1024.0, abs=0.05)


def test_gain_sign():
    assert fullscale.gain_percent(1033.23) == pytest.approx(1.0, abs=1e-3)
    assert fullscale.gain_percent(1012.77) == pytest.approx(-1.0, abs=1e-3)


def test_ramp_that_never_reaches_the_top_fails():
    times, far = straight_ramp(0.5 * SLOPE)
    with pytest.raises(measure.MeasurementError):
        fullscale.full_scale(times, far, 0.4, 0.0)


def test_calibration_result_read():
    text = "trim_code = 35\ncalibration_rows = 28\nmodel_counts = 1022.7292\n"
    assert model.calibration_result(text) == (35, 28, pytest.approx(1022.7292))


@pytest.mark.parametrize("text", ["", "trim_code = 35\ncalibration_rows = 28\n",
                                  "FATAL calibration did not end within 100000 counts\n",
                                  "trim_code = 64\ncalibration_rows = 28\nmodel_counts = 1022\n",
                                  "trim_code = 3.5\ncalibration_rows = 28\nmodel_counts = 1022\n"])
def test_calibration_result_garbled_fails(text):
    with pytest.raises((measure.MeasurementError, spice.SimulationError)):
        model.calibration_result(text)


def test_calibration_on_the_typical_model_keeps_the_nearer_code(tmp_path):
    shutil.copy(CASES / "model_typical.svh", tmp_path / "model_parameters.svh")
    trim, rows, counts = model.calibrate(tmp_path)
    assert trim == 35
    assert rows in (24, 28)
    assert counts == pytest.approx(1023, abs=2)


def test_calibration_without_parameters_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        model.calibrate(tmp_path)
