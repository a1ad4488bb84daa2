"""Extracted net capacitances of a drawn cell."""

import os
import pathlib
import re
import sys

# printed figure and net of the first stage, in matched pairs
PAIRS = (("xp_ff", "xp"), ("xn_ff", "xn"), ("inp_ff", "inp"), ("inn_ff", "inn"))

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?f?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def spice_value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = VALUE.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a capacitance")
    number, scale = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """Lines inside the cell's .subckt, without the .subckt and .ends lines."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                body = []
        elif keyword == ".ends":
            return body
        elif keyword == ".subckt":
            raise NetlistError(f"a .subckt inside {cell}")
        else:
            body.append(line)
    if body is None:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    raise NetlistError(f"subcircuit {cell} has no .ends")


def capacitor_value(words):
    """The value field of a capacitor: its c= parameter, or else the first word after the nodes."""
    for word in words:
        if word.lower().startswith("c="):
            return word[2:]
    return words[0]


def net_capacitances(text, cell):
    """Total capacitance in F on each net of the cell, from its capacitor elements.

    A capacitor between two nets counts fully on both, and one from a net to
    itself is left out. Net names are compared in lower case, as SPICE does.
    """
    totals = {}
    for line in subcircuit(text, cell):
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"capacitor line '{line}' has no value")
        first, second = words[1].lower(), words[2].lower()
        farads = spice_value(capacitor_value(words[3:]))
        if farads < 0:
            raise NetlistError(f"negative capacitance in '{line}'")
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def pair_figures(text, cell="disc_front"):
    """The printed figures in fF, each net required to carry some capacitance."""
    totals = net_capacitances(text, cell)
    figures = {}
    for figure, net in PAIRS:
        if totals.get(net, 0.0) <= 0.0:
            raise NetlistError(f"net {net} of {cell} carries no capacitance; is the netlist extracted?")
        figures[figure] = totals[net] * 1e15
    return figures


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "disc_front"
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("capacitance: SIGNOFF_NETLIST is not set")
    try:
        text = pathlib.Path(path).read_text()
        print(f"capacitance: reading {cell} from {path}")
        figures = pair_figures(text, cell)
    except (OSError, NetlistError) as error:
        sys.exit(f"capacitance: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")


if __name__ == "__main__":
    main()
