import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from missca import interference, measure, window

LSB, COUNT = measure.LSB, measure.COUNT
DELAY = 27.3456


def peaked(peak, height, width):
    return lambda lead: height / (1 + ((lead - peak) / width) ** 2)


def test_lead_and_case_names():
    assert interference.label(-4) == "m4"
    assert interference.label(0.25) == "0p25"
    assert interference.label(interference.lead_of(-0.0001)) == "0"
    assert interference.case_name("reset", -4) == "reset_m4"
    assert interference.case_name("signal", 0.25) == "signal_0p25"
    assert interference.case_name("both", -27.346) == "both_m27p346"
    assert interference.case_name("quiet", 0.0) == "quiet"


def test_cases_set_the_neighbours_pixel_steps():
    quiet = interference.case("quiet", 0.0)
    assert (quiet.victim, quiet.neighbours_reset, quiet.neighbours_signal) == pytest.approx((0.5, 200 * LSB, 0.5 + 200 * LSB))
    reset = interference.case("reset", 4)
    assert (reset.neighbours_reset, reset.neighbours_signal) == pytest.approx((-4 * LSB, 0.5 + 200 * LSB))
    signal = interference.case("signal", -4)
    assert (signal.neighbours_reset, signal.neighbours_signal) == pytest.approx((200 * LSB, 0.5 + 4 * LSB))
    both = interference.case("both", 0.25)
    assert (both.neighbours_reset, both.neighbours_signal) == pytest.approx((-0.25 * LSB, 0.5 - 0.25 * LSB))
    assert both.odd_signal is None
    image = interference.case("image", 0.25, 0.08)
    assert (image.neighbours_reset, image.neighbours_signal) == pytest.approx((200 * LSB, 0.5 - 0.25 * LSB))
    assert image.odd_signal == pytest.approx(0.5 - 0.25 * LSB - 0.08)
    with pytest.raises(ValueError):
        interference.case("reset_signal", 0)
    for later in (None, 0.0, -0.08):
        with pytest.raises(measure.MeasurementError):
            interference.case("image", 0.25, later)


def test_coarse_leads_start_at_minus_the_delay():
    assert interference.coarse_leads(DELAY) == [-27.346, -16, -4, -1, -0.25, 0, 0.25, 0.5, 1, 4, 16, 48]
    assert interference.coarse_leads(3) == [-3, -1, -0.25, 0, 0.25, 0.5, 1, 4, 16, 48]
    assert interference.coarse_leads(16).count(-16) == 1


def refined(function, leads=None):
    leads = leads or interference.coarse_leads(DELAY)
    brackets = {"mode": interference.Bracket(leads, [function(lead) for lead in leads])}
    calls = []

    def evaluate(pairs):
        calls.append(pairs)
        return [function(lead) for _, lead in pairs]

    rounds = interference.refine(brackets, evaluate)
    return brackets["mode"], rounds, calls


@pytest.mark.parametrize("peak, height, width", [(0.13, 0.2, 0.3), (0.37, 0.2, 0.3), (-2.6, -0.3, 1.0), (9.0, 0.1, 5.0)])
def test_refinement_finds_a_known_peak(peak, height, width):
    bracket, rounds, calls = refined(peaked(peak, height, width))
    assert bracket.best == pytest.approx(peak, abs=interference.RESOLUTION)
    assert bracket.value == pytest.approx(abs(height), rel=1e-3)
    assert bracket.width <= interference.RESOLUTION
    assert rounds < interference.ROUNDS
    assert all(len(pairs) <= interference.ROUND_RUNS for pairs in calls)


def test_coarse_worst_on_either_side_of_the_peak():
    for peak in (0.13, 0.37):
        leads = interference.coarse_leads(DELAY)
        shifts = [peaked(peak, 0.2, 0.3)(lead) for lead in leads]
        assert leads[measure.worst_magnitude(shifts)[1]] == 0.25
    assert interference.Bracket(leads, [peaked(0.13, 0.2, 0.3)(lead) for lead in leads]).best == 0.25


