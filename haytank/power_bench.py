"""Supply power of every block in the transistor loop, each block on its own ammeter."""

import sys
from pathlib import Path

import numpy as np

from haytank import loop_deck, measure, oscillator, spice

ROOT = Path(__file__).resolve().parents[1]
TOP_FILE = ROOT / "cells" / "pll_top.spice"
TOP = "pll_top"
SPLIT = "pll_top_supplies"
SUPPLY = "vdd"

# The loop starts in lock, so 20 cycles after enable are enough for the
# supply currents to settle.
SETTLE_CYCLES = 20
MEASURE_CYCLES = 20
RUN_CYCLES = SETTLE_CYCLES + MEASURE_CYCLES
AGREEMENT = 1e-3

# the coil's centre tap carries the oscillator's core current
COIL_LINE = "xcoil tank_p tank_n vdd 0 coil"
COIL_NODE = "vdd_coil"

# supply pins of the top level and the loop deck's source on each own pin
INSTANCE_SUPPLIES = "clk_count vdd vdd_half 0"
OWN_SOURCES = {"vdd_half": loop_deck.HALF_SUPPLY}


class SplitError(ValueError):
    pass


# Netlist parsing

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SplitError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_ports(text):
    """{name: [ports]} of every .subckt in a netlist, parameters left out."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise SplitError(f"garbled subcircuit line: {line}")
            ports[words[1]] = [word for word in words[2:] if "=" not in word and word != "params:"]
    return ports


def instance_nodes(words):
    """(nodes, cell) of an X line's words, parameters left out."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise SplitError(f"instance {words[0]} names no nodes or no subcircuit")
    return plain[:-1], plain[-1]


