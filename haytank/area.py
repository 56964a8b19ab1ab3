"""Area of the IP's blocks, drawn where a layout exists and estimated from the devices elsewhere."""

import argparse
import os
import re
import sys
from pathlib import Path

import gdstk
import numpy

from haytank import spice

TOP = "pll_top"
DRAWN = ("div_cml", "cml_bias")
STANDARD_CELL_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
STANDARD_CELL_PREFIX = "sky130_fd_sc_hd__"

TRANSISTORS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
}
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"
KINDS = ("transistors", "capacitors", "resistors", "standard cells")

# MIM plates pack nearly edge to edge, while the front end needs taps, wells and wiring around
# every device. The standard cells' own wiring makes the front-end factor a pessimistic one for them.
GROUPS = {
    "front-end": ("transistors", "resistors", "standard cells"),
    "MIM": ("capacitors",),
}

# contacted diffusion strip, as drawn
STRIP = 0.29

# The divider draws met3 0.2 um beyond capm on every side, more than the 0.14 of capm.3,
# and its drawn area calibrates the factor, so the estimate keeps the drawn enclosure.
PLATE_ENCLOSURE = 0.2

# poly past each end of the body, the kit's 2.0 um contact slot and 0.08 um beyond it
RESISTOR_HEAD = 2.08

NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?$", re.IGNORECASE)

# wire estimates and the coil's elements
IDEAL = ("c", "r", "l")


class AreaError(ValueError):
    pass


def subcircuit(text, name, source):
    """Logical lines of subcircuit NAME with the spaces around each = dropped."""
    try:
        body = spice.subcircuit(text, name, source)
    except spice.NetlistError as error:
        raise AreaError(str(error)) from error
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in body]


def size(word, where):
    if not NUMBER.match(word):
        raise AreaError(f"{where}: garbled size {word!r}")
    value = float(word)
    if value <= 0:
        raise AreaError(f"{where}: size {word!r} is not positive")
    return value


