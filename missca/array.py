import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from . import measure, neighbours, spice
from .neighbours import ARRAY, COLUMN, CONDITIONS, capture_load

LOGIC = spice.ROOT / "build/logic/capture_cosim.vvp"
EDGE = 1e-9
# the bench clock rises 0.5 ns into each count and stays high for half of it
CLOCK_PHASE = 0.5e-9
BRIDGE_DELAY = 10e-12
CONTROLS = ["az", "reset", "hold"]
TRIMS = ["trim_low", "trim_high"]
PLATES = ["plate_supply", "plate_reference"]
RESULT_BITS = 12


def conditions():
    found = {}
    for line in CONDITIONS.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, word in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = spice.value(word)
    return found


def corner(name, default):
    """A corner's figure as the sign-off tool passes it to a command bench, or typical by hand."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def pwl(steps, edge=EDGE):
    """A PWL source from (time, level) steps, each change taking one edge."""
    points, last = [], None
    for time, level in steps:
        if last is not None and level != last:
            points.append(f"{time:.12g} {last:.9g}")
            time += edge
        points.append(f"{time:.12g} {level:.9g}")
        last = level
    return "pwl(" + " ".join(points) + ")"


@dataclass
class Controls:
    """Bench levels of the 1.2 V control lines and of the ramp's reset level, as (time, level) steps."""

    az: list
    reset: list
    hold: list
    vrst: list
    trim: int = 32
    # odd columns' plate switches: high opens SW1 to VDDA, low closes SW2 to VREF; None holds the plate on VREF
    plate_supply: list = None
    plate_reference: list = None


@dataclass
class Prepared:
    """The test array once prepared: its run folder, the checked neighbour copy, the trim code, the full-length
    ramp at that code and the pixel's transfer. The last three are filled in as the preparation finds them.
    starts holds the operating points of its array decks, one for each circuit and set of levels at time zero."""

    folder: Path
    copy: Path
    trim: int = 32
    full: object = None
    pixel: object = None
    starts: dict = field(default_factory=dict, repr=False)
    lock: object = field(default_factory=threading.Lock, repr=False)


# a 1 TOhm shunt on every node, far below any junction's leakage, carries the array's 256 simultaneous flips
# past a time step that otherwise collapses at ff_hot
def includes(copy):
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(copy.parent / "cells_for_check.spice")
    return [spice.header(), f".include {CONDITIONS}", f'.include "{netlist}"', f".include {COLUMN}",
            f".include {ARRAY}", f".include {spice.standard_cells()}", f".include {copy}",
            ".options method=gear reltol=1e-4 rshunt=1e12"]



def shared_blocks(controls, vddl):
    """Supplies, bias, control shifters and ramp generator. These lines come first and alike in every deck
    that holds the ramp, so that a mismatch sample draws the same ramp generator in each. The reference
    current's pad carries 1 pF, without which its node has no capacitance and the time step collapsed there
    at ff_hot as the array flipped."""
    lines = ["vvdda vdda 0 {vdd}", "vvddl vddl 0 {vddl}", "vvddpix vddpix 0 {vdd}",
             "iiref vdda iref_source {iref}", "rirefsource iref_source 0 100meg", "rirefseries iref_source iref 10k",
             "cirefsource iref_source 0 1p",
             "xbias iref vbp vbpc vcl vref vbr vbrc vbf vdda 0 bias"]
    levels = {"az": controls.az, "reset": controls.reset, "hold": controls.hold, "trim_low": [(0, 0)],
              "trim_high": [(0, vddl)]}
    # the trim bits hold still through a row, so the bits of one level share one shifter, as in the delay and
    # power decks; six shifters took a seventh of every run
    bits = [TRIMS[(controls.trim >> bit) & 1] for bit in range(6)]
    trims = [name for name in TRIMS if name in bits]
    for name in CONTROLS + trims:
        lines += [f"x{name}_up {name}_logic {name} vddl 0 vdda 0 level_up"]
    lines += [f"xramp ramp vrst reset hold {' '.join(bits)} vbr vbrc vbf vdda 0 ramp_generator"]
    # the plate shifters come after the ramp generator, so that it keeps its mismatch draw
    levels |= {"plate_supply": controls.plate_supply or [(0, vddl)], "plate_reference": controls.plate_reference or [(0, 0)]}
    for name in PLATES:
        lines += [f"x{name}_up {name}_logic {name} vddl 0 vdda 0 level_up"]
    for name in CONTROLS + trims + PLATES:
        lines += [f"v{name}_logic {name}_source 0 {pwl(levels[name])}", f"r{name}_logic {name}_source {name}_logic 1k"]
    lines += [f"vvrst vrst_source 0 {pwl(controls.vrst)}", "rvrst vrst_source vrst 100"]
    return lines


