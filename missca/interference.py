import argparse
import dataclasses
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import array, conversion, measure, window

MID_SCALE = 0.5
# the product's reset window; each window starts 64 lsb below the victim's crossing, so the later odd
# neighbours of a timing-shifted array also cross inside it
COUNTS = 224
# in image, the odd neighbours' pixels stand one timing shift lower than the even ones', so that all 255 cross the
# signal window together, as an image may have them
MODES = ("reset", "signal", "both", "image")
WINDOWS = ("reset", "signal", "image")
QUIET_STEP = window.QUIET * measure.LSB
# leads in counts, positive where the neighbours cross first; the search starts at minus the victim's delay
COARSE = (-16, -4, -1, -0.25, 0, 0.25, 0.5, 1, 4, 16, 48)
RESOLUTION = 0.02
ROUNDS = 20
DIGITS = 3
GOLDEN = (3 - math.sqrt(5)) / 2
ROUND_RUNS = 4
# the odd neighbours' later crossing, first read from their input step, is corrected from image runs at lead 0
# until their edge comes within ALIGNED counts of the even neighbours'
ALIGN_RUNS = 3
ALIGNED = 0.05
CONFIRM_STEP = 0.5e-9
# the victim crosses 64 counts into the signal window; the runs stop 96 counts later, which holds its edge and
# the neighbours' when they cross as far behind it as its delay (31.5 counts at ss_cold; delay_counts checks it)
SIGNAL_TAIL = 160
# the figures do not depend on the worker count, since every round waits for all of its runs
WORKERS = int(os.environ.get("MISSCA_WORKERS", 6))
HELD = True


def label(lead):
    return f"{lead:g}".replace("-", "m").replace(".", "p")


def case_name(mode, lead):
    return "quiet" if mode == "quiet" else f"{mode}_{label(lead)}"


def case(mode, lead, later=None):
    """The CDS pair of a mode, its neighbours crossing lead counts before the victim (after it where negative)
    in the windows that the mode names and 200 lsb behind it in the others. In image, the odd neighbours' pixels
    fall later volts less, the ramp volts by which an odd column crosses after an even one."""
    if mode != "quiet" and mode not in MODES:
        raise ValueError(f"no mode {mode!r}")
    reset = -lead * measure.LSB if mode in ("reset", "both") else QUIET_STEP
    signal = MID_SCALE - lead * measure.LSB if mode in ("signal", "both", "image") else MID_SCALE + QUIET_STEP
    if mode != "image":
        return window.Conversion(MID_SCALE, reset, signal)
    if later is None or not later > 0:
        raise measure.MeasurementError(f"the image mode needs the odd columns' later crossing, not {later}")
    return window.Conversion(MID_SCALE, reset, signal, odd_signal=signal - later)


def crossed(mode):
    return {"quiet": (), "reset": ("reset",), "signal": ("signal",), "both": ("reset", "signal"), "image": ("signal",)}[mode]


def shift(quiet, active):
    """Victim code shift in lsb from its edge times, against quiet neighbours."""
    return conversion.edge_code(active) - conversion.edge_code(quiet)


def delay_counts(quiet):
    """The victim's delay in its reset window, edge less crossing, in counts. The runs stop SIGNAL_TAIL counts into
    the signal window, which holds the edge of neighbours crossing one delay after the victim only while the
    victim's crossing and two delays fit inside it."""
    delay = (quiet["edge_reset"] - quiet["crossing_reset"]) / measure.COUNT
    if not math.isfinite(delay) or delay <= 0:
        raise measure.MeasurementError(f"the victim's delay reads {delay:g} counts")
    if window.RUN_IN + 2 * delay > SIGNAL_TAIL:
        raise measure.MeasurementError(f"the victim's delay of {delay:.4g} counts leaves the neighbours' latest edge "
                                       f"past the runs' stop, {SIGNAL_TAIL} counts into the signal window")
    return delay


def lead_of(value):
    """A lead rounded to the search's grid, without a negative zero."""
    return round(value, DIGITS) + 0.0


def coarse_leads(delay):
    return sorted({lead_of(-delay)} | {lead for lead in COARSE if lead >= -delay})


def measured_leads(result, mode):
    """Counts by which the neighbours' edge leads the victim's, in each window where the mode has them cross, and
    the odd neighbours' too in image."""
    leads = {}
    for label in crossed(mode):
        keys = {label: f"neighbours_{label}"} | ({"odd": f"odd_neighbours_{label}"} if mode == "image" else {})
        for name, key in keys.items():
            if key not in result:
                raise measure.MeasurementError(f"the {'odd ' * (name == 'odd')}neighbours have no edge in the {label} window")
            leads[name] = (result[f"edge_{label}"] - result[key]) / measure.COUNT
    return leads


