import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy

from . import linearity, measure, model, ramp, spice

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

SIZE = (5.0, 3.2)
RAMP_START = 1.2e-6


def figure():
    pyplot.close("all")
    return pyplot.subplots(figsize=SIZE, dpi=100, layout="constrained")


def save(axes, path, title):
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.figure.savefig(path)
    print(f"wrote {path}")


def logic_supply(run):
    """VDDL of the run's corner, from the deck or header that the sign-off tool wrote into its folder."""
    for name in ("header.spice", "run.sp"):
        path = Path(run) / name
        if path.exists():
            found = re.search(r"(?m)^\.param\s+vddl\s*=\s*(\S+)", path.read_text())
            if found:
                return float(found.group(1))
    raise measure.MeasurementError(f"{run}: no .param vddl in header.spice or run.sp")


def stage2_current(run, path):
    """VDDA2 and GNDA2 current of stage 2 against counts from the CMP_L edge, from a stage2 bench run."""
    rows = numpy.array(spice.read_table(Path(run) / "stage2.data", 8))
    times = rows[:, 0]
    edge = measure.crossing(times, rows[:, 1], logic_supply(run) / 2, "rise", after=RAMP_START)
    counts = (times - edge) / measure.COUNT
    shown = (counts > -80) & (counts < 120)
    _, axes = figure()
    axes.plot(counts[shown], rows[shown, 3] * 1e6, label="supply (VDDA2)")
    axes.plot(counts[shown], rows[shown, 5] * 1e6, label="ground (GNDA2)", linestyle="--")
    axes.set_xlabel("counts from the CMP_L edge")
    axes.set_ylabel("current (uA)")
    axes.legend(fontsize=8)
    save(axes, path, "stage 2 supply current around a flip")


def ramp_bow(run, path):
    """Deviation of the far end of the ramp line from its straight fit, against its rise, at each full ramp."""
    _, axes = figure()
    for data in sorted(Path(run).glob("full_*.data"), key=lambda item: int(item.stem.split("_")[1])):
        rows = numpy.array(spice.read_table(data, 4))
        times, far = rows[:, 0], rows[:, 1]
        start = float(numpy.interp(ramp.RELEASE - 10e-9, times, far))
        rise = far - start
        inside = (times > ramp.RELEASE + model.FIT_START) & (rise < 1.05)
        line = numpy.polyfit(times[inside], rise[inside], 1)
        axes.plot(rise[inside], (rise[inside] - numpy.polyval(line, times[inside])) / measure.LSB,
                  label=f"code {data.stem.split('_')[1]}")
    axes.set_xlabel("rise of the ramp line (V)")
    axes.set_ylabel("bow from a straight line (LSB)")
    axes.legend(fontsize=8)
    save(axes, path, "ramp bow at the far end of the ramp line")


def comparator_delay(run, path):
    """Comparator delay after the crossing against the input's rate, from the model bench's comparator run."""
    rows = numpy.array(spice.read_table(Path(run) / "comparator.data", 6 * (len(model.RATES) + 1)))
    columns = [(rows[:, 6 * index + 1], rows[:, 6 * index + 3], rows[:, 6 * index + 5]) for index in range(len(model.RATES))]
    found = model.delays(rows[:, 0], columns, logic_supply(run))
    rates = numpy.array([rate for rate, _, _ in found])
    delays = numpy.array([value for _, value, _ in found])
    nominal, exponent, _ = model.delay_fit(found)
    fine = numpy.linspace(rates.min(), rates.max(), 50)
    _, axes = figure()
    axes.plot(rates * 1e6, delays, "o", label="extracted comparator")
    axes.plot(fine * 1e6, nominal * (fine / model.RATE_NOMINAL) ** -exponent, label="model")
    axes.set_xlabel("input rate at the crossing (mV/us)")
    axes.set_ylabel("delay (ns)")
    axes.legend(fontsize=8)
    save(axes, path, "comparator delay against overdrive rate")


def sweep_codes(run):
    """Inputs, codes and edge codes (before the count quantises them) of the model's sweep, by input."""
    rows = numpy.array(spice.read_table(Path(run) / "sweep_codes.txt", model.CODE_COLUMNS))
    order = numpy.argsort(rows[:, 0])
    return rows[order, 0], rows[order, 1], rows[order, 3]


def linearity_plot(run, path):
    """DNL and INL of the model's code-density sweep."""
    _, codes, _ = sweep_codes(run)
    dnl, inl = linearity.code_density(codes)
    _, axes = figure()
    inner = numpy.arange(1, 1023)
    axes.plot(inner, dnl, linewidth=0.6, label="DNL")
    axes.plot(inner, inl, label="INL")
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.legend(fontsize=8)
    save(axes, path, "DNL and INL of the model after calibration")


def code_error(run, path):
    """Code less the ideal code of 1023 counts to 1 V, across the range, from the model's sweep after calibration."""
    levels, codes, edges = sweep_codes(run)
    inside = (levels >= 0) & (levels <= 1.0)
    ideal = levels[inside] * 1023
    _, axes = figure()
    axes.plot(levels[inside] * 1e3, codes[inside] - ideal, ",", alpha=0.3, label="code")
    axes.plot(levels[inside] * 1e3, edges[inside] - ideal, label="edge time in counts, before quantisation")
    axes.set_xlabel("pixel input (mV)")
    axes.set_ylabel("code less 1023 counts/V (LSB)")
    axes.legend(fontsize=8)
    save(axes, path, "code error across the range, model")


PLOTS = {"stage2-current": ("stage2", stage2_current), "ramp-bow": ("model", ramp_bow),
         "comparator-delay": ("model", comparator_delay), "linearity": ("model", linearity_plot),
         "code-error": ("model", code_error)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="a sign-off spec folder, with a folder for each bench and corner")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    Path(arguments.output).mkdir(parents=True, exist_ok=True)
    for name, (bench, draw) in PLOTS.items():
        run = Path(arguments.runs) / bench / arguments.corner
        if not run.is_dir():
            sys.exit(f"{run}: no run of the {bench} bench")
        draw(run, Path(arguments.output) / f"{name}.png")


if __name__ == "__main__":
    main()
