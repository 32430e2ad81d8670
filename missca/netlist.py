import re
from dataclasses import dataclass, field

from .spice import value

KIT_DEVICE = re.compile(r"sg13_(hv|lv)_(nmos|pmos)|cap_cmim|rppd|rhigh|rsil", re.I)


@dataclass
class Subcircuit:
    name: str
    header: str
    lines: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments dropped; xschem's commented top cell restored."""
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*|;.*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{lower-case name: Subcircuit} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], line)
            found[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.lines.append(line)
    return found


def _scaled_element(line, factor, own):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        position = next((n for n, word in enumerate(words) if "=" in word), len(words)) - 1
        model = words[position]
        if model.lower() in own:
            words[position] = f"{model}_x{factor}"
            return " ".join(words)
        if not KIT_DEVICE.fullmatch(model):
            raise ValueError(f"no rule to multiply {model}: {line}")
        parameters = [word for word in words[position + 1:] if not word.lower().startswith("m=")]
        multiplier = next((value(word[2:]) for word in words[position + 1:] if word.lower().startswith("m=")), 1.0)
        return " ".join(words[:position + 1] + parameters + [f"m={multiplier * factor:g}"])
    if kind == "c":
        return " ".join(words[:3] + [f"{value(words[3]) * factor:.6g}"] + words[4:])
    if kind == "r":
        return " ".join(words[:3] + [f"{value(words[3]) / factor:.6g}"] + words[4:])
    if kind == "v" and all(word.lower() in ("0", "dc", "0v") for word in words[3:]):
        return line
    raise ValueError(f"no rule to multiply the element {words[0]}: {line}")


def multiplied(text, names, factor=255):
    """Subcircuits NAME_x255 of the named cells and everything under them, each element multiplied.

    Kit devices get their m multiplied, capacitors their value, resistors their conductance; an own
    subcircuit is replaced by its multiplied copy. An element with no rule is an error.
    """
    every = subcircuits(text)
    done, todo, out = set(), [name.lower() for name in names], []
    while todo:
        name = todo.pop(0)
        if name in done:
            continue
        if name not in every:
            raise ValueError(f"no subcircuit {name} in the netlist")
        done.add(name)
        cell = every[name]
        header = cell.header.split()
        out.append(" ".join([header[0], f"{header[1]}_x{factor}"] + header[2:]))
        for line in cell.lines:
            out.append(_scaled_element(line, factor, every))
            words = line.split()
            if words[0][0].lower() == "x":
                model = words[next((n for n, word in enumerate(words) if "=" in word), len(words)) - 1].lower()
                if model in every:
                    todo.append(model)
        out.append(f".ends {header[1]}_x{factor}")
    return "\n".join(out) + "\n"
