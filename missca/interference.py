import os
from pathlib import Path

from . import conversion, measure, window

MID_SCALE = 0.5
# leads in counts; the worst lies within a count of the victim's own crossing, so that count is sampled finely
BEFORE = (0, 0.25, 0.5, 1, 4, 16, 48)


def label(before):
    return f"{before:g}".replace(".", "p")


def shift(quiet, active):
    """Victim code shift in lsb from its edge times, against quiet neighbours."""
    return conversion.edge_code(active) - conversion.edge_code(quiet)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/interference"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = conversion.prepared(folder)
    quiet_reset = window.QUIET * measure.LSB
    # the shift is a fraction of a count, so it is read from the victim's edge times and the capture logic stays out
    quiet = conversion.checked(window.simulate(bench, window.Conversion(MID_SCALE, quiet_reset, MID_SCALE + quiet_reset),
                                               "quiet", with_logic=False), "quiet")
    shifts = []
    for before in BEFORE:
        neighbours = MID_SCALE - before * measure.LSB
        active = conversion.checked(window.simulate(bench, window.Conversion(MID_SCALE, quiet_reset, neighbours),
                                                    f"before_{label(before)}", neighbours_flip=True, with_logic=False), f"before_{label(before)}")
        shifts.append(shift(quiet, active))
        lead = (active["edge_signal"] - active["neighbours_signal"]) / measure.COUNT
        print(f"shift_{label(before)}_lsb = {shifts[-1]:.6g}")
        print(f"lead_{label(before)}_counts = {lead:.6g}")
    print(f"shift_lsb = {measure.worst_magnitude(shifts)[0]:.6g}")


if __name__ == "__main__":
    main()