def split_supplies(text, ports, top=TOP, split=SPLIT, supply=SUPPLY):
    """The top subcircuit with each block's supply port on its own node, which becomes a new port.

    Returns the new subcircuit, {instance: node} and {instance: pin} of the
    blocks that sit on a supply pin of their own (a top port named like
    vdd_half), which the deck's own source already measures. Every other
    instance must tie its cell's supply port, and only that port, to the top's
    supply, and no other element may touch either, so the block currents add
    up to the whole.
    """
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", top]]
    if len(starts) != 1:
        raise SplitError(f"{len(starts)} definitions of {top}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[0] == ".ends"]
    if not ends:
        raise SplitError(f"{top} has no .ends")
    header = lines[start].split()
    if supply not in header[2:]:
        raise SplitError(f"{top} has no {supply} port")
    pins = [port for port in header[2:] if port.startswith(f"{supply}_")]
    rails = [supply, *pins]

    body, nodes, own = [], {}, {}
    for line in lines[start + 1:ends[0]]:
        words = line.split()
        if not words[0].startswith("x"):
            touched = [rail for rail in rails if rail in words[1:]]
            if touched:
                raise SplitError(f"{words[0]} sits on {touched[0]} outside any block")
            body.append(line)
            continue
        connected, cell = instance_nodes(words)
        if cell not in ports:
            raise SplitError(f"{words[0]}: no subcircuit {cell}")
        if len(connected) != len(ports[cell]):
            raise SplitError(f"{words[0]} has {len(connected)} nodes, {cell} has {len(ports[cell])} ports")
        tied = [index for index, node in enumerate(connected) if node in rails]
        if supply not in ports[cell]:
            if tied:
                raise SplitError(f"{words[0]} ties {connected[tied[0]]} to a port of {cell} that is not its supply")
            body.append(line)
            continue
        if tied != [ports[cell].index(supply)]:
            raise SplitError(f"{words[0]} does not tie the {supply} port of {cell} to a supply, and only it")
        if connected[tied[0]] != supply:
            if connected[tied[0]] in own.values():
                raise SplitError(f"two blocks share the supply pin {connected[tied[0]]}")
            own[words[0]] = connected[tied[0]]
            body.append(line)
            continue
        node = f"{supply}_{words[0][1:]}"
        if node in nodes.values() or node in header:
            raise SplitError(f"two blocks would share the node {node}")
        connected[tied[0]] = node
        nodes[words[0]] = node
        body.append(" ".join([words[0], *connected, cell, *[word for word in words[1:] if "=" in word]]))
    if not nodes:
        raise SplitError(f"no block of {top} draws from {supply}")

    unused = [pin for pin in pins if pin not in own.values()]
    if unused:
        raise SplitError(f"no block of {top} draws from {unused[0]}")

    lines = [" ".join([".subckt", split, *header[2:], *nodes.values()]), *body, f".ends {split}"]
    return "\n".join(lines) + "\n", nodes, own


# Deck

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SplitError(f"the loop deck holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def ammeter(node):
    return f"vsupply_{node[len(SUPPLY) + 1:]}"


def supply_deck(text, split_file, nodes):
    """The loop bench's deck with the split top level, an ammeter on each block's supply and on the coil's tap."""
    every = [*nodes.values(), COIL_NODE]
    currents = " ".join(f"i({ammeter(node)})" for node in every)
    text = replace_once(text, f".include {TOP_FILE}", f".include {split_file}")
    text = replace_once(
        text, f"{INSTANCE_SUPPLIES} {TOP}\n", f"{INSTANCE_SUPPLIES}\n+ {' '.join(nodes.values())} {SPLIT}\n"
    )
    meters = "\n".join(f"{ammeter(node)} vdd {node} 0" for node in every)
    text = replace_once(text, COIL_LINE, f"xcoil tank_p tank_n {COIL_NODE} 0 coil\n\n* block supplies\n{meters}")
    text = replace_once(text, f".save {loop_deck.SAVED}", f".save {loop_deck.SAVED} {currents}")
    return replace_once(text, f"wrdata loop.txt {loop_deck.SAVED}", f"wrdata loop.txt {loop_deck.SAVED} {currents}")


# Figures

def whole_cycles(ref_edges, cycles):
    """(start, stop) of the last whole reference cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise measure.MeasureError(f"only {ref_edges.size} reference edges, not {cycles + 1}")
    return float(ref_edges[-cycles - 1]), float(ref_edges[-1])


def block_powers(table, nodes, vdd, start, stop, own=None):
    """{block: W}, their sum and the power of every supply source over [start, stop].

    nodes are the ammetered blocks on vdd, which must agree with the vdd
    source within AGREEMENT. own maps each block on a supply pin of its own to
    the current column of that pin's source.
    """
    powers = {}
    for node in nodes:
        column = f"i({ammeter(node)})"
        if column not in table:
            raise measure.MeasureError(f"the run has no {column}")
        powers[node[len(SUPPLY) + 1:]] = vdd * measure.mean_over(table["time"], table[column], start, stop)
    if "i(vdd)" not in table:
        raise measure.MeasureError("the run has no i(vdd)")
    shared = measure.supply_power(table["time"], table["i(vdd)"], vdd, start, stop)
    added = sum(powers.values())
    if not shared > 0 or abs(added - shared) > AGREEMENT * shared:
        raise measure.MeasureError(f"blocks add up to {added * 1e3:.4f} mW against {shared * 1e3:.4f} mW at vdd")

    total = shared
    for block, column in (own or {}).items():
        if column not in table:
            raise measure.MeasureError(f"the run has no {column}")
        if block in powers:
            raise measure.MeasureError(f"{block} is measured on two supplies")
        powers[block] = measure.supply_power(table["time"], table[column], vdd, start, stop)
        added += powers[block]
        total += powers[block]
    return powers, added, total


def main():
    header, netlist, folder = spice.signoff_inputs()
    vdd = spice.corner()[1]
    figures = {}

    # Top level with a supply node per block
    split_text, nodes, own = split_supplies(TOP_FILE.read_text(), subcircuit_ports(netlist.read_text()))
    missing = [pin for pin in own.values() if pin not in OWN_SOURCES]
    if missing:
        raise SplitError(f"the loop deck has no source on {missing[0]}")
    own_columns = {instance[1:]: OWN_SOURCES[pin] for instance, pin in own.items()}
    split_file = folder / f"{SPLIT}.spice"
    split_file.write_text(f"* Written by haytank/power_bench.py from cells/pll_top.spice\n{split_text}")

    # Preset band and lock point, as in the loop bench
    bands, _ = loop_deck.preset_band(header, netlist, folder / "bands")
    coarse, vctrl = oscillator.preset(bands)
    top = {"name": TOP, "coarse": coarse}
    found = loop_deck.probe(header, netlist, folder / "probe", top, vdd, vctrl)
    trim = (loop_deck.TARGET_HZ - found["frequency"]) / loop_deck.slope_at(bands, coarse, vctrl)
    vctrl = float(np.clip(vctrl + trim, *oscillator.WINDOW))
    fb_edge = loop_deck.moved_edge(found["fb"], found["origin"], found["frequency"], loop_deck.TARGET_HZ)
    ref_delay = loop_deck.reference_delay(fb_edge, found["buffer_delay"], phase_error=0.0)
    figures["preset_coarse"] = coarse
    figures["start_vctrl_v"] = vctrl

    # Loop from lock, ammeters on every block
    stop_ns = loop_deck.ENABLE_NS + (RUN_CYCLES + 1) * loop_deck.REFERENCE_PERIOD * 1e9
    text = loop_deck.deck(header, netlist, top, vdd, vctrl, coarse, ref_delay, stop_ns, loop_deck.ENABLE_NS)
    spice.run(supply_deck(text, split_file, nodes), folder / "loop", "loop")
    names = ["time", "v(xtop.ref)", "v(xtop.fb)", "i(vdd)", *own_columns.values()]
    table = measure.read_table(folder / "loop" / "loop.txt", names)

    lock, ref, _ = loop_deck.lock_figures(table, vdd, RUN_CYCLES)
    start, stop = whole_cycles(ref, MEASURE_CYCLES)
    powers, added, total = block_powers(table, [*nodes.values(), COIL_NODE], vdd, start, stop, own_columns)
    figures["lock_error_ps"] = lock["lock_error_ps"]
    figures["vctrl_final_v"] = lock["vctrl_final_v"]
    for block, power in powers.items():
        figures[f"power_{block}_mw"] = power * 1e3
    figures["power_sum_mw"] = added * 1e3
    figures["power_mw"] = total * 1e3
    figures["power_difference_pct"] = 100 * (added - total) / total
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
