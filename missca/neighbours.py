import os
import re
import sys
from pathlib import Path

from . import netlist, spice

FACTOR = 255
# beside an even victim 128 odd columns and 127 even; beside an odd victim the two swap
ODD, EVEN = 128, 127
TOLERANCE = 0.02
COLUMN = spice.ROOT / "spice/column.spice"
ARRAY = spice.ROOT / "benches/array.spice"
CONDITIONS = spice.ROOT / "benches/conditions.spice"


def cells_text():
    """The leaf cells that the sign-off tool supplies, or the netlists built here for tests."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    texts = [path.read_text() for path in sorted((spice.ROOT / "build/netlist").glob("*.spice"))]
    if not texts:
        raise spice.SimulationError("no netlists in build/netlist: run make netlists")
    # xschem comments out its top cell's .subckt and .ends and closes each file with .end
    return "\n".join(re.sub(r"(?mi)^\.end\s*$", "", re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)) for text in texts)


def capture_load(node, factor=1, vddl="vddl_far", gndl="gndl_far"):
    """The capture registers' clock load on one CMP_L, or on a copy's, on the column's own logic supply."""
    return f"xclock_{node} {node} {vddl} {gndl} capture_load" + (f"_x{factor}" if factor != 1 else "")


def write_copy(folder, cells=None):
    """Write the neighbours as a column and a pixel multiplied by 128 and by 127; return the file."""
    text = ((cells if cells is not None else cells_text()) + COLUMN.read_text() + ARRAY.read_text()
            + spice.standard_cells().read_text())
    path = Path(folder) / "neighbours.spice"
    path.write_text("".join(netlist.multiplied(text, ["column", "pixel", "capture_load"], factor) for factor in (ODD, EVEN)))
    return path


def nominal_header():
    """The corner's header without mismatch: the victim's own mismatch is no fault of the copy."""
    text = spice.header()
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        text = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", Path(path).read_text())
    return text


def _fixture(tag, cell, scale, odd):
    """One column on its own sources. An odd column opens SW1 and closes SW2 after auto-zero, and its ramp is
    lifted 80 mV from then on, near the shift at tt (45 to 109 mV over the corners), so that it still starts
    below its trip point and flips inside the rising step."""
    lift = "+0.08" if odd else ""
    load = capture_load(f"cmp_{tag}", scale, f"vddl_{tag}", "0")
    if odd:
        plates = f"plate_supply_{tag} plate_reference_{tag}"
        sources = (f"vplate_supply_{tag} plate_supply_{tag} 0 pwl(0 0 2.04u 0 2.05u {{vdd}})\n"
                   f"vplate_reference_{tag} plate_reference_{tag} 0 pwl(0 {{vdd}} 2.1u {{vdd}} 2.11u 0)\n"
                   f".meas tran plate_supply_{tag} integ i(vplate_supply_{tag}) from=2.03u to=2.09u\n"
                   f".meas tran plate_reference_{tag} integ i(vplate_reference_{tag}) from=2.09u to=2.19u\n"
                   f".meas tran plate_vref_{tag} integ i(vvref_{tag}) from=2.09u to=2.6u")
    else:
        plates, sources = f"vdda_{tag} 0", ""
    return f"""
vpix_{tag} pix_{tag} 0 pwl(0 1.8 3.5u 1.8 3.51u 1.81)
vramp_{tag} ramp_{tag} 0 pwl(0 {{vramp}} 2.2u {{vramp}} 2.21u {{vramp-0.0625{lift}}} 3u {{vramp-0.0625{lift}}} 3.01u {{vramp-0.0525{lift}}} 5u {{vramp-0.0525{lift}}} 6.5u {{vramp+0.1{lift}}})
vvref_{tag} vref_{tag} vref 0 pwl(0 0 4u 0 4.01u 10m)
vvbp_{tag} vbp_{tag} vbp 0 pwl(0 0 4.5u 0 4.51u 10m)
vvbpc_{tag} vbpc_{tag} vbpc 0
vvcl_{tag} vcl_{tag} vcl 0
vaz_{tag} az_{tag} 0 pwl(0 {{vdd}} 2u {{vdd}} 2.01u 0)
vvdda_{tag} vdda_{tag} 0 {{vdd}}
vvddl_{tag} vddl_{tag} 0 {{vddl}}
{sources}
x{tag} pix_{tag} ramp_{tag} vref_{tag} vbp_{tag} vbpc_{tag} vcl_{tag} az_{tag} cmp_{tag} vdda_{tag} 0 vddl_{tag} 0 {plates} {cell}
{load}
.meas tran static_{tag} avg i(vvdda_{tag}) from=1.5u to=2u
.meas tran idle_{tag} avg i(vvdda_{tag}) from=2.6u to=2.95u
.meas tran ramp_{tag} integ i(vramp_{tag}) from=2.95u to=3.45u
.meas tran pix_{tag} integ i(vpix_{tag}) from=3.45u to=3.95u
.meas tran vref_{tag} integ i(vvref_{tag}) from=3.95u to=4.45u
.meas tran vbp_{tag} integ i(vvbp_{tag}) from=4.45u to=4.95u
.meas tran flip_{tag} integ i(vvdda_{tag}) from=5u to=6.5u
.meas tran logic_{tag} integ i(vvddl_{tag}) from=5u to=6.5u
.meas tran edge_{tag} when v(cmp_{tag})={{vddl/2}} rise=1
"""