def test_refinement_at_the_end_of_the_search():
    bracket, _, _ = refined(peaked(60.0, 0.1, 30.0))
    assert bracket.best == pytest.approx(48.0, abs=interference.RESOLUTION)
    bracket, _, _ = refined(peaked(-40.0, -0.1, 30.0))
    assert bracket.best == pytest.approx(-27.346, abs=interference.RESOLUTION)


def test_refinement_of_three_brackets_together():
    functions = {"reset": peaked(0.26, -0.16, 0.3), "signal": peaked(0.24, 0.08, 0.2), "both": peaked(5.0, -0.11, 3.0)}
    leads = interference.coarse_leads(DELAY)
    brackets = {mode: interference.Bracket(leads, [function(lead) for lead in leads]) for mode, function in functions.items()}
    rounds = interference.refine(brackets, lambda pairs: [functions[mode](lead) for mode, lead in pairs])
    for mode, peak in (("reset", 0.26), ("signal", 0.24), ("both", 5.0)):
        assert brackets[mode].best == pytest.approx(peak, abs=interference.RESOLUTION)
    assert rounds < interference.ROUNDS


def test_both_windows_are_refined_only_where_they_hold_the_largest_magnitude():
    def brackets(reset, signal, both, image=0.0):
        return {mode: interference.Bracket([0.0, 1.0], [value, 0.0])
                for mode, value in (("reset", reset), ("signal", signal), ("both", both), ("image", image))}

    assert interference.searched_modes(brackets(-0.1, 0.05, 0.08)) == ["reset", "signal", "image"]
    assert interference.searched_modes(brackets(0.05, -0.1, 0.08)) == ["reset", "signal", "image"]
    assert interference.searched_modes(brackets(-0.05, 0.08, -0.1)) == ["reset", "signal", "both", "image"]
    assert interference.searched_modes(brackets(0.08, -0.05, 0.08)) == ["reset", "signal", "both", "image"]
    assert interference.searched_modes(brackets(0.05, 0.02, 0.08, 0.1)) == ["reset", "signal", "image"]


def test_worst_from_unequal_values_in_both_orders():
    first = interference.Bracket([0.0, 1.0, 2.0], [0.1, -0.3, 0.2])
    second = interference.Bracket([0.0, 1.0, 2.0], [-0.3, 0.1, 0.2])
    assert (first.best, first.value, first.low, first.high) == (1.0, pytest.approx(0.3), 0.0, 2.0)
    assert (second.best, second.value, second.low, second.high) == (0.0, pytest.approx(0.3), 0.0, 1.0)


def test_delay_must_be_a_positive_number():
    result = {"edge_reset": 2.0e-6, "crossing_reset": 1.7e-6}
    assert interference.delay_counts(result) == pytest.approx(30.0)
    for edge in (1.6e-6, math.nan):
        with pytest.raises(measure.MeasurementError):
            interference.delay_counts(result | {"edge_reset": edge})


def test_delay_whose_late_neighbours_outlast_the_run_fails():
    result = {"crossing_reset": 1.7e-6}
    assert interference.delay_counts(result | {"edge_reset": 1.7e-6 + 47 * COUNT}) == pytest.approx(47)
    with pytest.raises(measure.MeasurementError):
        interference.delay_counts(result | {"edge_reset": 1.7e-6 + 49 * COUNT})


RESET_SHIFT = peaked(0.26, -0.16, 0.3)
SIGNAL_SHIFT = peaked(0.24, 0.08, 0.2)
# the odd neighbours' part where they cross the signal window too, and their later crossing in volts
ODD_SHIFT = peaked(0.24, 0.06, 0.2)
LATER = 0.08


