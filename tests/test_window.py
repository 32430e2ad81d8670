import re
from pathlib import Path

import numpy
import pytest

from missca import array, conversion, interference, measure, ramp, spice, window

LSB, COUNT = measure.LSB, measure.COUNT
SLOPE = LSB / COUNT
REST, PIXEL_REST, VDDL = 1.0, 1.6, 1.2
START = REST - ramp.RUN_IN * LSB


def full_ramp():
    times = numpy.arange(0, 14e-6, 1e-9)
    far = numpy.where(times < ramp.PRESET, REST, START + SLOPE * numpy.clip(times - ramp.RELEASE, 0, None))
    return ramp.FullRamp(times, far, far - 0.6, START - 0.6)


def prepared():
    pixel = window.Pixel(numpy.array([0.0, 3.0]), numpy.array([PIXEL_REST - 2.6, PIXEL_REST + 0.4]), 2.6)
    return array.Prepared(None, None, 35, full_ramp(), pixel)


def planned(step, counts=window.COUNTS):
    phases = window.phases(counts)
    reset = window.plan_window(START - 0.6, window.RESET_RELEASE, 0.0, counts)
    signal = window.plan_window(START - 0.6 + step, phases.signal_release, step / SLOPE, counts)
    return reset, signal


def line_level(times, reset, signal, step, lag=0.0, kick=None):
    """The far end of the line: rest, reset window, parked, signal window delayed by lag seconds."""
    far = numpy.full(times.size, REST)
    far[times >= ramp.PRESET] = START
    running = (times >= reset.release) & (times < reset.end)
    far[running] = START + SLOPE * (times[running] - reset.release)
    parked = times >= window.phases(reset.length).signal_preset
    far[parked] = START + step + SLOPE * numpy.clip(times[parked] - signal.release - lag, 0, None)
    if kick is not None:
        far[times >= kick] -= 0.5 * LSB
    return far


def waves(step, lag=0.0, kick=None, delay=300e-9, counts=window.COUNTS):
    reset, signal = planned(step, counts)
    times = numpy.arange(0, signal.end, 1e-9)
    far = line_level(times, reset, signal, step, lag, kick)
    pixel = numpy.where(times < window.phases(counts).transfer, PIXEL_REST, PIXEL_REST - step)
    crossings = (reset.release + 64 * COUNT, signal.release + 64 * COUNT + lag)
    victim = numpy.where(((times >= crossings[0] + delay) & (times < reset.end))
                         | (times >= crossings[1] + delay), VDDL, 0.0)
    found = {"times": times, "ramp_far": far, "pix_victim": pixel, "cmp_victim": victim, "cmp_even": victim,
             "cmp_odd": victim, window.INPUT: 0.4 * far}
    line = window.Line(times, line_level(times, reset, signal, step))
    return found, line, reset, signal


def analysed(step, lag=0.0, kick=None, lead=None):
    found, line, reset, signal = waves(step, lag, kick)
    return window.analysed(found, full_ramp(), line, reset, signal, VDDL, None if lead is None else {"signal": lead})


def test_half_scale_expected_code_and_edges():
    result = analysed(0.5)
    assert result["expected"] == pytest.approx(512.0, abs=0.01)
    assert result["follow"]["reset"] == pytest.approx(0.0, abs=0.005)
    assert result["follow"]["signal"] == pytest.approx(0.0, abs=0.005)
    reset, signal = planned(0.5)
    assert result["edge_signal"] - result["edge_reset"] == pytest.approx(signal.release - reset.release, abs=1e-10)
    assert (result["edge_signal"] - signal.zero) / COUNT == pytest.approx(512 + 64 + 30, abs=0.01)


def test_late_line_reads_high_and_early_line_low():
    assert analysed(0.5, lag=0.3 * COUNT)["follow"]["signal"] == pytest.approx(0.3, abs=0.005)
    assert analysed(0.5, lag=-0.3 * COUNT)["follow"]["signal"] == pytest.approx(-0.3, abs=0.005)
    assert analysed(0.5, lag=0.3 * COUNT)["follow"]["reset"] == pytest.approx(0.0, abs=0.005)


