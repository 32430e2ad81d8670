import math
import re
from pathlib import Path

import numpy

from . import array, measure, spice

LOGIC = spice.ROOT / "build/logic/logic_cosim.vvp"
RISE = 0.5e-6
# the logic leaves reset early, so that only the request waits
RESET_RELEASE = 1.9e-6
# the least wait of the datasheet's operating conditions, from the supplies being up to calibrate_request
WAIT = 200e-6
# a calibration row in counts: auto-zero, release and preset, one window, readout
CALIBRATION_ROW = 1716
TO_WINDOW = 20
WINDOW = 1536
LONGEST = 28
MISSING = 2047
# as in the other ramp decks: with 5 ns the Icarus shim reported time reversals of 1 to 1.5 ns in two of eight runs
STEP = 2e-9
PROBES = ["v(bottom_difference)", "v(top_difference)", "v(az_far)"]
# ngspice's progress lines end in a carriage return, so the harness's line may follow one
CALIBRATED = re.compile(rf"calibrated at ({spice.NUMBER}) ns with trim code (\d+)\r?$", re.M)


def supplies():
    """VDDA, VDDL and the pixel supply rise from 0 V together, and the reference current follows VDDA."""
    rise = f"pwl(0 0 {RISE:.12g} {{vdd}})"
    return [f"vvdda vdda 0 {rise}", f"vvddl vddl 0 pwl(0 0 {RISE:.12g} {{vddl}})", f"vvddpix vddpix 0 {rise}",
            "giref vdda iref_source vdda 0 {iref/vdd}", "rirefsource iref_source 0 100meg",
            "rirefseries iref_source iref 10k", "cirefsource iref_source 0 1p",
            "xbias iref vbp vbpc vcl vref vbr vbrc vbf vdda 0 bias"]


def logic(request):
    """missca_logic in Icarus through d_cosim. Its outputs reach the ramp generator through level_up, at the
    level of VDDL as it rises; the plates of the odd columns' loads stay on VREF, as in the other ramp decks."""
    trims = [f"trim{bit}" for bit in range(5, -1, -1)]
    bridged = ["az", *trims]
    lines = ["vclock_control clock_control 0 0", "aclock clock_control clock_d count_clock",
             ".model count_clock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg] duty_cycle=0.5 init_phase=180 "
             "rise_delay=10p fall_delay=10p",
             f"vreset_n reset_n_source 0 pwl(0 0 {RESET_RELEASE:.12g} 0 {RESET_RELEASE + array.EDGE:.12g} {{vddl}})",
             f"vcalibrate calibrate_source 0 pwl(0 0 {request:.12g} 0 {request + array.EDGE:.12g} {{vddl}})",
             "vstart start_source 0 0",
             "ainputs [reset_n_source start_source calibrate_source] [reset_n_d start_d calibrate_d] input_bridge",
             ".model input_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p",
             f"alogic [clock_d reset_n_d start_d calibrate_d cmp_bottom_d cmp_top_d] "
             f"[az_d ramp_release_d preset_d {' '.join(name + '_d' for name in trims)}] missca_logic",
             f'.model missca_logic d_cosim simulation="ivlng" sim_args=["./{LOGIC.name}"] delay=10p',
             f"aoutputs [{' '.join(name + '_d' for name in bridged)}] [{' '.join(name + '_full' for name in bridged)}] "
             "control_bridge",
             ".model control_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n",
             "areset_bridge [ramp_release_d] [reset_full] complement_bridge",
             ".model complement_bridge dac_bridge out_low={vddl} out_high=0 out_undef={vddl/2} t_rise=1n t_fall=1n",
             "avrst [preset_d] [vrst_source] vrst_bridge",
             ".model vrst_bridge dac_bridge out_low={ramp_rest} out_high={ramp_rest-64*lsb} out_undef={ramp_rest} "
             "t_rise=1n t_fall=1n",
             "rvrst vrst_source vrst 100"]
    for name in ["az", "reset", *trims]:
        lines += [f"b{name}_level {name}_level 0 v=v({name}_full)*v(vddl)/{{vddl}}",
                  f"r{name}_logic {name}_level {name}_logic 1k", f"x{name}_up {name}_logic {name} vddl 0 vdda 0 level_up"]
    lines += ["rhold_logic reset_level hold_logic 1k", "xhold_up hold_logic hold vddl 0 vdda 0 level_up",
              "xplate_supply_up vddl plate_supply vddl 0 vdda 0 level_up",
              "xplate_reference_up 0 plate_reference vddl 0 vdda 0 level_up",
              f"xramp ramp vrst reset hold {' '.join(reversed(trims))} vbr vbrc vbf vdda 0 ramp_generator"]
    return lines