class Bracket:
    """The leads run in one mode with the magnitudes of their shifts; the largest lies between its nearest
    neighbours, low and high (at an end of the search, on it)."""

    def __init__(self, leads, shifts):
        self.points = {}
        self.update(dict(zip(leads, shifts)))

    def update(self, shifts):
        self.points |= {lead: abs(value) for lead, value in shifts.items()}
        # on a tie the lead found first stays the best
        self.best = max(self.points, key=self.points.get)
        self.low = max((lead for lead in self.points if lead < self.best), default=self.best)
        self.high = min((lead for lead in self.points if lead > self.best), default=self.best)

    @property
    def value(self):
        return self.points[self.best]

    @property
    def width(self):
        return self.high - self.low

    def probes(self, count=1):
        """One lead at the golden section of the wider side of the best, or two: one in each side, or both in
        the one side where the best sits at an end."""
        below, above = self.best - self.low, self.high - self.best
        if count == 1:
            return [lead_of(self.best + GOLDEN * above if above >= below else self.best - GOLDEN * below)]
        if below > 0 and above > 0:
            return [lead_of(self.best - GOLDEN * below), lead_of(self.best + GOLDEN * above)]
        side = above - below
        return [lead_of(self.best + GOLDEN * side), lead_of(self.best + (1 - GOLDEN) * side)]


def refine(brackets, evaluate, resolution=RESOLUTION, rounds=ROUNDS, runs=ROUND_RUNS):
    """Golden-section search of every bracket at once. Each round probes each bracket still wider than the
    resolution, and a second time the widest of them while the round holds fewer than runs probes; evaluate
    takes [(key, lead)] and returns their shifts. Returns the number of rounds run."""
    for done in range(rounds):
        wide = sorted((key for key, bracket in brackets.items() if bracket.width > resolution),
                      key=lambda key: -brackets[key].width)
        if not wide:
            return done
        twice = wide[:max(runs - len(wide), 0)]
        probes = [(key, lead) for key in wide for lead in brackets[key].probes(2 if key in twice else 1)]
        values = evaluate(probes)
        for key in wide:
            brackets[key].update({lead: value for (probed, lead), value in zip(probes, values) if probed == key})
    return rounds


class Cases:
    """The array runs of one corner under one window plan, on a pool of ngspice processes."""

    def __init__(self, bench, plan, pool, held=False, max_step=None, tag=""):
        self.bench, self.plan, self.pool, self.held, self.max_step, self.tag = bench, plan, pool, held, max_step, tag
        self.results, self.jobs = {}, {}
        self.later = None

    def run(self, mode, lead, name):
        return self.pool.submit(window.simulate, self.bench, case(mode, lead, self.later), name,
                                neighbours_flip=mode != "quiet", with_logic=False, plan=self.plan, held=self.held,
                                max_step=self.max_step, until=SIGNAL_TAIL * measure.COUNT)

    def submit(self, pairs):
        for mode, lead in pairs:
            if (mode, lead) not in self.results and (mode, lead) not in self.jobs:
                self.jobs[mode, lead] = self.run(mode, lead, self.tag + case_name(mode, lead))

    def wait(self, pairs):
        """Results of the pairs, each checked against the full-length ramp in both windows."""
        self.submit(pairs)
        for pair in pairs:
            if pair in self.jobs:
                self.results[pair] = conversion.checked(self.jobs.pop(pair).result(), self.tag + case_name(*pair))
                if pair[0] != "quiet":
                    measured_leads(self.results[pair], pair[0])
        return [self.results[pair] for pair in pairs]

    def shifts(self, pairs):
        quiet, *results = self.wait([("quiet", 0.0), *pairs])
        return [shift(quiet, result) for result in results]

    def submit_odd(self):
        """The odd victim's run under the plan, from which measure_later reads the odd columns' later crossing."""
        conversion = dataclasses.replace(case("quiet", 0.0), victim_odd=True)
        self.odd_job = self.pool.submit(window.first_odd, self.bench, conversion, self.plan)

    def measure_later(self):
        """The odd columns' later crossing in volts, aligned so that in image their edges come with the even ones'.
        The aligned run is the image case at lead 0."""
        self.later = window.later_crossing(self.wait([("quiet", 0.0)])[0], self.odd_job.result())
        for index in range(ALIGN_RUNS):
            name = f"{self.tag}align_{index}"
            result = conversion.checked(self.run("image", 0.0, name).result(), name)
            leads = measured_leads(result, "image")
            self.misalignment = leads["odd"] - leads["signal"]
            if abs(self.misalignment) <= ALIGNED:
                self.results["image", 0.0] = result
                return self.later
            self.later -= self.misalignment * measure.LSB
        raise measure.MeasurementError(f"the odd neighbours' edge still stands {self.misalignment:.3g} counts from the "
                                       f"even ones' after {ALIGN_RUNS} alignment runs")

    @property
    def runs(self):
        return len(self.results)


def searched_modes(brackets):
    """The modes whose worst bracket is refined: each window, and both windows together where that holds the
    largest magnitude on the coarse grid."""
    largest = max(brackets[mode].value for mode in WINDOWS)
    return [mode for mode in MODES if mode in WINDOWS or brackets[mode].value >= largest]


