import dataclasses
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import conversion, measure, window

MID_SCALE = 0.5
# as long as the sequencer's reset window, so that the odd column's later crossing falls inside
COUNTS = 224


def figures(even, odd, reset_end):
    """Odd against even column at one input: the CDS difference from the edge times, the shift in counts in
    each window, how far the odd crossing lies behind the even edge, and the room that the odd column's reset
    edge leaves before the window's end."""
    counts = lambda later, earlier: (later - earlier) / measure.COUNT
    found = {"edge_code_even": conversion.edge_code(even), "edge_code_odd": conversion.edge_code(odd),
             "shift_reset_counts": counts(odd["edge_reset"], even["edge_reset"]),
             "shift_signal_counts": counts(odd["edge_signal"], even["edge_signal"]),
             "delay_even_counts": counts(even["edge_reset"], even["crossing_reset"]),
             "delay_odd_counts": counts(odd["edge_reset"], odd["crossing_reset"]),
             "clear_counts": counts(odd["crossing_reset"], even["edge_reset"]),
             "room_counts": counts(reset_end, odd["edge_reset"])}
    found["odd_even_lsb"] = abs(found["edge_code_odd"] - found["edge_code_even"])
    found["shift_counts"] = found["shift_reset_counts"]
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/parity")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = conversion.prepared(folder)
    even_case = conversion.quiet(MID_SCALE)
    odd_case = dataclasses.replace(even_case, victim_odd=True)
    plan = window.windows(bench, even_case, "plan", COUNTS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        even_job = pool.submit(window.simulate, bench, even_case, "even", plan=plan)
        first_job = pool.submit(window.first_odd, bench, odd_case, plan)
        even = conversion.checked(even_job.result(), "even")
        later = window.later_crossing(even, first_job.result())
    odd_plan = window.windows(bench, odd_case, "odd_plan", COUNTS, later)
    odd = conversion.checked(window.simulate(bench, odd_case, "odd", plan=odd_plan, later=later), "odd")
    print(f"later_mv = {later * 1e3:.5g}")
    print(f"code_even = {even['code']}")
    print(f"code_odd = {odd['code']}")
    for name, value in figures(even, odd, plan[0][0].end).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