def references():
    """The two reference columns: their input networks at the far end, as even columns, and an ideal comparator
    that auto-zeroes both inputs to one level and trips where INP passes INN. The bottom reference's pixel stands
    at its reset level; the top one's steps 1 V down on the preset line. The comparator's offset and delay are
    left out, as they would move both edges alike."""
    lines = [f"vpix_reference pix_bottom 0 {array.pwl(pixels(), array.PIXEL_EDGE)}",
             "apixel_step [preset_d] [pixel_step] pixel_bridge",
             f".model pixel_bridge dac_bridge out_low=0 out_high={-measure.RANGE:g} out_undef=0 "
             f"t_rise={array.PIXEL_EDGE:g} t_fall={array.PIXEL_EDGE:g}",
             "bpix_top pix_top 0 v=v(pix_bottom)+v(pixel_step)",
             "eauto_zero_level auto_zero_level 0 vdda 0 0.5",
             ".model auto_zero_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15"]
    for name in ("bottom", "top"):
        lines += [f"xreference_{name} pix_{name} ramp_far vref_far inp_{name} inn_{name} vdda_far {array.plates(False)} "
                  "input_network",
                  f"s{name}_inp inp_{name} auto_zero_level az_far 0 auto_zero_switch",
                  f"s{name}_inn inn_{name} auto_zero_level az_far 0 auto_zero_switch",
                  f"b{name}_difference {name}_difference 0 v=v(inp_{name})-v(inn_{name})",
                  f"a{name} [{name}_difference] [cmp_{name}_d] reference_bridge"]
    return lines + [".model reference_bridge adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p"]


def pixels():
    """The column lines rise with the pixel supply and then stand still."""
    return [(0, 0.0), (RISE - array.PIXEL_EDGE, array.HELD_PIXEL)]


def deck(copy, request, stop, name):
    lines = ["* the ramp generator, bias, control shifters and logic from 0 V supplies", *array.includes(copy),
             *supplies(), *logic(request), *references(), *array.far_end(),
             *array.ramp_load(pixels(), pixels()),
             f".save {' '.join(PROBES)}", f".tran {STEP:.12g} {stop:.12g} uic",
             ".control", "run", "set wr_singlescale", f"wrdata {name}.data {' '.join(PROBES)}",
             ".endc", ".end"]
    return "\n".join(lines)


def row_counts(times, bottom, top, az, after=0.0):
    """Counts between the two reference edges in each calibration row from a time on, as the logic would read
    them: MISSING where an edge does not come within the window or the top one comes first."""
    times, az = measure.finite(times, "times"), measure.finite(az, "AZ")
    bottom, top = measure.finite(bottom, "bottom reference"), measure.finite(top, "top reference")
    high = 0.5 * float(numpy.max(az))
    ends = numpy.flatnonzero((az[:-1] >= high) & (az[1:] < high) & (times[1:] > after)) + 1
    counts = []
    for end in ends:
        opening = times[end] + TO_WINDOW * measure.COUNT
        closing = opening + WINDOW * measure.COUNT
        if times[-1] < closing:
            break
        try:
            edges = [measure.crossing(times, difference, 0.0, "rise", after=opening) for difference in (bottom, top)]
        except measure.MeasurementError:
            edges = [closing, math.inf]
        counts.append((edges[1] - edges[0]) / measure.COUNT if edges[0] <= edges[1] <= closing else MISSING)
    return counts


def calibration(log):
    """The code kept and when the calibration ended, as the logic's harness prints them; a run where the
    calibration has not ended, or has ended twice, fails."""
    found = CALIBRATED.findall(log)
    if len(found) != 1:
        raise measure.MeasurementError(f"the run reports {len(found)} ends of the calibration, not one")
    time, code = found[0]
    if not 0 <= int(code) <= 63:
        raise measure.MeasurementError(f"trim code {code} is not a 6-bit code")
    return int(code), float(time) * 1e-9


def case(prepared, wait, name="powerup"):
    """A calibration requested the wait after the supplies are up, on the transistor ramp from power-up."""
    request = RISE + wait
    stop = request + (LONGEST * CALIBRATION_ROW + 100) * measure.COUNT
    # ngspice lowercases the path in sim_args, so the harness is linked into the run folder
    link = Path(prepared.folder) / LOGIC.name
    if not link.exists():
        link.symlink_to(LOGIC)
    log = spice.run(deck(prepared.copy, request, stop, name), prepared.folder, name, minutes=40)
    table = numpy.array(spice.read_table(Path(prepared.folder) / f"{name}.data", 1 + len(PROBES)))
    times, bottom, top, az = table.T
    code, end = calibration(log)
    return code, end - request, row_counts(times, bottom, top, az, after=request)