def test_window_that_strays_fails_in_either_direction():
    for lag in (0.15, -0.15):
        result = analysed(0.25, lag=lag * COUNT)
        assert list(window.strays(result)) == ["signal"]
        with pytest.raises(SystemExit):
            conversion.checked(result, "stray")
    assert conversion.checked(analysed(0.25, lag=0.05 * COUNT), "close")["follow"]["signal"] == pytest.approx(0.05, abs=0.005)


def test_worst_window_in_both_orders():
    early, late = analysed(0.5, lag=-0.04 * COUNT), analysed(0.5, lag=0.07 * COUNT)
    assert conversion.follow_worst([early, late]) == pytest.approx(0.07, abs=0.005)
    assert conversion.follow_worst([late, early]) == pytest.approx(0.07, abs=0.005)


def test_neighbours_kick_is_left_to_the_interference_bench():
    reset, signal = planned(0.5)
    kick = signal.release + 60 * COUNT
    assert window.strays(analysed(0.5, kick=kick))
    assert not window.strays(analysed(0.5, kick=kick, lead=16 * LSB))


def test_crossing_outside_the_window_fails():
    found, line, reset, signal = waves(0.5)
    found["pix_victim"] = numpy.where(found["times"] < window.TRANSFER, PIXEL_REST, PIXEL_REST - 0.5 - 100 * LSB)
    with pytest.raises(measure.MeasurementError):
        window.analysed(found, full_ramp(), line, reset, signal, VDDL)


def test_garbled_waveform_fails():
    found, line, reset, signal = waves(0.5)
    found["ramp_far"] = found["ramp_far"].copy()
    found["ramp_far"][3000] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        window.analysed(found, full_ramp(), line, reset, signal, VDDL)
    found, line, reset, signal = waves(0.5)
    del found["pix_victim"]
    with pytest.raises(KeyError):
        window.analysed(found, full_ramp(), line, reset, signal, VDDL)


def test_missing_comparator_edge_fails():
    found, line, reset, signal = waves(0.5)
    found["cmp_victim"] = numpy.zeros(found["times"].size)
    with pytest.raises(measure.MeasurementError):
        window.analysed(found, full_ramp(), line, reset, signal, VDDL)


def test_edge_code_follows_the_edges_not_the_count():
    result = analysed(0.5)
    assert conversion.edge_code(result) == pytest.approx(512.0, abs=0.01)
    late = analysed(0.5, lag=0.3 * COUNT)
    assert conversion.edge_code(late) == pytest.approx(512.3, abs=0.01)


def history_with_lags(lags):
    """A stand-in for the ramp-only run: the line follows the planned levels, its signal window late by each lag in turn."""
    calls = []

    def history(prepared, plan, stop, name, pixels):
        lag = lags[min(len(calls), len(lags) - 1)] * COUNT
        calls.append((plan, pixels, stop))
        (_, first), (signal_preset, second) = plan.vrst[1:]
        reset_release, reset_end, signal_release = plan.reset[1][0], plan.reset[2][0], plan.reset[3][0]
        times = numpy.arange(0, stop, 1e-9)
        far = numpy.full(times.size, REST)
        far[times >= ramp.PRESET] = first + 0.6
        running = (times >= reset_release) & (times < reset_end)
        far[running] += SLOPE * (times[running] - reset_release)
        parked = times >= signal_preset
        far[parked] = second + 0.6 + SLOPE * numpy.clip(times[parked] - signal_release - lag, 0, None)
        return times, far, far - 0.6

    return history, calls


def test_window_plan_takes_up_the_line_lag(monkeypatch):
    history, calls = history_with_lags([0.7])
    monkeypatch.setattr(ramp, "history", history)
    (reset, signal), line = window.windows(prepared(), conversion.quiet(0.5), "lagging")
    assert len(calls) == 2
    assert window.preset_error(line, full_ramp(), signal, 0.5) == pytest.approx(0.0, abs=window.PRESET_TOLERANCE)
    assert (signal.release - signal.zero) / COUNT == pytest.approx(512 - 0.7, abs=0.01)
    plan, (victim, neighbours), _ = calls[-1]
    assert plan.vrst[1][1] == pytest.approx(START - 0.6)
    assert victim == [(0, PIXEL_REST), (window.TRANSFER, pytest.approx(PIXEL_REST - 0.5))]
    assert neighbours[1] == (window.QUIET_SHIFT, pytest.approx(PIXEL_REST - window.QUIET * LSB))
    assert neighbours[2] == (window.TRANSFER, pytest.approx(PIXEL_REST - 0.5 - window.QUIET * LSB))


