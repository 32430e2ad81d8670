import math
import re

import numpy
import pytest

from missca import delay, measure, noise, spice, stage2

COUNT = measure.COUNT


def stage2_waves(step_after=0.0, edge_at=2.3e-6, rising=True, step_delay=10e-9):
    """A ramp crossing its auto-zero level at 2.0 us, an output edge and a current that steps after it."""
    times = numpy.arange(0, 3.6e-6, 1e-9)
    ramp = numpy.where(times < 1.2e-6, 1.4 - 80 * measure.LSB, 1.4 - 80 * measure.LSB + (times - 1.2e-6) * 97.65625e3)
    ramp[times < 1.1e-6] = 1.4
    high = times >= edge_at
    cmp = numpy.where(high if rising else ~high, 1.2, 0.0)
    current = numpy.where(times > edge_at + step_delay, 1.5e-6 * (1 + step_after), 1.5e-6)
    return times, cmp, current, current.copy(), ramp


def test_stage2_known_step_and_delay():
    figures = stage2.step(*stage2_waves(0.04), 1.2)
    assert figures["step_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["delay_ns"] == pytest.approx(300, abs=1.5)
    assert figures["supply_static_ua"] == pytest.approx(1.5)


def test_stage2_step_that_comes_late_is_seen():
    # a load that runs out of headroom only 80 counts after the edge
    figures = stage2.step(*stage2_waves(-0.3, step_delay=80 * COUNT), 1.2)
    assert figures["step_pct"] == pytest.approx(30.0, rel=1e-3)


def test_stage2_step_sign_does_not_matter():
    assert stage2.step(*stage2_waves(-0.04), 1.2)["step_pct"] == pytest.approx(4.0, rel=1e-3)


def test_stage2_needs_a_rising_edge():
    with pytest.raises(measure.MeasurementError):
        stage2.step(*stage2_waves(0.04, rising=False), 1.2)


def test_stage2_worst_of_supply_and_ground_in_both_orders():
    times, cmp, supply, ground, ramp = stage2_waves(0.02)
    ground = numpy.where(times > 2.31e-6, 1.5e-6 * 1.06, 1.5e-6)
    assert stage2.step(times, cmp, supply, ground, ramp, 1.2)["step_pct"] == pytest.approx(6.0, rel=1e-3)
    assert stage2.step(times, cmp, ground, supply, ramp, 1.2)["step_pct"] == pytest.approx(6.0, rel=1e-3)


def delay_waves(bottom_ns, top_ns):
    times = numpy.arange(0, 14e-6, 1e-9)
    slope = 0.44 * 97.65625e3
    bottom = numpy.where(times < 1.2e-6, 0.0, (times - 1.2e-6) * slope - 64 * 0.44 * measure.LSB)
    top = bottom - numpy.where(times > 1.1e-6, 0.44 * 0.97, 0.0)
    crossing_bottom, crossing_top = 1.2e-6 + 640e-9, 1.2e-6 + 640e-9 + 0.97 / 97.65625e3
    cmp_bottom = numpy.where(times >= crossing_bottom + bottom_ns * 1e-9, 1.2, 0.0)
    cmp_top = numpy.where(times >= crossing_top + top_ns * 1e-9, 1.2, 0.0)
    return times, (bottom, cmp_bottom), (top, cmp_top)


def test_delay_difference_known_answer_in_both_orders():
    figures = delay.difference(*delay_waves(300, 310), 1.2)
    assert figures["delay_bottom_ns"] == pytest.approx(300, abs=1.5)
    assert figures["delay_top_ns"] == pytest.approx(310, abs=1.5)
    assert figures["difference_ns"] == pytest.approx(10, abs=1.5)
    assert delay.difference(*delay_waves(310, 300), 1.2)["difference_ns"] == pytest.approx(10, abs=1.5)
    assert figures["runin_bottom_counts"] == pytest.approx(64, abs=0.5)


def test_delay_fails_without_an_edge():
    times, bottom, top = delay_waves(300, 310)
    with pytest.raises(measure.MeasurementError):
        delay.difference(times, bottom, (top[0], numpy.zeros_like(times)), 1.2)


# the bench's grid: 20 points a decade, which alone would read the CDS noise about 9% low
GRID = numpy.logspace(2, 9, 141)


def white(density, share=0.01):
    frequency = GRID
    flat = numpy.full(frequency.size, density)
    comparator = {"frequency": frequency, "inoise_spectrum": flat, "onoise_spectrum": flat,
                  "onoise_n.xbias.xr1.nr1": flat * math.sqrt(share)}
    quiet = {"frequency": frequency, "onoise_spectrum": numpy.zeros(frequency.size)}
    return comparator, quiet


def test_noise_of_white_density_through_cds():
    # two independent box averages of length t: variance 2 d^2 / (2 t)
    comparator, quiet = white(100e-9)
    figures = noise.estimate(comparator, quiet, quiet, 250e-9)
    assert figures["comparator_uvrms"] == pytest.approx(100e-9 / math.sqrt(250e-9) * 1e6, rel=0.02)
    assert figures["rppd_share_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["cds_uvrms"] == pytest.approx(figures["comparator_uvrms"])
    longer = noise.estimate(comparator, quiet, quiet, 500e-9)
    assert longer["comparator_uvrms"] == pytest.approx(figures["comparator_uvrms"] / math.sqrt(2), rel=0.02)


def test_noise_of_ramp_source_grows_with_crossing_time():
    frequency = GRID
    current = {"frequency": frequency, "onoise_spectrum": numpy.full(frequency.size, 1e-13)}
    comparator, quiet = white(0.0)
    comparator["onoise_n.xbias.xr1.nr1"] = numpy.full(frequency.size, 1e-12)
    comparator["onoise_spectrum"] = numpy.full(frequency.size, 1e-11)
    figures = noise.estimate(comparator, current, quiet, 250e-9)
    # white current noise i on c for t: variance i^2 t / (2 c^2), summed over both crossings
    expected = math.sqrt(1e-26 * (noise.RESET_CROSSING + noise.SIGNAL_CROSSING) / 2) / noise.INTEGRATOR
    assert figures["ramp_uvrms"] == pytest.approx(expected * 1e6, rel=0.02)


def test_noise_without_resistor_noise_fails():
    comparator, quiet = white(100e-9)
    del comparator["onoise_n.xbias.xr1.nr1"]
    with pytest.raises(measure.MeasurementError):
        noise.estimate(comparator, quiet, quiet, 250e-9)
    comparator, quiet = white(100e-9, share=0.0)
    with pytest.raises(measure.MeasurementError):
        noise.estimate(comparator, quiet, quiet, 250e-9)


def kit_devices(lines):
    """(model, w, l, ng, m) of each kit transistor, MIM capacitor and rppd resistor in xschem or SPICE lines."""
    found = []
    for line in lines:
        fields = dict(re.findall(r"(\w+)=(\S+?)[ }]", line + " "))
        model = re.search(r"\b(sg13_(?:hv|lv)_[np]mos|cap_cmim|rppd)\b", line)
        if model and "w" in fields:
            found.append((model.group(1), fields["w"], fields["l"], fields.get("ng", "1"), fields["m"]))
    return sorted(found)


def placed(cell, ports, prefix):
    """The element lines of a cell's netlist as a bench places them inline: ports on the bench's nets,
    inner nets and element names under the prefix, all lower case."""
    netlist = (spice.ROOT / f"build/netlist/{cell}.spice").read_text().splitlines()
    pins = next(line for line in netlist if line.startswith("**.subckt ")).split()[2:]
    assert sorted(pins) == sorted(ports), f"{cell}: ports {pins}"
    lines = []
    for line in netlist:
        words = line.split()
        if not words or line[0] in "*." or words[0][0] not in "XC":
            continue
        # nets run up to the model name (a kit device) or the value (a capacitor)
        count = 2 if words[0][0] == "C" else next(n for n, word in enumerate(words) if "=" in word) - 2
        nets = [ports.get(net, prefix + net) for net in words[1:count + 1]]
        lines.append(" ".join([words[0][0] + prefix + words[0][1:]] + nets + words[count + 1:]).lower())
    return sorted(lines)


def inline(deck, prefix):
    return sorted(" ".join(line.split()).lower() for line in deck if line[1:].lower().startswith(prefix))


def test_comparator_bench_load_is_its_level_shifter():
    cell = kit_devices((spice.ROOT / "cells/level_shifter.sch").read_text().splitlines())
    assert kit_devices((spice.ROOT / "build/netlist/level_shifter.spice").read_text().splitlines()) == cell, \
        "build/netlist/level_shifter.spice is older than its schematic: run make netlists"
    deck = (spice.ROOT / "benches/comparator_stage2.sp").read_text().splitlines()
    expected = placed("level_shifter", {"IN": "out", "OUT": "cmp_l", "VDDL": "vddl", "GNDL": "0"}, "ls_")
    assert len(expected) == len(cell) + 2
    assert inline(deck, "ls_") == expected


INPUTS = {"PIX": "pix", "RAMP": "ramp", "VREF": "vref", "INP": "inp", "INN": "inn", "VDDA": "vdda", "PLATE_SUPPLY_N": "vdda",
          "PLATE_REFERENCE_N": "0"}


def test_comparator_bench_inputs_are_its_input_network():
    cell = kit_devices((spice.ROOT / "cells/input_network.sch").read_text().splitlines())
    assert kit_devices((spice.ROOT / "build/netlist/input_network.spice").read_text().splitlines()) == cell, \
        "build/netlist/input_network.spice is older than its schematic: run make netlists"
    deck = (spice.ROOT / "benches/comparator_stage2.sp").read_text().splitlines()
    expected = placed("input_network", INPUTS, "in_")
    assert len(expected) == len(cell) > 0
    assert inline(deck, "in_") == expected


def test_placed_copy_catches_a_moved_net_and_a_resize():
    deck = (spice.ROOT / "benches/comparator_stage2.sp").read_text().splitlines()
    expected = placed("level_shifter", {"IN": "out", "OUT": "cmp_l", "VDDL": "vddl", "GNDL": "0"}, "ls_")
    assert inline(deck, "ls_") == expected
    swapped = [line.replace("xls_m6 ls_y ls_x", "xls_m6 ls_x ls_y") for line in deck]
    assert inline(swapped, "ls_") != expected
    resized = [line.replace("xin_c5 inn vref cap_cmim w=5.72u", "xin_c5 inn vref cap_cmim w=5.8u") for line in deck]
    assert inline(resized, "in_") != placed("input_network", INPUTS, "in_")
    assert inline([line for line in deck if not line.startswith("xls_m11")], "ls_") != expected


def test_kit_devices_reads_sizes_and_skips_other_lines():
    lines = ["C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos}",
             "xls1 a b 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2",
             "XC1 INP PIX cap_cmim w=5.72u l=5.72u m=1",
             "C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=INVERTED}"]
    assert kit_devices(lines) == [("cap_cmim", "5.72u", "5.72u", "1", "1"), ("sg13_hv_nmos", "0.3u", "0.45u", "1", "2"),
                                  ("sg13_hv_pmos", "0.6u", "0.45u", "1", "1")]


def test_comparator_bench_bias_masters_are_the_bias_blocks():
    ports = {"IREF": "iref", "VBP": "vbp", "VBPC": "vbpc", "VCL": "vcl", "VREF": "vref", "VBR": "vbr", "VBRC": "vbrc",
             "VBF": "vbf", "VDDA": "vdda", "GNDA": "0"}
    bias = {" ".join(line.split()[1:]) for line in placed("bias", ports, "bias_")}
    deck = (spice.ROOT / "benches/comparator_stage2.sp").read_text().splitlines()
    masters = [" ".join(line.split()[1:]).lower() for line in deck if line[:3] in ("xmv", "xrv", "xcv")]
    assert len(masters) == 7
    assert [master for master in masters if master not in bias] == []
    assert "vbp vbp vdda vdda sg13_hv_pmos w=2u l=12u ng=1 m=3" not in bias


def test_no_bias_element_joins_the_ramp_source_gate_to_its_cascode_gate():
    # the ramp's reset kicks VBRC through the source's cascodes; a path to VBR carries it into the next row
    ports = {"IREF": "iref", "VBP": "vbp", "VBPC": "vbpc", "VCL": "vcl", "VREF": "vref", "VBR": "vbr", "VBRC": "vbrc",
             "VBF": "vbf", "VDDA": "vdda", "GNDA": "0"}
    joined = [line for line in placed("bias", ports, "bias_") if {"vbr", "vbrc"} <= set(line.split()[1:])]
    assert joined == []