def far_end():
    """Lines and rails from the shared blocks at the pad to the columns at the far end."""
    return ["xramp_line ramp ramp_far line ohm=28 farad=141f",
            "xvref_line vref vref_far line", "xvbp_line vbp vbp_far line", "xvbpc_line vbpc vbpc_far line",
            "xvcl_line vcl vcl_far line", "xaz_line az az_far line ohm=28 farad=141f",
            "xplate_supply_line plate_supply plate_supply_far line ohm=28 farad=141f",
            "xplate_reference_line plate_reference plate_reference_far line ohm=28 farad=141f",
            "xgnda_rail 0 gnda_far rail ohm={rail_ohm}", "xvdda_rail vdda vdda_far rail ohm={rail_ohm}",
            "xgndl_rail 0 gndl_far rail ohm={rail_ohm}", "xvddl_rail vddl vddl_far rail ohm={rail_ohm}"]


HELD_PIXEL = 1.7
# the column line falls at about 5 uA on 2 pF; the ramp-only run needs its charge, not its exact shape
PIXEL_EDGE = 100e-9


def copies(victim_odd=False):
    """Columns in the odd and the even neighbour copy beside a victim of the given parity."""
    return (neighbours.EVEN, neighbours.ODD) if victim_odd else (neighbours.ODD, neighbours.EVEN)


def plates(odd):
    """The plate control lines of an odd column, or the ties that hold an even column's plate on VREF."""
    return "plate_supply_far plate_reference_far" if odd else "vdda_far gnda_far"


def ramp_load(victim_levels=None, neighbour_levels=None, victim_odd=False):
    """The input networks of the victim and its neighbours, as the ramp sees them while no column is in auto-zero.
    Their pixel sides follow the given (time, level) steps of the column lines, or stand still."""
    victim_levels, neighbour_levels = victim_levels or [(0, HELD_PIXEL)], neighbour_levels or [(0, HELD_PIXEL)]
    odd, even = copies(victim_odd)
    return [f"xload_victim pix_load_victim ramp_far vref_far load_inp load_inn vdda_far {plates(victim_odd)} input_network",
            f"xload_odd pix_load_neighbours ramp_far vref_far load_inp_odd load_inn_odd vdda_far {plates(True)} "
            f"input_network_x{odd}",
            f"xload_even pix_load_neighbours ramp_far vref_far load_inp_even load_inn_even vdda_far {plates(False)} "
            f"input_network_x{even}",
            f"vpix_load_victim pix_load_victim 0 {pwl(victim_levels, PIXEL_EDGE)}",
            f"vpix_load_neighbours pix_load_neighbours 0 {pwl(neighbour_levels, PIXEL_EDGE)}",
            "rload_inp load_inp 0 1e9", "rload_inn load_inn 0 1e9", "rload_inp_odd load_inp_odd 0 1e9",
            "rload_inn_odd load_inn_odd 0 1e9", "rload_inp_even load_inp_even 0 1e9", "rload_inn_even load_inn_even 0 1e9"]