def instance(line, where):
    """Model and sizes of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise AreaError(f"{where}: instance without a model")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return positional[-1], parameters


def sized(parameters, key, where, default=None):
    if key not in parameters:
        if default is None:
            raise AreaError(f"{where}: no {key}")
        return default
    return size(parameters[key], where)


def multiplier(parameters, where):
    return sized(parameters, "mult", where, 1.0) * sized(parameters, "m", where, 1.0)


def transistor_area(parameters, where):
    """Gate and both diffusions, with w the width over all fingers as the kit's models take it."""
    width = sized(parameters, "w", where)
    length = sized(parameters, "l", where)
    fingers = sized(parameters, "nf", where, 1.0)
    if fingers != int(fingers):
        raise AreaError(f"{where}: nf={parameters['nf']} is not a whole number")
    fingers = int(fingers)
    finger_width = width / fingers

    # default strips, sources at both ends
    drain = sized(parameters, "ad", where, STRIP * finger_width * ((fingers + 1) // 2))
    source = sized(parameters, "as", where, STRIP * finger_width * (fingers // 2 + 1))
    return (width * length + drain + source) * multiplier(parameters, where)


def capacitor_area(parameters, where):
    width = sized(parameters, "w", where) + 2 * PLATE_ENCLOSURE
    length = sized(parameters, "l", where) + 2 * PLATE_ENCLOSURE
    return width * length * multiplier(parameters, where)


def resistor_area(parameters, where):
    width = sized(parameters, "w", where)
    length = sized(parameters, "l", where) + 2 * RESISTOR_HEAD
    return width * length * multiplier(parameters, where)


def standard_cell_sizes(text, source):
    """Width times height of every MACRO in a LEF."""
    areas = {}
    macro = None
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro is not None:
            if len(words) < 4 or words[2] != "BY":
                raise AreaError(f"{source} line {number}: unparsed SIZE of {macro}")
            areas[macro] = size(words[1], f"{source} line {number}") * size(words[3], f"{source} line {number}")
            macro = None
    if not areas:
        raise AreaError(f"{source}: no MACRO with a SIZE")
    return areas


class Library:
    """Subcircuits read from CELLS/NAME.spice on first use, and the standard cells' LEF."""

    def __init__(self, cells, lef):
        self.cells = Path(cells)
        self.lef = Path(lef) if lef else None
        self.standard_cells = None
        self.bodies = {}
        self.totals = {}

    def body(self, name):
        if name not in self.bodies:
            path = self.cells / f"{name}.spice"
            if not path.is_file():
                raise AreaError(f"cell {name}: {path} is missing")
            self.bodies[name] = subcircuit(path.read_text(), name, path.as_posix())
        return self.bodies[name]

    def standard_cell(self, name, where):
        if self.standard_cells is None:
            if self.lef is None:
                raise AreaError(f"{where}: standard cell {name} needs the kit's LEF, from $PDK_ROOT or --lef")
            if not self.lef.is_file():
                raise AreaError(f"{where}: standard cell {name} needs {self.lef}, which is missing")
            self.standard_cells = standard_cell_sizes(self.lef.read_text(), self.lef.as_posix())
        if name not in self.standard_cells:
            raise AreaError(f"{where}: standard cell {name} is not in {self.lef}")
        return self.standard_cells[name]

    def children(self, name):
        """Subcircuit instances of our own cells, in the order of the netlist."""
        found = []
        for number, line in self.body(name):
            if line[0].lower() != "x":
                continue
            model, _ = instance(line, f"{name} line {number}")
            if not model.startswith("sky130_"):
                found.append((line.split()[0], model))
        return found

    def devices(self, name, within=()):
        """Device area by kind, nested subcircuits counted once for each instance."""
        if name in within:
            raise AreaError(f"subcircuit {name} instances itself through {' / '.join(within)}")
        if name in self.totals:
            return self.totals[name]

        totals = dict.fromkeys(KINDS, 0.0)
        for number, line in self.body(name):
            where = f"{name} line {number}"
            letter = line[0].lower()
            if letter in IDEAL:
                continue
            if letter != "x":
                raise AreaError(f"{where}: element {line.split()[0]} is neither a kit device nor a wire estimate")

            # kit devices
            model, parameters = instance(line, where)
            if model in TRANSISTORS:
                totals["transistors"] += transistor_area(parameters, where)
            elif model == CAPACITOR:
                totals["capacitors"] += capacitor_area(parameters, where)
            elif model == RESISTOR:
                totals["resistors"] += resistor_area(parameters, where)
            elif model.startswith(STANDARD_CELL_PREFIX):
                totals["standard cells"] += self.standard_cell(model, where) * multiplier(parameters, where)
            elif model.startswith("sky130_"):
                raise AreaError(f"{where}: no area rule for {model}")
            elif "m" in parameters or "mult" in parameters:
                raise AreaError(f"{where}: multiplier on subcircuit {model}, which ngspice can drop")
            else:
                for kind, area in self.devices(model, within + (name,)).items():
                    totals[kind] += area

        self.totals[name] = totals
        return totals


def drawn_area(path):
    """Bounding box of the one top cell in a GDS, in um2."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing (make gds draws it)")
    tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1:
        raise AreaError(f"{path}: {len(tops)} top cells, not one")
    box = tops[0].bounding_box()
    if box is None:
        raise AreaError(f"{path}: empty cell")
    (left, bottom), (right, top) = box
    return (right - left) * (top - bottom)


def calibrate(drawn_cells):
    """Factors of each group from the drawn cells, given as (name, device area by kind, drawn area)."""
    matrix = numpy.array([[sum(kinds[kind] for kind in GROUPS[group]) for group in GROUPS]
                          for _, kinds, _ in drawn_cells])
    drawn = numpy.array([area for _, _, area in drawn_cells])
    if numpy.linalg.matrix_rank(matrix) < len(GROUPS):
        raise AreaError("the drawn cells' device mixes can't separate " + " from ".join(GROUPS))
    solution = numpy.linalg.lstsq(matrix, drawn, rcond=None)[0]
    factors = dict(zip(GROUPS, solution))
    for group, factor in factors.items():
        if factor < 1:
            raise AreaError(f"{group} factor {factor:.3f} is below 1, which no layout can reach")
    return factors


def block_area(kinds, factors):
    return sum(factors[group] * sum(kinds[kind] for kind in GROUPS[group]) for group in GROUPS)


def estimate(library, drawn, top=TOP):
    """Block rows under TOP, the drawn cells' calibration and the factors applied to the rest."""
    calibration = [(name, library.devices(name), area) for name, area in drawn.items()]
    factors = calibrate(calibration)

    # blocks of the top level
    counts = {}
    for _, model in library.children(top):
        counts[model] = counts.get(model, 0) + 1
    missing = set(drawn) - set(counts)
    if missing:
        raise AreaError(f"drawn cell {', '.join(sorted(missing))} is not instanced by {top}")

    rows = []
    for name, count in counts.items():
        kinds = library.devices(name)
        each = drawn[name] if name in drawn else block_area(kinds, factors)
        rows.append({
            "block": name,
            "instances": count,
            "kinds": kinds,
            "device_um2": sum(kinds.values()),
            "each_um2": each,
            "total_um2": each * count,
            "source": "drawn" if name in drawn else "estimated",
        })
    return rows, calibration, factors


def table(rows, calibration, factors, logic_um2=None):
    """Markdown text of the block table and its calibration."""
    lines = [
        "| Block | Instances | Device area (um2) | Area each (um2) | Area (um2) | Source |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['block']} | {row['instances']} | {row['device_um2']:.0f} | {row['each_um2']:.0f} "
                     f"| {row['total_um2']:.0f} | {row['source']} |")

    # logic, total and coil
    blocks = sum(row["total_um2"] for row in rows)
    if logic_um2 is None:
        lines.append("| pll_logic | 1 | | | open | routed, flow not run yet |")
        lines.append(f"| IP without the control logic | | | | {blocks:.0f} | |")
    else:
        lines.append(f"| pll_logic | 1 | | {logic_um2:.0f} | {logic_um2:.0f} | routed |")
        lines.append(f"| IP | | | | {blocks + logic_um2:.0f} | |")
    lines.append("| coil | 1 | | | not counted | outside the IP |")

    # calibration
    groups = list(GROUPS)
    lines += ["", "| Drawn cell | " + " | ".join(f"{group} devices (um2)" for group in groups)
              + " | Drawn area (um2) | Estimate (um2) |",
              "|---|" + "---|" * (len(groups) + 2)]
    for name, kinds, area in calibration:
        parts = " | ".join(f"{sum(kinds[kind] for kind in GROUPS[group]):.1f}" for group in groups)
        lines.append(f"| {name} | {parts} | {area:.1f} | {block_area(kinds, factors):.1f} |")

    # factors
    lines.append("")
    lines.append("| Group | Kinds | Factor |")
    lines.append("|---|---|---|")
    for group in groups:
        lines.append(f"| {group} | {', '.join(GROUPS[group])} | {factors[group]:.2f} |")
    return "\n".join(lines) + "\n"


def kind_table(rows):
    """Device area of each block by kind, plain text."""
    lines = [f"{'block':<12}" + "".join(f"{kind:>16}" for kind in KINDS)]
    for row in rows:
        lines.append(f"{row['block']:<12}" + "".join(f"{row['kinds'][kind]:>16.1f}" for kind in KINDS))
    return "\n".join(lines) + "\n"


def entry(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m haytank.area")
    parser.add_argument("--markdown", help="also write the table to this file")
    parser.add_argument("--cells", default="cells", help="folder of NAME.spice (default cells)")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells' GDS (default build/gds)")
    parser.add_argument("--lef", help="standard cell LEF (default $PDK_ROOT/" + STANDARD_CELL_LEF + ")")
    parser.add_argument("--logic-um2", type=float, help="routed area of the control logic from its flow")
    options = parser.parse_args(arguments)

    # kit LEF
    lef = options.lef
    if lef is None and os.environ.get("PDK_ROOT"):
        lef = Path(os.environ["PDK_ROOT"]) / STANDARD_CELL_LEF
    try:
        library = Library(options.cells, lef)
        drawn = {name: drawn_area(Path(options.gds) / f"{name}.gds") for name in DRAWN}
        rows, calibration, factors = estimate(library, drawn)
    except AreaError as error:
        print(f"area failed: {error}", file=sys.stderr)
        return 1


    # tables and figures
    text = table(rows, calibration, factors, options.logic_um2)
    print(text)
    print(kind_table(rows))
    print(f"front_end_factor = {factors['front-end']:.4f}")
    print(f"mim_factor = {factors['MIM']:.4f}")
    print(f"blocks_um2 = {sum(row['total_um2'] for row in rows):.1f}")
    if options.markdown:
        note = "<!-- Made by python3 -m haytank.area from cells/ and the drawn GDS. -->\n\n"
        Path(options.markdown).write_text(note + text)
    return 0


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