def test_window_plan_that_never_settles_fails(monkeypatch):
    history, calls = history_with_lags([0.5, 0.0, 0.5, 0.0])
    monkeypatch.setattr(ramp, "history", history)
    with pytest.raises(measure.MeasurementError):
        window.windows(prepared(), conversion.quiet(0.5), "wandering")
    assert len(calls) == window.PLAN_RUNS


def test_truncated_waveform_file_fails():
    with pytest.raises(spice.SimulationError):
        window.read_waves(Path(__file__).parent / "cases" / "window_waves_truncated.data")


def edges(reset, signal):
    return {"edge_reset": 1.5e-6 + reset, "zero_reset": 1.0e-6, "edge_signal": 9.0e-6 + signal, "zero_signal": 3.0e-6}


def test_interference_shift_known_answer_and_sign():
    quiet = edges(0.0, 0.0)
    later = edges(0.0, 2e-9)
    assert interference.shift(quiet, later) == pytest.approx(0.2, abs=1e-9)
    assert interference.shift(later, quiet) == pytest.approx(-0.2, abs=1e-9)
    # a reset edge that moves with the signal edge is no shift: CDS takes it out
    assert interference.shift(quiet, edges(2e-9, 2e-9)) == pytest.approx(0.0, abs=1e-9)


def test_interference_shift_needs_every_edge():
    broken = edges(0.0, 0.0)
    del broken["edge_signal"]
    with pytest.raises(KeyError):
        interference.shift(edges(0.0, 0.0), broken)


def test_flags_accept_saturation_only_where_asked():
    assert window.flags_accepted(0, 0, 1, 1)
    assert not window.flags_accepted(1, 0, 1, 1)
    assert window.flags_accepted(1, 0, 1, 1, saturation=True)
    for missing in ((0, 0, 0, 1), (0, 0, 1, 0), (1, 0, 0, 1)):
        assert not window.flags_accepted(*missing, saturation=True)


def test_flags_refuse_under_range():
    assert not window.flags_accepted(0, 1, 1, 1)
    assert not window.flags_accepted(0, 1, 1, 1, saturation=True)