def search(cases):
    """Coarse leads from minus the victim's delay to +48 counts in each mode, then a golden-section search of
    the worst bracket of the modes that searched_modes names, together. Returns the delay, the brackets and the
    rounds."""
    cases.submit_odd()
    cases.submit([("quiet", 0.0)] + [(mode, lead) for mode in MODES if mode != "image" for lead in COARSE if lead >= 0])
    delay = delay_counts(cases.wait([("quiet", 0.0)])[0])
    cases.measure_later()
    leads = coarse_leads(delay)
    for mode in MODES:
        cases.submit([(mode, lead) for lead in leads])
    brackets = {mode: Bracket(leads, cases.shifts([(mode, lead) for lead in leads])) for mode in MODES}
    refined = {mode: brackets[mode] for mode in searched_modes(brackets)}
    return delay, brackets, refine(refined, cases.shifts)


def report(cases, delay, brackets, rounds):
    """The figures of the search, each case under its own name; the worst lead of each mode."""
    print(f"delay_counts = {delay:.5g}")
    print(f"later_mv = {cases.later * 1e3:.5g}")
    print(f"alignment_counts = {cases.misalignment:.4g}")
    for mode in MODES:
        leads = sorted(lead for kind, lead in cases.results if kind == mode)
        for lead, value in zip(leads, cases.shifts([(mode, lead) for lead in leads])):
            print(f"{case_name(mode, lead)}_lsb = {value:.5g}")
    for mode, bracket in brackets.items():
        print(f"shift_{mode}_lsb = {bracket.value:.5g}")
        print(f"lead_{mode}_counts = {bracket.best:g}")
        for label, counts in measured_leads(cases.results[mode, bracket.best], mode).items():
            print(f"measured_lead_{mode}{'_' + label if mode == 'both' or label == 'odd' else ''}_counts = {counts:.4g}")
        print(f"bracket_{mode}_counts = {bracket.width:.4g}")
    print(f"refinement_rounds = {rounds}")
    print(f"array_runs = {cases.runs}")
    print(f"shift_lsb = {max(bracket.value for bracket in brackets.values()):.5g}")
    return {mode: bracket.best for mode, bracket in brackets.items()}


def held_shift(held, worsts):
    """The refined worst lead of each mode with the timing-shift switches held, against a held quiet run. The image
    mode is left out: with the switches held its odd neighbours would cross one shift ahead of the even ones."""
    pairs = sorted((mode, lead) for mode, lead in worsts.items() if mode != "image")
    shifts = held.shifts(pairs)
    for pair, value in zip(pairs, shifts):
        print(f"held_{case_name(*pair)}_lsb = {value:.5g}")
    print(f"held_array_runs = {held.runs}")
    print(f"shift_held_lsb = {measure.worst_magnitude(shifts)[0]:.5g}")


def prepared(folder):
    folder.mkdir(parents=True, exist_ok=True)
    bench = conversion.prepared(folder)
    link = folder / "capture_cosim.vvp"
    if not link.exists():
        link.symlink_to(array.LOGIC)
    # one plan for every case, so that a shift is the victim's edges alone and carries no plan of its own
    return bench, window.windows(bench, case("quiet", 0.0), "plan", COUNTS)


def main(held=HELD):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/interference")).resolve()
    bench, plan = prepared(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            cases = Cases(bench, plan, pool)
            # the held reference waits for no lead, so it runs behind the coarse leads
            held_cases = Cases(bench, plan, pool, held=True, tag="held_")
            cases.submit([("quiet", 0.0)])
            if held:
                held_cases.submit([("quiet", 0.0)])
            delay, brackets, rounds = search(cases)
            worsts = report(cases, delay, brackets, rounds)
            if held:
                held_shift(held_cases, worsts)
        except BaseException:
            # a failed case ends the bench without running the cases still queued
            pool.shutdown(wait=False, cancel_futures=True)
            raise


def confirm(mode, lead):
    """The quiet reference and one case at the bench's time step and at a finer one, outside sign-off."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/interference_confirm")).resolve()
    bench, plan = prepared(folder)
    lead = lead_of(lead)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            coarse, fine = Cases(bench, plan, pool), Cases(bench, plan, pool, max_step=CONFIRM_STEP, tag="fine_")
            if mode == "image":
                coarse.submit_odd()
                fine.later = coarse.measure_later()
            coarse.submit([("quiet", 0.0), (mode, lead)])
            fine.submit([("quiet", 0.0), (mode, lead)])
            value, fine_value = coarse.shifts([(mode, lead)])[0], fine.shifts([(mode, lead)])[0]
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    print(f"{case_name(mode, lead)}_lsb = {value:.5g}")
    print(f"{case_name(mode, lead)}_fine_lsb = {fine_value:.5g}")
    print(f"fine_step_ns = {CONFIRM_STEP * 1e9:g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--held", action="store_true", default=HELD,
                        help="also run the worst leads with the timing-shift switches held")
    parser.add_argument("--confirm", nargs=2, metavar=("LEAD", "MODE"),
                        help="rerun the quiet reference and one case at a 0.5 ns maximum step")
    arguments = parser.parse_args()
    if arguments.confirm:
        lead, mode = arguments.confirm
        if mode not in MODES:
            parser.error(f"MODE is one of {', '.join(MODES)}")
        confirm(mode, float(lead))
    else:
        main(arguments.held)