QUANTITIES = ["static", "idle", "ramp", "pix", "vref", "vbp", "flip", "logic"]
# an odd copy also draws the plate switches' gate charge from its two lines and the plate's charge from VREF
PLATE_QUANTITIES = ["plate_supply", "plate_reference", "plate_vref"]
COPIES = {"odd": ODD, "even": EVEN}


def quantities(parity):
    return QUANTITIES + PLATE_QUANTITIES * (parity == "odd")


def check_deck(copy, cells):
    fixtures = []
    for parity, factor in COPIES.items():
        odd = parity == "odd"
        fixtures += [_fixture(f"victim_{parity}", "column", 1, odd), _fixture(f"copy_{parity}", f"column_x{factor}", factor, odd)]
    body = ["* neighbour copy check", nominal_header(), f".include {CONDITIONS}",
            f'.include "{cells}"', f".include {COLUMN}", f".include {ARRAY}", f".include {spice.standard_cells()}",
            f".include {copy}",
            ".options method=gear reltol=1e-4", ".param vramp=1.4",
            "vdda vdda 0 {vdd}",
            "iref vdda iref_in {iref}",
            "rref iref_in iref 1k",
            "xbias iref vbp vbpc vcl vref vbr vbrc vbf vdda 0 bias",
            *fixtures, ".tran 2n 6.5u", ".end"]
    return "\n".join(body)


def check(folder, copy, cells_path):
    """Simulate each copy beside a victim of its own parity; return {parity: ({quantity: ratio}, failures)}."""
    log = spice.run(check_deck(copy, cells_path), folder, "neighbour_check")
    found = spice.figures(log)
    return {parity: ratios(found, parity, factor) for parity, factor in COPIES.items()}


def ratios(found, parity, factor):
    """Copy over victim for each quantity of one parity, and the quantities outside 2% of the copy's factor."""
    result, failures = {}, []
    victim_tag, copy_tag = f"victim_{parity}", f"copy_{parity}"
    for name in quantities(parity):
        victim, copy = found.get(f"{name}_{victim_tag}"), found.get(f"{name}_{copy_tag}")
        if victim is None or copy is None:
            raise spice.SimulationError(f"the check printed no {name} for the {parity} victim or copy")
        if victim == 0:
            raise spice.SimulationError(f"the {parity} victim's {name} is zero, so no ratio can be taken")
        result[name] = copy / victim
        if abs(result[name] / factor - 1) > TOLERANCE:
            failures.append(name)
    if f"edge_{victim_tag}" not in found or f"edge_{copy_tag}" not in found:
        raise spice.SimulationError(f"the {parity} victim or copy did not flip in the check")
    return result, failures


def prepared(folder):
    """Write the copies, check them, and return their file; exit with a message when a check fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_for_check.spice"
    cells.write_text(cells_text())
    copy = write_copy(folder)
    checked = check(folder, copy, cells)
    for parity, (result, _) in checked.items():
        for name, ratio in result.items():
            print(f"{parity}_copy_ratio_{name} = {ratio:.5g}")
    failed = [f"{parity} copy: " + ", ".join(f"{name} {result[name]:.4g}" for name in failures)
              + f" against {COPIES[parity]} within {TOLERANCE:.0%}"
              for parity, (result, failures) in checked.items() if failures]
    if failed:
        sys.exit("neighbour copy check failed: " + "; ".join(failed))
    return copy