def synthetic(bench, conversion, name, neighbours_flip, with_logic, plan, held, max_step, until, drop=None):
    """A stand-in for an array run: edges moved by known functions of the neighbours' leads."""
    reset_lead = -conversion.neighbours_reset / LSB
    signal_lead = (conversion.victim - conversion.neighbours_signal) / LSB
    crossing_reset, crossing_signal = 64 * COUNT, 1000 * COUNT
    result = {"zero_reset": 0.0, "zero_signal": 0.0, "follow": {"reset": 0.0, "signal": 0.0},
              "crossing_reset": crossing_reset, "crossing_signal": crossing_signal,
              "edge_reset": crossing_reset + DELAY * COUNT, "edge_signal": crossing_signal + DELAY * COUNT}
    if abs(reset_lead) < 100:
        result["edge_reset"] -= RESET_SHIFT(reset_lead) * COUNT
        result["neighbours_reset"] = result["edge_reset"] - reset_lead * COUNT
    odd_lead = (conversion.victim - conversion.odd_signal - LATER) / LSB if conversion.odd_signal is not None else math.inf
    if abs(signal_lead) < 100:
        result["edge_signal"] += (SIGNAL_SHIFT(signal_lead) + (ODD_SHIFT(odd_lead) if abs(odd_lead) < 100 else 0)) * COUNT
        result["neighbours_signal"] = result["edge_signal"] - signal_lead * COUNT
    if abs(odd_lead) < 100:
        result["odd_neighbours_signal"] = result["edge_signal"] - odd_lead * COUNT
    if drop and drop in name:
        del result[f"neighbours_{drop.split('_')[0]}"]
    return result


def searched(monkeypatch, capsys, stand_in=synthetic, first_later=LATER):
    monkeypatch.setattr(window, "simulate", stand_in)
    monkeypatch.setattr(window, "first_odd", lambda bench, conversion, plan: {"victim_odd": conversion.victim_odd})
    monkeypatch.setattr(window, "later_crossing", lambda even, odd: first_later if odd["victim_odd"] else math.nan)
    with ThreadPoolExecutor(max_workers=2) as pool:
        cases = interference.Cases(None, None, pool)
        delay, brackets, rounds = interference.search(cases)
        interference.report(cases, delay, brackets, rounds)
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        figures[match[1]] = float(match[2])
    return figures


def test_search_reports_each_mode_and_case(monkeypatch, capsys):
    figures = searched(monkeypatch, capsys)
    assert figures["delay_counts"] == pytest.approx(DELAY, rel=1e-4)
    assert figures["shift_reset_lsb"] == pytest.approx(0.16, rel=1e-3)
    assert figures["lead_reset_counts"] == pytest.approx(0.26, abs=interference.RESOLUTION)
    assert figures["measured_lead_reset_counts"] == pytest.approx(figures["lead_reset_counts"], abs=1e-6)
    assert figures["shift_signal_lsb"] == pytest.approx(0.08, rel=1e-3)
    assert figures["lead_signal_counts"] == pytest.approx(0.24, abs=interference.RESOLUTION)
    # both windows at one lead: the reset window's loss and the signal window's gain add; they hold less than
    # the reset window on the coarse grid, so their worst stays the coarse one
    leads = interference.coarse_leads(DELAY)
    both = max((abs(RESET_SHIFT(lead) + SIGNAL_SHIFT(lead)), lead) for lead in leads)
    assert figures["shift_both_lsb"] == pytest.approx(both[0], rel=1e-4)
    assert figures["lead_both_counts"] == both[1] == 0.25
    assert figures["bracket_both_counts"] == pytest.approx(0.5)
    assert figures["bracket_reset_counts"] <= interference.RESOLUTION
    assert {"measured_lead_both_reset_counts", "measured_lead_both_signal_counts"} <= set(figures)
    assert figures["later_mv"] == pytest.approx(LATER * 1e3)
    assert figures["shift_image_lsb"] == pytest.approx(0.14, rel=1e-3)
    assert figures["lead_image_counts"] == pytest.approx(0.24, abs=interference.RESOLUTION)
    assert figures["measured_lead_image_odd_counts"] == pytest.approx(figures["lead_image_counts"], abs=1e-6)
    assert figures["shift_lsb"] == pytest.approx(0.16, rel=1e-3)
    assert figures["reset_m4_lsb"] == pytest.approx(RESET_SHIFT(-4), abs=1e-5)
    assert figures["signal_0p25_lsb"] == pytest.approx(SIGNAL_SHIFT(0.25), abs=1e-5)
    assert figures["reset_m27p346_lsb"] < 0 < figures["signal_m27p346_lsb"]
    runs = sum(1 for name in figures if re.fullmatch(r"(reset|signal|both|image)_m?[\dp]+_lsb", name)) + 1
    assert figures["array_runs"] == runs


