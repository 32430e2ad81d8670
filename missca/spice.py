import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# lines that void a run, as the sign-off tool reads them too
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"unable to open|could not find|too (few|many) parameters|doanalyses: ", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def value(word):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def figures(text):
    """{name: value} of the lines 'name = number' in an ngspice log; a failed measure is an error."""
    found = {}
    for line in text.splitlines():
        if re.match(r"\s*\w+\s*=\s*failed", line, re.I) or re.search(r"meas.*failed!", line, re.I):
            raise SimulationError(f"a measure found nothing: {line.strip()}")
        match = re.match(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def standard_cells():
    """The kit's standard cell netlist, whose first cell of the capture logic loads each CMP_L."""
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def environment():
    """The sign-off tool's environment where it set one; a plain kit set-up for tests otherwise."""
    env = dict(os.environ)
    env.setdefault("PDK", "ihp-sg13g2")
    return env


def header():
    """The corner's models and parameters: the sign-off tool's header, or typical for tests run by hand."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return f'.include "{path}"\n'
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [".temp 27", ".param vdd=3.3 vddl=1.2 rail_ohm=5.0"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice reads .spiceinit from the folder it runs in; outside the sign-off tool the kit's must be given."""
    if os.environ.get("SPICE_USERINIT_DIR") or (Path(folder) / ".spiceinit").exists():
        return
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    # wrdata keeps six digits unless told, which quantises a 6 us run to 10 ps; the sign-off tool asks for ten
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# the Icarus shim of d_cosim reports a time step that ngspice takes back as a time reversal and carries
# on; a few picoseconds are harmless against a 10 ns count, so only a longer one voids the run
REVERSAL = re.compile(rf"^Error: time reversal \(({NUMBER})->({NUMBER})\) in Icarus Shim VPI!$", re.M)
REVERSAL_LIMIT = 100e-12


def tolerated(log):
    """The log less the shim's reports of time reversals shorter than the limit."""
    return REVERSAL.sub(lambda match: "" if float(match[1]) - float(match[2]) < REVERSAL_LIMIT else match[0], log)


COLLAPSE = re.compile(r"timestep too small", re.I)
TRANSIENT = re.compile(rf"(?im)^(\.tran\s+)({NUMBER}[a-z]*)(\s+{NUMBER}[a-z]*)\s*$")


def finer(deck):
    """The deck with its transient's largest step held to half its print step, or None where it has one."""
    match = TRANSIENT.search(deck)
    if not match:
        return None
    return deck[:match.start()] + f"{match[1]}{match[2]}{match[3]} 0 {value(match[2]) / 2:.6g}" + deck[match.end():]


def run(deck, folder, name, minutes=20):
    """Run a deck in batch mode and return its log. Any ngspice error raises SimulationError.

    Where the time step collapses (the kit's MOS models, as 128 columns flip within a nanosecond at ff_hot),
    the deck runs once more with its largest step held to half the print step, and only that run counts."""
    log = attempt(deck, folder, name, minutes)
    if COLLAPSE.search(log) and finer(deck):
        log = attempt(finer(deck), folder, name, minutes)
    bad = FAILURE.search(tolerated(log))
    if bad:
        raise SimulationError(f"{Path(folder) / (name + '.sp')}: {bad[0].strip()}; see {Path(folder) / (name + '.log')}")
    return log


def attempt(deck, folder, name, minutes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(), capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran out of its {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 and not FAILURE.search(tolerated(log)):
        raise SimulationError(f"{path}: exit code {done.returncode}; see {folder / (name + '.log')}")
    return log


ANALYSIS = re.compile(r"(?ims)^\.control$.*?^\.endc$\n?|^\.(tran|save|end)\b.*$\n?")
VALUE = re.compile(rf"^(\S+) = ({NUMBER})$")


def nodesets(text):
    """.nodeset lines for the circuit nodes of an operating point printed by 'print all'. Branch currents and
    the compiled models' inner nodes carry a '#' and are left out."""
    lines = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise SimulationError(f"not a value of the operating point: {line.strip()[:80]!r}")
        if "#" not in match[1]:
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise SimulationError("the operating point holds no node")
    return lines


def operating_point(deck, folder, name, minutes=20):
    """The operating point of a transient deck's circuit as a file of .nodeset lines in the folder, for decks of
    the same circuit at the same levels at time zero. The kit's MOS take about 1600 iterations of gmin stepping
    there from a cold start, an eighth of an array run, and a dozen from these. A nodeset only starts the
    iteration, so each deck still solves its own operating point."""
    values = f"{name}.values"
    circuit = ANALYSIS.sub("", deck).rstrip("\n")
    run(f"{circuit}\n.control\nop\nprint all > {values}\n.endc\n.end\n", folder, name, minutes)
    path = Path(folder) / f"{name}.nodeset"
    path.write_text("\n".join(nodesets((Path(folder) / values).read_text())) + "\n")
    return path


def read_table(path, columns):
    """Rows of a wrdata file as lists of floats, checked for the expected number of columns."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise SimulationError(f"{path}: expected {columns} columns, found {len(words)}: {line[:80]!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise SimulationError(f"{path} is empty")
    return rows


def read_raw(path):
    """{name: list of floats} from an ngspice ascii raw file of one real plot."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimulationError(f"{path} is no ascii raw file") from None
    names = []
    for line in lines[start:start + count]:
        name = line.split("\t")[2]
        # the kit's noise sources can repeat a name; later ones are kept under a numbered name
        names.append(name if name not in names else f"{name}#{names.count(name) + sum(1 for other in names if other.startswith(name + '#')) + 1}")
    numbers = [float(word) for line in lines[values_at:] for word in line.split()]
    if len(numbers) != points * (count + 1):
        raise SimulationError(f"{path}: expected {points} points of {count} variables, found {len(numbers)} numbers")
    table = {name: [] for name in names}
    for point in range(points):
        row = numbers[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, number in zip(names, row):
            table[name].append(number)
    return table
