import shutil
import subprocess

import numpy
import pytest

from missca import measure, model, ramp, spice, window
from missca.measure import MeasurementError

CASES = spice.ROOT / "tests/cases"
REST = 0.4
SLOPE = 97.66e-6


def test_dac_reads_each_bit_against_code_zero():
    slopes = {0: 80.0, 1: 80.5, 2: 81.0, 4: 82.0, 8: 84.0, 16: 88.0, 32: 96.0}
    base, bits = model.dac(slopes)
    assert base == 80.0
    assert bits == [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
    assert model.dac_slope(base, bits, 37) == pytest.approx(80.0 + 16.0 + 2.0 + 0.5)


def test_dac_needs_every_bit():
    with pytest.raises(KeyError):
        model.dac({0: 80.0, 1: 80.5})


def far_end(slope=SLOPE, bow2=0.0, bow3=0.0, lag=12.0, shift=0.95, gain=0.98):
    """A far end held at shift + gain vrst, preset 64 lsb down, then rising with a known bow after a lag."""
    times = numpy.arange(0, ramp.RELEASE + 16e-6, 2e-9)
    held = numpy.where(times < ramp.PRESET, shift + gain * REST, shift + gain * ramp.start_level(REST))
    linear = slope * numpy.clip((times - ramp.RELEASE) * 1e9 - lag, 0, None)
    return times, held + linear + bow2 * linear ** 2 + bow3 * linear ** 3


def test_follower_shift_and_gain():
    shift, gain, preset = model.follower(*far_end(), REST)
    assert shift == pytest.approx(0.95, abs=1e-6)
    assert gain == pytest.approx(0.98, abs=1e-4)
    assert preset == pytest.approx(0.95 + 0.98 * (REST - 64 * measure.LSB), abs=1e-6)


def test_bow_fit_returns_slope_bow_and_lag():
    times, far = far_end(bow2=-0.02, bow3=0.004)
    fit = model.bow(times, far, model.follower(times, far, REST)[2])
    assert fit["slope"] == pytest.approx(SLOPE, rel=1e-4)
    assert fit["bow2"] == pytest.approx(-0.02, abs=5e-4)
    assert fit["bow3"] == pytest.approx(0.004, abs=1e-3)
    assert fit["lag"] == pytest.approx(12.0, abs=0.5)
    assert fit["residual_lsb"] < 0.01


def test_bow_fit_keeps_the_sign_and_size():
    times, far = far_end(bow2=0.04)
    fit = model.bow(times, far, model.follower(times, far, REST)[2])
    assert fit["bow2"] == pytest.approx(0.04, abs=1e-3)


def test_bow_fit_of_a_stalled_ramp_fails():
    times, far = far_end(slope=SLOPE / 10)
    with pytest.raises(MeasurementError):
        model.bow(times, far, model.follower(times, far, REST)[2])


def comparator_waves(rate, nominal=380e-9, exponent=0.37, attenuation=0.45):
    times = numpy.arange(0, 5e-6, 1e-9)
    crossing = 2.0e-6
    difference = numpy.where(times <= 1.01e-6, 0.0, attenuation * rate * (times - crossing))
    difference[(times > 1.01e-6) & (times < ramp.RELEASE)] = -0.01
    edge = crossing + nominal * (attenuation * rate * 1e-9 / model.RATE_NOMINAL) ** -exponent
    cmp = numpy.where(times >= edge, 1.2, 0.0)
    return times, difference, cmp, rate * (times - crossing)


def test_delays_and_their_fit_give_lag_and_charge():
    columns, times = [], None
    for factor in (0.6, 1.0, 1.6):
        times, difference, cmp, line = comparator_waves(factor * 1e5)
        columns.append((difference, cmp, line))
    found = model.delays(times, columns, 1.2)
    assert [rate for rate, _, _ in found] == pytest.approx([0.45 * factor * 1e-4 for factor in (0.6, 1.0, 1.6)], rel=1e-3)
    assert [line for _, _, line in found] == pytest.approx([factor * 1e-4 for factor in (0.6, 1.0, 1.6)], rel=1e-3)
    nominal, exponent, residual = model.delay_fit(found)
    assert nominal == pytest.approx(380, abs=1.5)
    assert exponent == pytest.approx(0.37, abs=0.01)
    assert residual < 1.5


def test_delay_fit_needs_distinct_rates():
    with pytest.raises(MeasurementError):
        model.delay_fit([(1e-5, 300.0, 2e-5)])
    with pytest.raises(MeasurementError):
        model.delay_fit([(1e-5, 300.0, 2e-5), (1e-5, 310.0, 2e-5)])


def test_ground_step_sign():
    quiet = {"edge_signal": 6e-6, "zero_signal": 1e-6, "edge_reset": 2e-6, "zero_reset": 1e-6}
    later = dict(quiet, edge_signal=6e-6 + 2e-9)
    earlier = dict(quiet, edge_signal=6e-6 - 2e-9)
    slope = 0.1e6
    assert model.ground_step(quiet, later, slope) == pytest.approx(-0.2 * slope * measure.COUNT)
    assert model.ground_step(quiet, earlier, slope) == pytest.approx(0.2 * slope * measure.COUNT)


def test_read_codes_checks_rows(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.005000000 5 0 5.2 94.1\n0.250000000 255 0 255.4 94.2\n")
    assert model.read_codes(path, [0.005, 0.25]) == ([5, 255], [5.2, 255.4], [94.1, 94.2])
    with pytest.raises(MeasurementError):
        model.read_codes(path, [0.005, 0.25, 0.5])
    with pytest.raises(MeasurementError):
        model.read_codes(path, [0.005, 0.3])
    path.write_text("0.005000000 5 0 5.2\n")
    with pytest.raises(spice.SimulationError):
        model.read_codes(path, [0.005])
    path.write_text("0.005000000 5 0\n")
    with pytest.raises(spice.SimulationError):
        model.read_codes(path, [0.005])
    path.write_text("")
    with pytest.raises(spice.SimulationError):
        model.read_codes(path, [0.005])


def test_sweep_overruns_both_ends_evenly():
    levels = sorted(model.sweep_inputs())
    assert levels[0] < 0 and levels[-1] > 1.0
    steps = numpy.diff(levels)
    assert steps == pytest.approx(measure.LSB / model.PER_CODE)


def typical_model(tmp_path, case="model_typical.svh"):
    shutil.copy(CASES / case, tmp_path / "model_parameters.svh")
    return model.compile_model(tmp_path)


def figure_of(text, name):
    return float(text.split(f"real {name} = ")[1].split(";")[0])


def edge_code_by_hand(text, code, level, odd=False):
    """The model's equations at a code whose full ramp was fitted, solved here for one CDS pair; returns the edge code
    and the reset edge in counts from the release. An odd column's plate leaves it the shift further to rise."""
    figure = lambda name: figure_of(text, name)
    index = next(index for index in range(4) if figure(f"FIT_CODE{index}") == code)
    slope = (figure("SLOPE_CODE0") + sum(figure(f"SLOPE_BIT{bit}") for bit in range(6) if code >> bit & 1)) \
        * figure(f"FIT_SCALE{index}")
    bow2, bow3, lag = figure(f"FIT_BOW2_{index}"), figure(f"FIT_BOW3_{index}"), figure(f"FIT_LAG{index}")
    attenuation, release = figure("ATTENUATION"), figure("RELEASE_STEP")
    drop = figure("FOLLOWER_GAIN") * 64 * measure.LSB + odd * figure("SHIFT_COUNTS") * measure.LSB

    def edge(rise):
        roots = numpy.roots([bow3, bow2, 1.0, -rise])
        linear = min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
        rate = attenuation * slope * (1 + 2 * bow2 * linear + 3 * bow3 * linear ** 2)
        delay = figure("DELAY_NOMINAL") * (rate / figure("RATE_NOMINAL")) ** -figure("DELAY_EXPONENT")
        return lag + linear / slope + delay

    reset = edge(drop - release / attenuation)
    return (edge(drop + level - release / attenuation) - reset) / 10, reset / 10


def test_model_codes_follow_the_typical_ramp(tmp_path):
    typical_model(tmp_path)
    text = (CASES / "model_typical.svh").read_text()
    levels = [0.005, 0.25, 0.5, 0.75, 0.99]
    codes, edges, resets = model.run_model(tmp_path, 35, levels, "points", quiet=True)
    for level, code, edge, reset in zip(levels, codes, edges, resets):
        assert (edge, reset) == pytest.approx(edge_code_by_hand(text, 35, level), abs=0.02)
        assert abs(code - edge) < 1
    assert codes[2] - codes[0] > 450


def test_odd_columns_cross_later_by_the_shift(tmp_path):
    typical_model(tmp_path)
    text = (CASES / "model_typical.svh").read_text()
    assert figure_of(text, "SHIFT_COUNTS") == 78
    levels = [0.005, 0.5, 0.99]
    even, _, even_resets = model.run_model(tmp_path, 35, levels, "even", quiet=True)
    odd, odd_edges, odd_resets = model.run_model(tmp_path, 35, levels, "odd", quiet=True, odd=True)
    for level, edge, reset in zip(levels, odd_edges, odd_resets):
        assert (edge, reset) == pytest.approx(edge_code_by_hand(text, 35, level, odd=True), abs=0.02)
    # both windows move alike, so the CDS codes agree while the reset edges lie the shift apart
    assert all(abs(odd_code - even_code) <= 1 for odd_code, even_code in zip(odd, even))
    assert [odd - even for odd, even in zip(odd_resets, even_resets)] == pytest.approx([78] * 3, abs=1)


def test_parameter_file_without_shift_fails(tmp_path):
    text = (CASES / "model_typical.svh").read_text()
    (tmp_path / "model_parameters.svh").write_text(
        "\n".join(line for line in text.splitlines() if "SHIFT_COUNTS" not in line))
    with pytest.raises(spice.SimulationError):
        model.compile_model(tmp_path)


def test_parameter_text_carries_the_shift_and_the_reversal():
    values = model.model_values(0.4, 0.65, 0.99, 7.7e-5, [1e-7] * 6, {32: {"slope": 9.6e-5, "bow2": 0.005,
                                "bow3": -0.002, "lag": 8.0}}, 0.4, 3e-3, 375.0, 0.37, -2.8e-5, 78.0, 16.5, 61.0)
    lines = model.parameters("tt", values).splitlines()
    assert "    localparam real SHIFT_COUNTS = 78;" in lines
    assert "    localparam real REVERSAL_TIME = 16.5;" in lines
    assert "    localparam real FALL_DELAY = 61;" in lines
    with pytest.raises(TypeError):
        model.model_values(0.4, 0.65, 0.99, 7.7e-5, [1e-7] * 6, {32: {"slope": 9.6e-5, "bow2": 0.005, "bow3": -0.002,
                           "lag": 8.0}}, 0.4, 3e-3, 375.0, 0.37, -2.8e-5, 78.0)


def test_parameter_file_without_reversal_fails(tmp_path):
    text = (CASES / "model_typical.svh").read_text()
    (tmp_path / "model_parameters.svh").write_text(
        "\n".join(line for line in text.splitlines() if "REVERSAL_TIME" not in line))
    with pytest.raises(spice.SimulationError):
        model.compile_model(tmp_path)


def test_slow_ramp_at_its_own_code(tmp_path):
    typical_model(tmp_path, "model_ss_cold.svh")
    text = (CASES / "model_ss_cold.svh").read_text()
    _, edges, _ = model.run_model(tmp_path, 51, [0.25, 0.99], "points", quiet=True)
    assert edges == pytest.approx([edge_code_by_hand(text, 51, level)[0] for level in (0.25, 0.99)], abs=0.02)


def test_faster_trim_gives_lower_codes(tmp_path):
    typical_model(tmp_path)
    slow, _, _ = model.run_model(tmp_path, 0, [0.5], "slow", quiet=True)
    fast, _, _ = model.run_model(tmp_path, 63, [0.5], "fast", quiet=True)
    assert slow[0] > fast[0] + 150


def test_model_without_trim_fails(tmp_path):
    typical_model(tmp_path)
    (tmp_path / "inputs.txt").write_text("0.5\n")
    done = subprocess.run(["vvp", "-n", "model_bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert "no +trim" in done.stdout + done.stderr


def test_release_step_less_the_ramp_share():
    times = numpy.arange(0, 6e-6, 2e-9)
    far = numpy.where(times < ramp.PRESET, 1.0, 1.0 - 64 * measure.LSB)
    left = numpy.where(times < 1.001e-6, 0.0, 3.5e-3)
    for sign in (1, -1):
        step, spread = model.release_step(times, 0.4 * (far - 1.0) + sign * left, far, 0.4)
        assert step == pytest.approx(sign * 3.5e-3, abs=1e-6)
        assert spread < 1e-6
    step, _ = model.release_step(times, 0.8 * (far - 1.0) + left, far, 0.4)
    assert step == pytest.approx(3.5e-3 - 0.4 * 64 * measure.LSB, abs=1e-6)


def test_release_step_needs_the_settled_run():
    times = numpy.arange(0, 1.2e-6, 2e-9)
    with pytest.raises(MeasurementError):
        model.release_step(times, numpy.zeros_like(times), numpy.ones_like(times), 0.4)


def test_quiet_neighbours_stay_behind_the_victim():
    gates = numpy.linspace(1.2, 2.6, 141)
    levels = numpy.linspace(0.3, 1.6, 141)
    pixel = window.Pixel(gates, levels, 2.6)
    assert model.quiet(0.5, pixel).neighbours_signal == pytest.approx(0.5 + 200 * measure.LSB)
    near_top = model.quiet(1.2, pixel)
    assert near_top.neighbours_signal == pytest.approx(1.3 - 2e-3)
    assert near_top.neighbours_reset == pytest.approx(200 * measure.LSB)
    with pytest.raises(MeasurementError):
        model.quiet(1.25, pixel)


def test_full_ramp_lengths():
    assert model.full_counts(0) == 1700
    assert model.full_counts(63) == 1196
    slow = 0.7 * measure.LSB / measure.COUNT
    assert model.full_counts(63, slow) == pytest.approx(model.FULL_RISE / (0.7 * measure.LSB), abs=1)
    assert model.full_counts(63, slow / 10) == model.FULL_LIMIT
    assert model.full_counts(0, 2 * measure.LSB / measure.COUNT) == 1700


def test_edge_due_after_the_window_never_arrives(tmp_path):
    typical_model(tmp_path)
    # at 1.15 V the input crosses 16 counts before the 1248-count window ends and its edge is due 22 counts after
    codes, edges, _ = model.run_model(tmp_path, 35, [1.02, 1.15], "late", quiet=True)
    assert codes == [1023, 1023]
    assert edges[0] > 1040
    assert edges[1] == -9999


def test_cds_input_is_the_line_fall_between_the_crossings():
    assert model.cds_input({"rise_reset": 0.0036, "rise_signal": 0.9927}) == pytest.approx(0.9891)
    assert model.cds_input({"rise_reset": 0.0816, "rise_signal": 1.0707}) == pytest.approx(0.9891)


# reversal time and fall delay

LEADS = [float(lead) for lead in range(0, 42, 2)]


def test_reversal_time_known_answer():
    delivered = [lead <= 16 for lead in LEADS]
    assert model.reversal_time(LEADS, delivered) == pytest.approx(17.0)


def test_reversal_time_in_either_order():
    delivered = [lead <= 6 for lead in LEADS]
    assert model.reversal_time(LEADS[::-1], delivered[::-1]) == pytest.approx(7.0)
    assert model.reversal_time(LEADS, delivered) == pytest.approx(7.0)


@pytest.mark.parametrize("leads, delivered", [
    (LEADS, [True] * len(LEADS)),
    (LEADS, [False] * len(LEADS)),
    (LEADS, [lead <= 16 or lead == 30 for lead in LEADS]),
    (LEADS[:-1], [lead <= 16 for lead in LEADS]),
    ([float("nan")] + LEADS[1:], [lead <= 16 for lead in LEADS]),
])
def test_reversal_time_garbled_fails(leads, delivered):
    with pytest.raises(MeasurementError):
        model.reversal_time(leads, delivered)


def test_fall_delay_takes_the_longest_in_either_order():
    assert model.fall_delay([10.0, 20.0], [70.0, 75.0]) == pytest.approx(60.0)
    assert model.fall_delay([20.0, 10.0], [75.0, 70.0]) == pytest.approx(60.0)
    assert model.fall_delay([10.0, 20.0], [65.0, 82.0]) == pytest.approx(62.0)


@pytest.mark.parametrize("falls, outputs", [([], []), ([10.0], [5.0]), ([10.0, 20.0], [70.0]),
                                            ([10.0], [float("nan")])])
def test_fall_delay_garbled_fails(falls, outputs):
    with pytest.raises(MeasurementError):
        model.fall_delay(falls, outputs)


def pulse(rise, fall, stop=3e-6):
    """An output through 0.6 V at rise and at fall, on 2 ns edges."""
    times = numpy.arange(0, stop, 1e-9)
    return times, numpy.interp(times, [0, rise - 1e-9, rise + 1e-9, fall - 1e-9, fall + 1e-9, stop],
                               [0, 0, 1.2, 1.2, 0, 0])


def test_late_edge_known_answer():
    times, cmp = pulse(1.5003e-6, 1.6007e-6)
    edge, fall = model.late_edge(times, cmp, 1.2)
    assert edge == pytest.approx(1.5003e-6, abs=1e-12)
    assert fall == pytest.approx(1.6007e-6, abs=1e-12)


def test_late_edge_lost_reads_none():
    times = numpy.arange(0, 3e-6, 1e-9)
    assert model.late_edge(times, numpy.zeros_like(times), 1.2) is None


def test_late_edge_that_never_falls_fails():
    times, cmp = pulse(1.5e-6, 4e-6)
    with pytest.raises(MeasurementError):
        model.late_edge(times, cmp, 1.2)


def test_reversal_deck_falls_each_ramp_back_at_its_time(tmp_path):
    falls = [2.0e-6, 2.1e-6]
    deck = model.reversal_deck(tmp_path / "copy.spice", REST, 1.2, falls, 2.5e-6)
    ramps = [line for line in deck.splitlines() if line.startswith("vramp")]
    assert len(ramps) == 3
    start = REST - ramp.RUN_IN * measure.LSB
    for line, fall in zip(ramps[1:], falls):
        points = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        times, levels = points[::2], points[1::2]
        index = times.index(fall)
        assert levels[index] == pytest.approx(start + ramp.TARGET * (fall - ramp.RELEASE))
        assert times[index + 1] == pytest.approx(fall + model.REVERSAL_EDGE)
        assert levels[index + 1] == pytest.approx(start)
    assert "v(cmp2)" in deck and ".tran 1n 2.5e-06" in deck
    # the neighbours' copies load the shared lines as in the comparator run
    assert any(line.startswith("xodd ") and line.endswith("column_x128") for line in deck.splitlines())
    assert any(line.startswith("xeven ") and line.endswith("column_x127") for line in deck.splitlines())


def comparator_reversal(tmp_path, lead):
    program = tmp_path / "comparator_reversal.vvp"
    if not program.exists():
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "comparator_reversal", "-o", str(program),
                               str(CASES / "model_typical.svh"), str(spice.ROOT / "model/comparator_model.sv"),
                               str(CASES / "comparator_reversal.sv")], capture_output=True, text=True)
        assert done.returncode == 0 and not done.stdout.strip() and not done.stderr.strip(), done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(program), f"+lead={lead}"], capture_output=True, text=True, timeout=60)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def test_model_delivers_an_edge_due_within_the_reversal_time(tmp_path):
    text = (CASES / "model_typical.svh").read_text()
    found = comparator_reversal(tmp_path, 10.0)
    assert found["rose"] == pytest.approx(found["due"], abs=0.01)
    assert found["fell"] == pytest.approx(found["fall"] + figure_of(text, "FALL_DELAY"), abs=0.01)


def test_model_drops_an_edge_due_beyond_the_reversal_time(tmp_path):
    found = comparator_reversal(tmp_path, 25.0)
    assert found["rose"] == -1.0 and found["fell"] == -1.0


def test_model_edge_without_reversal_comes_at_its_delay(tmp_path):
    found = comparator_reversal(tmp_path, -50.0)
    assert found["rose"] == pytest.approx(found["due"], abs=0.01)
    # the input falls back 50 ns after the edge, and the output with it
    assert found["fell"] == pytest.approx(found["fall"], abs=0.01)