def test_logic_flags_follow_the_capture_vector():
    """The deck's digital outputs list the result from its top bit, then the flags, as capture_cosim packs them."""
    text = (spice.ROOT / "rtl/capture_cosim.sv").read_text()
    packed = re.search(r"assign outputs = \{result, ([\w, ]+)\};", text)
    assert packed and packed[1].split(", ") == array.RESULTS[array.RESULT_BITS:]
    width = re.search(r"output logic \[(\d+):0\] outputs", text)
    assert int(width[1]) + 1 == len(array.RESULTS)
    lines = array.logic(array.Logic([(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]), 1.2, "clock.text")
    outputs = next(line for line in lines if line.startswith("aoutputs"))
    assert re.findall(r"\[([^]]*)\]", outputs)[1].split() == [f"result{bit}" for bit in range(11, -1, -1)] + \
        array.RESULTS[array.RESULT_BITS:]


def test_phase_times_follow_the_window_length():
    short, long = window.phases(128), window.phases(224)
    assert (short.transfer, short.signal_preset, short.signal_release, short.stop) == pytest.approx((2.6e-6, 3.4e-6, 3.6e-6, 4.88e-6))
    assert (short.transfer, short.signal_preset, short.signal_release) == (window.TRANSFER, window.SIGNAL_PRESET, window.SIGNAL_RELEASE)
    assert (long.transfer, long.signal_preset, long.signal_release, long.stop) == pytest.approx((3.56e-6, 4.36e-6, 4.56e-6, 6.8e-6))


def test_window_carries_its_length():
    reset, signal = planned(0.5, 224)
    assert (reset.length, signal.length) == (224, 224)
    assert reset.end - reset.release == pytest.approx(2.24e-6)
    plan = window.control_plan(reset, signal, 35, VDDL)
    assert [time for time, _ in plan.reset] == pytest.approx([0, reset.release, reset.end, signal.release, signal.end])
    assert plan.vrst[2][0] == pytest.approx(4.36e-6)
    victim, neighbours = window.column_lines(conversion.quiet(0.5), PIXEL_REST, 224)
    assert victim[1][0] == neighbours[2][0] == pytest.approx(3.56e-6)
    short = window.control_plan(*planned(0.5), 35, VDDL)
    assert short.vrst[2][0] == window.SIGNAL_PRESET


def test_long_windows_plan_and_read_the_same_code(monkeypatch):
    history, calls = history_with_lags([0.0])
    monkeypatch.setattr(ramp, "history", history)
    (reset, signal), line = window.windows(prepared(), conversion.quiet(0.5), "long", 224)
    assert len(calls) == 1 and calls[0][2] == pytest.approx(signal.end)
    assert signal.release == pytest.approx(4.56e-6, abs=COUNT)
    found, _, _, _ = waves(0.5, counts=224)
    result = window.analysed(found, full_ramp(), line, reset, signal, VDDL)
    assert result["expected"] == pytest.approx(512.0, abs=0.01)
    assert conversion.edge_code(result) == pytest.approx(512.0, abs=0.01)
    assert not window.strays(result)


def reset_kick(lead, counts=224):
    """Waves with the line knocked down half an lsb just after neighbours lead counts ahead of the victim cross its reset window."""
    found, line, reset, signal = waves(0.5, counts=counts)
    kick = reset.release + (64.5 - lead) * COUNT
    found["ramp_far"] = found["ramp_far"] - 0.5 * LSB * ((found["times"] >= kick) & (found["times"] < reset.end))
    return found, line, reset, signal


def test_neighbours_crossing_the_reset_window_first_are_checked_before_their_kick():
    found, line, reset, signal = reset_kick(4)
    assert window.strays(window.analysed(found, full_ramp(), line, reset, signal, VDDL))
    result = window.analysed(found, full_ramp(), line, reset, signal, VDDL, {"reset": 4 * LSB})
    assert not window.strays(result)
    assert (result["edge_reset"] - result["neighbours_reset"]) / COUNT == pytest.approx(0.0, abs=1e-6)
    assert "neighbours_signal" not in result
    # the same lead with its sign swapped checks the line after the kick
    assert window.strays(window.analysed(found, full_ramp(), line, reset, signal, VDDL, {"reset": -4 * LSB}))


def test_neighbours_crossing_after_the_victim_leave_its_crossing_checked():
    found, line, reset, signal = reset_kick(-4)
    for leads in (None, {"reset": -4 * LSB}):
        assert not window.strays(window.analysed(found, full_ramp(), line, reset, signal, VDDL, leads))


def test_neighbour_leads_by_window():
    reset, signal = planned(0.5, 224)
    assert window.neighbour_leads(conversion.quiet(0.5), reset, signal) == {}
    both = window.Conversion(0.5, -4 * LSB, 0.5 + 20 * LSB)
    assert window.neighbour_leads(both, reset, signal) == pytest.approx({"reset": 4 * LSB, "signal": -20 * LSB})
    assert window.neighbour_leads(window.Conversion(0.5, 200 * LSB, 0.5 - 16 * LSB), *planned(0.5)) == pytest.approx({"signal": 16 * LSB})


def test_missing_neighbour_edge_fails():
    found, line, reset, signal = waves(0.5, counts=224)
    found["cmp_even"] = numpy.where(found["times"] < signal.release, 0.0, VDDL)
    with pytest.raises(measure.MeasurementError):
        window.analysed(found, full_ramp(), line, reset, signal, VDDL, {"reset": 0.0})
    assert "neighbours_signal" in window.analysed(found, full_ramp(), line, reset, signal, VDDL, {"signal": 0.0})


def test_victim_edge_after_its_window_fails():
    found, line, reset, signal = waves(0.5, delay=170 * COUNT, counts=224)
    with pytest.raises(measure.MeasurementError):
        window.analysed(found, full_ramp(), line, reset, signal, VDDL)


def test_pixel_steps_above_its_reset_level():
    pixel = prepared().pixel
    assert pixel.gate_for_step(-48 * LSB) == pytest.approx(2.6 + 48 * LSB)
    assert pixel.gate_for_step(0.5) == pytest.approx(2.1)
    with pytest.raises(measure.MeasurementError):
        pixel.gate_for_step(-0.5)


def test_held_switches_keep_every_plate_on_vref():
    reset, signal = planned(0.5)
    running = window.control_plan(reset, signal, 35, VDDL)
    held = window.control_plan(reset, signal, 35, VDDL, held=True)
    assert running.plate_supply == [(0, 0), (window.AUTO_ZERO_END + 20e-9, VDDL)]
    assert running.plate_reference == [(0, VDDL), (window.AUTO_ZERO_END + 40e-9, 0)]
    assert held.plate_supply is None and held.plate_reference is None


def plate_waves(step, gain=0.4):
    reset, _ = planned(0.5)
    times = numpy.arange(0, reset.end, 1e-9)
    far = numpy.where(times < reset.release, REST, REST + SLOPE * (times - reset.release))
    difference = gain * far - numpy.where(times > window.AUTO_ZERO_END + 30e-9, step, 0.0)
    return times, far, difference, reset


def test_input_gain_from_the_ramp_line():
    assert window.input_gain(*plate_waves(0.03)) == pytest.approx(0.4, rel=1e-3)
    assert window.input_gain(*plate_waves(0.03, gain=0.8)) == pytest.approx(0.8, rel=1e-3)


def test_input_that_does_not_follow_the_ramp_fails():
    with pytest.raises(measure.MeasurementError):
        window.input_gain(*plate_waves(0.03, gain=0.0))


def test_later_crossing_of_an_odd_victim():
    even = {"input_after": 0.004, "input_gain": 0.39}
    odd = {"input_after": -0.026, "input_gain": 0.4}
    assert window.later_crossing(even, odd) == pytest.approx(0.075)
    assert window.later_crossing(odd, even) == pytest.approx(-0.030 / 0.39)


def test_bench_clock_rises_half_a_nanosecond_into_each_count():
    lines = array.clock_vector(25e-9).splitlines()
    times = [float(line.split()[0]) for line in lines]
    assert lines[0] == "0 0s"
    assert times[1:5] == pytest.approx([0.51e-9, 5.51e-9, 10.51e-9, 15.51e-9])
    assert [line.split()[1] for line in lines[1:5]] == ["1s", "0s", "1s", "0s"]
    assert times[-1] > 25e-9 and len(lines) == 7


def test_logic_is_clocked_from_its_vector_file():
    plan = array.Logic(reset_n=[(0, 0)], enable=[(0, 0)], load=[(0, 0)], phase=[(0, 0)], presets=[(0, 5)])
    lines = array.logic(plan, 1.2, "run_clock.text")
    assert 'd_source(input_file="run_clock.text")' in "\n".join(lines)
    assert not any(line.startswith("vclock") for line in lines)
    logic = next(line for line in lines if line.startswith("alogic"))
    assert logic.split("[")[1].split()[0] == "clock_d"


def test_run_without_the_logic_stops_after_its_signal_edges(tmp_path):
    bench = prepared()
    bench.copy = tmp_path / "neighbours.spice"
    reset, signal = planned(0.5, 224)
    item = window.Conversion(0.5, 0.2, 0.7)
    stop = signal.release + 160 * COUNT
    text = window.deck(bench, item, VDDL, reset, signal, False, "case", until=160 * COUNT)
    assert f".tran 2n {stop:.12g}" in text
    assert f".tran 2n {signal.end:.12g}" in window.deck(bench, item, VDDL, reset, signal, False, "case")
    with pytest.raises(ValueError):
        window.deck(bench, item, VDDL, reset, signal, True, "case", until=160 * COUNT)


@pytest.mark.parametrize("code, pins, shifters", [(35, "trim_high trim_high trim_low trim_low trim_low trim_high", 2),
                                                  (0, "trim_low " * 5 + "trim_low", 1), (63, "trim_high " * 5 + "trim_high", 1)])
def test_trim_bits_of_one_level_share_a_shifter(code, pins, shifters):
    controls = array.Controls(az=[(0, 0)], reset=[(0, 0)], hold=[(0, 0)], vrst=[(0, 0.4)], trim=code)
    lines = array.shared_blocks(controls, VDDL)
    ramp_line = next(line for line in lines if line.startswith("xramp "))
    assert f"reset hold {pins} vbr" in ramp_line
    assert sum(1 for line in lines if line.startswith("xtrim_")) == shifters


def test_one_operating_point_for_each_circuit_and_start(tmp_path, monkeypatch):
    runs = []

    def operating_point(text, folder, name):
        runs.append((name, text))
        return Path(folder) / f"{name}.nodeset"

    monkeypatch.setattr(spice, "operating_point", operating_point)
    bench = prepared()
    bench.folder, bench.copy = tmp_path, tmp_path / "neighbours.spice"
    reset, signal = planned(0.5, 224)
    even, odd = window.Conversion(0.5, 0.2, 0.7), window.Conversion(0.5, 0.2, 0.7, victim_odd=True)
    starts = [window.operating_point(bench, item, VDDL, reset, signal, held)
              for item, held in ((even, False), (window.Conversion(0.1, -0.1, 0.1), False), (even, True), (odd, False))]
    assert starts == ["start_even.nodeset", "start_even.nodeset", "start_even_held.nodeset", "start_odd.nodeset"]
    assert [name for name, _ in runs] == ["start_even", "start_even_held", "start_odd"]
    assert all("d_cosim" not in text for _, text in runs)
    text = window.deck(bench, even, VDDL, reset, signal, False, "case", start=starts[0])
    assert text.index(".include start_even.nodeset") < text.index(".tran")


def test_previous_row_starts_where_a_full_signal_window_stands_128_counts_before_its_end():
    previous = window.previous_row(full_ramp())
    assert previous.start == pytest.approx(START - 0.6 + 1120 * LSB, abs=1e-6)
    assert previous.fall == pytest.approx(window.PREVIOUS_RELEASE + 128 * COUNT)
    assert previous.lead == pytest.approx(previous.fall + 60 * COUNT)
    assert previous.lead / COUNT == pytest.approx(round(previous.lead / COUNT))


def test_previous_row_needs_a_full_ramp_as_long_as_a_signal_window():
    times = numpy.arange(0, 8e-6, 1e-9)
    short = ramp.FullRamp(times, START + SLOPE * times, START - 0.6 + SLOPE * times, START - 0.6)
    with pytest.raises(measure.MeasurementError):
        window.previous_row(short)


def test_plan_behind_a_previous_row_moves_by_its_lead():
    reset, signal = planned(0.5)
    plan = window.control_plan(reset, signal, 35, VDDL)
    previous = window.Previous(1.4)
    lead = previous.lead
    behind = window.after_previous(plan, previous, VDDL)
    assert behind.az == [(0, VDDL), (lead, VDDL), (lead + window.AUTO_ZERO_END, 0)]
    assert behind.reset[:2] == [(0, VDDL), (window.PREVIOUS_RELEASE, 0)]
    assert behind.reset[2] == (pytest.approx(lead - 60 * COUNT), VDDL)
    assert behind.reset[3:] == [(time + lead, level) for time, level in plan.reset]
    assert behind.hold == behind.reset
    assert behind.vrst[0] == (0, 1.4)
    assert behind.vrst[1][1] == pytest.approx(ramp.start_level(array.conditions()["ramp_rest"]))
    assert behind.vrst[2:] == [(time + lead, level) for time, level in plan.vrst]
    assert behind.plate_supply == [(0, 0)] + [(time + lead, level) for time, level in plan.plate_supply]
    held = window.after_previous(window.control_plan(reset, signal, 35, VDDL, held=True), previous, VDDL)
    assert held.plate_supply is None and held.plate_reference is None


def test_deck_behind_a_previous_row_runs_longer_from_its_own_operating_point(tmp_path, monkeypatch):
    runs = []

    def operating_point(text, folder, name):
        runs.append((name, text))
        return Path(folder) / f"{name}.nodeset"

    monkeypatch.setattr(spice, "operating_point", operating_point)
    bench = prepared()
    bench.folder, bench.copy = tmp_path, tmp_path / "neighbours.spice"
    reset, signal = planned(0.5)
    item, previous = window.Conversion(0.5, 0.2, 0.7), window.Previous(1.4)
    starts = [window.operating_point(bench, item, VDDL, reset, signal, False, found) for found in (None, previous)]
    assert starts == ["start_even.nodeset", "start_even_previous.nodeset"]
    first, behind = (text for _, text in runs)
    assert f".tran 2n {signal.end:.12g}" in first
    assert f".tran 2n {signal.end + previous.lead:.12g}" in behind
    assert "pwl(0 1.4" in behind and "pwl(0 1.4" not in first