def test_missing_neighbour_edge_fails_the_search(monkeypatch, capsys):
    def dropping(*arguments, **keywords):
        return synthetic(*arguments, **keywords, drop="reset_0p25")

    with pytest.raises(measure.MeasurementError):
        searched(monkeypatch, capsys, dropping)


def test_stray_window_fails_the_search(monkeypatch, capsys):
    def straying(*arguments, **keywords):
        result = synthetic(*arguments, **keywords)
        if arguments[2] == "both_4":
            result["follow"]["reset"] = 0.2
        return result

    with pytest.raises(SystemExit):
        searched(monkeypatch, capsys, straying)


def test_image_worse_than_the_reset_window_sets_the_figure(monkeypatch, capsys):
    odd = peaked(0.3, 0.12, 0.2)
    monkeypatch.setattr(sys.modules[__name__], "ODD_SHIFT", odd)
    figures = searched(monkeypatch, capsys)
    worst = max(SIGNAL_SHIFT(lead / 1000) + odd(lead / 1000) for lead in range(0, 600))
    assert figures["shift_image_lsb"] == pytest.approx(worst, rel=1e-3)
    assert figures["shift_lsb"] == figures["shift_image_lsb"] > 0.16


def test_odd_neighbours_without_an_edge_fail_the_image_mode(monkeypatch, capsys):
    def dropping(*arguments, **keywords):
        result = synthetic(*arguments, **keywords)
        result.pop("odd_neighbours_signal", None)
        return result

    with pytest.raises(measure.MeasurementError):
        searched(monkeypatch, capsys, dropping)


def test_odd_neighbours_are_aligned_from_a_first_estimate(monkeypatch, capsys):
    figures = searched(monkeypatch, capsys, first_later=LATER + 0.7 * LSB)
    assert figures["later_mv"] == pytest.approx(LATER * 1e3, abs=1e-6)
    assert figures["alignment_counts"] == pytest.approx(0, abs=1e-6)
    assert figures["measured_lead_image_odd_counts"] == pytest.approx(figures["lead_image_counts"], abs=1e-6)
    figures = searched(monkeypatch, capsys, first_later=LATER - 0.4 * LSB)
    assert figures["later_mv"] == pytest.approx(LATER * 1e3, abs=1e-6)


def test_odd_neighbours_that_do_not_align_fail_the_search(monkeypatch, capsys):
    def drifting(*arguments, **keywords):
        result = synthetic(*arguments, **keywords)
        if "align" in arguments[2]:
            result["odd_neighbours_signal"] = result["neighbours_signal"] + 0.5 * COUNT
        return result

    with pytest.raises(measure.MeasurementError):
        searched(monkeypatch, capsys, drifting)


def test_aligned_run_serves_as_the_image_case_at_lead_zero(monkeypatch, capsys):
    names = []

    def recording(*arguments, **keywords):
        names.append(arguments[2])
        return synthetic(*arguments, **keywords)

    figures = searched(monkeypatch, capsys, recording, first_later=LATER + 0.7 * LSB)
    assert [name for name in names if name.startswith("align")] == ["align_0", "align_1"]
    assert "image_0" not in names
    assert figures["image_0_lsb"] == pytest.approx(SIGNAL_SHIFT(0) + ODD_SHIFT(0), abs=1e-5)
