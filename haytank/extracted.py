"""Extracted wiring capacitance on the divider's latch outputs and its balance between the two sides."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

from haytank import spice

CELL = "div_cml"
PAIRS = {
    "master": ("master_p", "master_n"),
    "out": ("out_p", "out_n"),
}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}

# Older Magic writes "1.08fF", so an "F" unit may follow the scale letter
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f)?$", re.IGNORECASE)

# Magic marks a node that reaches no device with this word at the end of the line
FLOATING = "**floating"


class ExtractedError(ValueError):
    pass


def value_farads(word):
    match = VALUE.match(word)
    if not match:
        raise ExtractedError(f"unparsed capacitor value {word!r}")
    number, scale, _ = match.groups()
    farads = float(number) * SCALES[scale.lower()] if scale else float(number)
    if farads < 0:
        raise ExtractedError(f"negative capacitor value {word!r}")
    return farads


def subcircuit(text, name=CELL):
    try:
        return spice.subcircuit(text, name)
    except spice.NetlistError as error:
        raise ExtractedError(str(error)) from error


def capacitors(lines):
    """(net, net, farads) of every wiring capacitor among the lines."""
    found = []
    for number, line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if words[-1].lower() == FLOATING:
            words = words[:-1]
        if len(words) != 4:
            raise ExtractedError(f"line {number}: capacitor with {len(words)} fields, not 4: {line}")
        try:
            farads = value_farads(words[3])
        except ExtractedError as error:
            raise ExtractedError(f"line {number}: {error}") from error
        found.append((words[1].lower(), words[2].lower(), farads))
    return found


def net_totals(found, nets):
    """Sum of the capacitors on each net, a coupling capacitor counting on both of its nets."""
    totals = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    for first, second, farads in found:
        if first == second:
            continue
        for net in {first, second} & set(nets):
            totals[net] += farads
            counts[net] += 1
    bare = [net for net in nets if counts[net] == 0]
    if bare:
        raise ExtractedError(f"no capacitor on {', '.join(bare)}")
    return totals


def mismatch_pct(first, second):
    mean = (first + second) / 2
    if mean <= 0:
        raise ExtractedError("mismatch of two zero capacitances")
    return 100 * abs(first - second) / mean


def latch_figures(text):
    """Figures of the div_cml latch outputs, capacitances in fF."""
    # Kit MIM capacitors come in as X lines, devices rather than wiring, and are not counted
    nets = [net for pair in PAIRS.values() for net in pair]
    totals = net_totals(capacitors(subcircuit(text)), nets)

    figures = {f"{net}_ff": totals[net] * 1e15 for net in nets}
    for label, (first, second) in PAIRS.items():
        figures[f"{label}_mismatch_pct"] = mismatch_pct(totals[first], totals[second])
    figures["latch_cap_mismatch_pct"] = max(figures[f"{label}_mismatch_pct"] for label in PAIRS)
    return figures


def entry(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m haytank.extracted")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default $SIGNOFF_NETLIST)")
    options = parser.parse_args(arguments)

    path = options.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise ExtractedError("no netlist given and SIGNOFF_NETLIST is not set")
        if not Path(path).is_file():
            raise ExtractedError(f"{path} is missing")
        figures = latch_figures(Path(path).read_text())
    except ExtractedError as error:
        print(f"latch symmetry failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