def columns(victim_fd, neighbour_fd, victim_odd=False, odd_fd=None):
    """Victim and neighbours at the far end, each with its pixel; pixel sinks biased from the pad. The neighbours
    are an odd and an even copy, whose pixels share one gate source unless the odd copy has its own, odd_fd; only
    the odd columns switch their plates."""
    odd, even = copies(victim_odd)
    odd_gate = "fd_odd" if odd_fd else "fd_neighbours"
    own = [f"vfd_odd fd_odd_source 0 {pwl(odd_fd)}", "rfd_odd fd_odd_source fd_odd 1k"] if odd_fd else []
    return [f"vfd_victim fd_victim_source 0 {pwl(victim_fd)}", "rfd_victim fd_victim_source fd_victim 1k",
            f"vfd_neighbours fd_neighbours_source 0 {pwl(neighbour_fd)}",
            "rfd_neighbours fd_neighbours_source fd_neighbours 1k", *own,
            "isink vdda vbn_pad 5u", "xsink_master vbn_pad vbn_pad 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1",
            "xvbn_line vbn_pad vbn line", "cvbn vbn_pad 0 1p",
            "xpixel_victim fd_victim pix_victim vddpix gnda_far vbn az_far pixel",
            f"xpixel_odd {odd_gate} pix_odd vddpix gnda_far vbn az_far pixel_x{odd}",
            f"xpixel_even fd_neighbours pix_even vddpix gnda_far vbn az_far pixel_x{even}",
            "xvictim pix_victim ramp_far vref_far vbp_far vbpc_far vcl_far az_far cmp_victim vdda_far gnda_far "
            f"vddl_far gndl_far {plates(victim_odd)} column",
            "xodd pix_odd ramp_far vref_far vbp_far vbpc_far vcl_far az_far cmp_odd vdda_far "
            f"gnda_far vddl_far gndl_far {plates(True)} column_x{odd}",
            "xeven pix_even ramp_far vref_far vbp_far vbpc_far vcl_far az_far cmp_even vdda_far "
            f"gnda_far vddl_far gndl_far {plates(False)} column_x{even}",
            capture_load("cmp_victim"), capture_load("cmp_odd", odd), capture_load("cmp_even", even)]


@dataclass
class Logic:
    """Count and capture controls: reset_n, enable, load and phase as (time, level) steps, one preset each load."""

    reset_n: list
    enable: list
    load: list
    phase: list
    presets: list = field(default_factory=list)


def clock_vector(stop):
    """The bench clock as a d_source file up to the stop, its edges where an analog clock at the same phase would
    leave the input bridge. An analog clock source breaks the time step at every edge, which made a run with the
    logic five times slower than one without."""
    lines = ["0 0s"]
    for count in range(int(stop / measure.COUNT) + 1):
        rise = CLOCK_PHASE + BRIDGE_DELAY + count * measure.COUNT
        lines += [f"{rise:.12g} 1s", f"{rise + measure.COUNT / 2:.12g} 0s"]
    return "\n".join(lines) + "\n"


def logic(plan, vddl, clock):
    """The capture logic in Icarus through d_cosim, clocked from the d_source file clock and fed by the victim's
    edge."""
    preset_steps = [[] for _ in range(11)]
    for time, value in plan.presets:
        for bit in range(11):
            preset_steps[bit].append((time, vddl * ((value >> bit) & 1)))
    lines = ["aclock [clock_d] clock_source", f'.model clock_source d_source(input_file="{clock}")']
    for name in ("reset_n", "enable", "load", "phase"):
        lines += [f"v{name} {name}_source 0 {pwl(getattr(plan, name))}", f"r{name} {name}_source {name} 1k",
                  f"c{name} {name} 0 5f"]
    for bit in range(11):
        lines += [f"vpreset{bit} preset{bit}_source 0 {pwl(preset_steps[bit])}", f"rpreset{bit} preset{bit}_source preset{bit} 1k",
                  f"cpreset{bit} preset{bit} 0 5f"]
    analog = ["reset_n", "enable", "load"] + [f"preset{bit}" for bit in range(10, -1, -1)] + ["phase", "cmp_victim"]
    digital = ["clock_d"] + [f"{name}_d" for name in analog]
    results = [f"result{bit}" for bit in range(RESULT_BITS - 1, -1, -1)] + RESULTS[RESULT_BITS:]
    lines += [f"ainputs [{' '.join(analog)}] [{' '.join(digital[1:])}] input_bridge",
              f".model input_bridge adc_bridge in_low={{vddl/2}} in_high={{vddl/2}} rise_delay={BRIDGE_DELAY:g} "
              f"fall_delay={BRIDGE_DELAY:g}",
              f"alogic [{' '.join(digital)}] [{' '.join(name + '_d' for name in results)}] capture_logic",
              f'.model capture_logic d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay=10p',
              f"aoutputs [{' '.join(name + '_d' for name in results)}] [{' '.join(results)}] output_bridge",
              ".model output_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p"]
    return lines


# the flags in the order of the capture logic's output vector, after the result
RESULTS = [f"result{bit}" for bit in range(RESULT_BITS)] + ["over_range", "under_range", "reset_valid", "signal_valid"]


def result_probes():
    return [f"v({name})" for name in RESULTS]


def result_measures(time):
    """Control-block measures of the capture logic's outputs at one time."""
    return [f"meas tran level_{name} find v({name}) at={time:.12g}" for name in RESULTS]
