import os
import sys
from pathlib import Path

from . import array, measure, neighbours, ramp, window

MID_SCALE = 0.5
QUIET_RESET = window.QUIET * measure.LSB
FOLLOW_LIMIT = 0.25


def prepared(folder):
    """Neighbour copy checked, trim found on the transistor ramp, full-length ramp and pixel transfer."""
    copy = neighbours.prepared(folder)
    trim, tried = ramp.search(folder, copy)
    print(f"trim_code = {trim}")
    print(f"trim_slope_mv_per_us = {tried[trim] * 1e-3:.6g}")
    full = ramp.full(folder, copy, trim)
    gates, levels = window.pixel_transfer(folder, copy)
    pixel = window.Pixel(gates, levels, array.conditions()["fd_reset"])
    return copy, trim, full, pixel


def checked(result, name):
    if abs(result["follow_counts"]) > FOLLOW_LIMIT:
        sys.exit(f"{name}: the window's ramp strays {result['follow_counts']:.3g} counts from the full-length ramp, "
                 "so its preset count is not that ramp's")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/conversion"))
    folder.mkdir(parents=True, exist_ok=True)
    copy, trim, full, pixel = prepared(folder)
    quiet = lambda step: window.Conversion(step, QUIET_RESET, step + QUIET_RESET)
    dark = checked(window.simulate(folder, copy, full, pixel, quiet(0.0), trim, "dark"), "dark")
    middle = checked(window.simulate(folder, copy, full, pixel, quiet(MID_SCALE), trim, "middle"), "middle")
    errors = [result["code"] - result["expected"] for result in (dark, middle)]
    print(f"code = {middle['code']}")
    print(f"expected_code = {middle['expected']:.6g}")
    print(f"dark_code = {dark['code']}")
    print(f"offset_lsb = {dark['code'] - dark['expected']:.6g}")
    print(f"error_lsb = {measure.worst_magnitude(errors)[0]:.6g}")


if __name__ == "__main__":
    main()
