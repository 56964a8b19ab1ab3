"""CML divider pair under halfbuf's load: sensitivity, band edges, self-oscillation, supply currents, margin
on the tank's swing, the fb delay step when half_en toggles and the drawn cells against their schematic."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haytank import measure, oscillator, spice

SOURCE_OHMS = 200
SETTLE = 6e-9
# Near its least input the first stage can hold phase for 10 ns and then slip
# half a cycle (4.6 GHz at fast), and six output cycles barely catch that
OUTPUT_CYCLES = 10
LEAST_SWING = 0.1
PHASE_TOLERANCE = 0.03

SENSITIVITY_HZ = 4.1e9
BAND_EDGES_HZ = (3.5e9, 4.6e9)
FREQUENCIES_HZ = (SENSITIVITY_HZ,) + BAND_EDGES_HZ
CURRENT_MV = 800

# Amplitudes on one grid, searched by bisection at every frequency at once.
# The search takes the verdict to rise with amplitude, as a static CML
# divider's does above its sensitivity curve, so an amplitude that fails
# above one that divides goes unseen. The top of the grid runs only when
# every amplitude tried below it has failed.
GRID_MV = tuple(range(10, 201, 10)) + (250, 300, 400, 600, 800, 1000)
# bisection rounds over the grid and one for the top
ROUNDS = math.ceil(math.log2(len(GRID_MV))) + 1

# swing that the search can present: every code at both window ends, preset fine code
SWING_VCTRL = oscillator.WINDOW
SWING_FINE = 8
# After the usual 3 ns of settling, the least settled peak over a 2.1 ns
# window reads within 0.6 % of the full window's
SWING_STOP = oscillator.SETTLE + 2.1e-9

# bare schematic side of the comparison
SCHEMATIC_CELLS = {"div_cml": "cells/div_cml.spice", "cml_bias": "cells/cml_bias.spice"}
COMPARE_CORNER = "slow"

SUPPLIES = {
    "first_stage_ma": "vfirst",
    "second_stage_ma": "vsecond",
    "bias_ma": "vbias",
    "converter_ma": "vconverter",
    "halfbuf_ma": "vhalf",
}

# half_en toggle at the lock frequency
TOGGLE_HZ = 4.0e9
# The toggle runs take the architecture's nominal 0.8 V tank swing, since the
# least settled swing is known only where the oscillator runs as well
TOGGLE_MV = 800
TOGGLE_RATIO = 4
# The chain's delay drifts for some 20 ns after the start while the
# converter's coupling capacitors recharge. From 24 ns on, the change between
# the runs is within 0.01 ps of its value at 60 ns, even when slow.
TOGGLE_SETTLE = 24e-9
TOGGLE_EDGES = 6
# a 2 ps step moves the change by under 0.01 ps
TOGGLE_STEP = 5e-12
TOGGLE_SPREAD = 0.05e-12
# We compare two runs from the operating point that differ only in half_en.
# One run that toggles it would have to wait about as long again for that
# drift to fade, while here the drift is the same in both and cancels edge
# by edge.
TOGGLE_RUNS = {"enabled": 1, "disabled": 0}

# halfbuf's input capacitance, from a small-signal run of halfbuf alone
LOAD_HZ = 2e9

CIRCUIT = """\
.param amplitude=0.1 frequency=4.1e9 kick=0 half_enable=1
.options method=trap

* supplies, one for each block
vdd vdd 0 {{vdd}}
vss vss 0 0
vfirst vdd_first 0 {{vdd}}
vsecond vdd_second 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vconverter vdd_converter 0 {{vdd}}

* tank stand-in, amplitude is the differential peak
vtank_p tank_p 0 sin({{vdd}} {{amplitude/2}} {{frequency}})
vtank_n tank_n 0 sin({{vdd}} {{-amplitude/2}} {{frequency}})
vkick kick_p tank_p pulse(0 {{kick}} 0.1n 20p 20p 100p 1)
rtank_p kick_p clk_p {ohms}
rtank_n tank_n clk_n {ohms}

* 25 uA reference, as the bias block will feed it
xreference vdd ibias vss sky130_fd_pr__res_high_po w=0.35 l=39

xbias ibias nbias1 nbias2 vdd_bias vss cml_bias
xfirst clk_p clk_n first_p first_n nbias1 vdd_first vss div_cml
xsecond first_p first_n second_p second_n nbias2 vdd_second vss div_cml
xconverter second_p second_n converted vdd_converter vss cml2cmos

* div_tspc clock gates (two 0.84 um PMOS, two 0.84 um NMOS) and its wire
xload_n vss converted vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xload_p vdd converted vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload converted vss 5f

* halfbuf on the first stage and its wire, as in pll_top
cw_half_in_p first_p vss 6f
cw_half_in_n first_n vss 6f
{halfbuf}

* Both latches start resolved, as after power-up. A perfectly balanced start
* can sit on the symmetric solution, which noise would break on silicon.
.ic v(first_p)={{vdd-0.1}} v(first_n)={{vdd-0.4}} v(second_p)={{vdd-0.05}} v(second_n)={{vdd-0.3}}
"""

HALFBUF = """\
vhalf vdd_half 0 {vdd}
xreference_half vdd ibias_half vss sky130_fd_pr__res_high_po w=0.35 l=18
vhalf_enable half_enable_drive 0 {half_enable*vdd}
rhalf_enable half_enable_drive half_en 2k
xhalf first_p first_n half_p half_n ibias_half half_en vdd_half vss halfbuf
cw_half_p half_p vss 40f
cw_half_n half_n vss 40f
* converter input
cconverter_half_p half_p vss 150f
cconverter_half_n half_n vss 150f
"""

VECTORS = "v(clk_p) v(clk_n) v(first_p) v(first_n) v(second_p) v(second_n)"
TOGGLE_VECTORS = "v(tank_p) v(tank_n) v(converted) v(first_p) v(first_n)"

# halfbuf alone between two sources at the first stage's common mode, without its input wire
LOAD_CIRCUIT = """\
vdd vdd 0 {{vdd}}
vss vss 0 0
vinput_p first_p 0 dc {common:.6g} ac 0.5
vinput_n first_n 0 dc {common:.6g} ac 0.5 180
"""


def stop_time(frequency):
    return SETTLE + OUTPUT_CYCLES * 4 / frequency


def circuit():
    return CIRCUIT.format(ohms=SOURCE_OHMS, halfbuf=HALFBUF)


def deck(header, netlist, points, names, free_running=True):
    lines = [
        "divider bench",
        f".include {header}",
        f".include {netlist}",
        circuit(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if free_running:
        lines += [
            "",
            "* free-running first stage",
            "alterparam amplitude=0",
            "alterparam kick=0.3",
            "reset",
            "tran 5p 14n 0 5p",
            "wrdata selfosc v(first_p) v(first_n)",
            "alterparam kick=0",
        ]
    lines += ["", "* amplitude sweeps"]
    supplies = " ".join(f"i({source})" for source in SUPPLIES.values())
    for name, (frequency, amplitude) in zip(names, points):
        step = min(5e-12, 1 / (50 * frequency))
        lines += [
            f"alterparam frequency={frequency:g}",
            f"alterparam amplitude={amplitude:g}",
            "reset",
            f"tran {step:.4g} {stop_time(frequency):.4g} 0 {step:.4g}",
            f"wrdata {name} {VECTORS} {supplies}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def locked(time, value, frequency, start):
    """Whether every rising crossing after start falls on one grid at frequency."""
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[edges >= start]
    expected = (time[-1] - start) * frequency
    if edges.size < 3 or abs(edges.size - expected) > 1.5:
        return False
    offsets = (edges - edges[0]) * frequency
    residuals = offsets - np.round(offsets)
    return bool(np.ptp(residuals) < PHASE_TOLERANCE)


def divides(time, first, second, frequency, start):
    """Whether the first stage runs locked at frequency/2 and the second at frequency/4."""
    time = np.asarray(time, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"nothing simulated after {start:g} s")
    for value in (first, second):
        if measure.peak_magnitude(value[window]) < LEAST_SWING:
            return False
    return locked(time, first, frequency / 2, start) and locked(time, second, frequency / 4, start)


def least_amplitude(amplitudes, verdicts):
    """Least amplitude from which every larger one in the sweep divides."""
    if len(amplitudes) == 0 or len(amplitudes) != len(verdicts):
        raise measure.MeasureError("amplitudes and verdicts must be equal, non-empty lists")
    order = np.argsort(amplitudes)
    amplitudes = np.asarray(amplitudes, dtype=float)[order]
    verdicts = np.asarray(verdicts, dtype=bool)[order]
    if not verdicts[-1]:
        raise measure.MeasureError(f"no division at the largest amplitude, {amplitudes[-1]:g}")
    failing = np.nonzero(~verdicts)[0]
    return float(amplitudes[failing[-1] + 1] if failing.size else amplitudes[0])


def sweep_point(folder, name, frequency):
    names = ["time"] + VECTORS.split() + [f"i({source})" for source in SUPPLIES.values()]
    table = measure.read_table(folder / name, names)
    time = table["time"]
    first = table["v(first_p)"] - table["v(first_n)"]
    second = table["v(second_p)"] - table["v(second_n)"]
    verdict = divides(time, first, second, frequency, SETTLE)
    window = time >= SETTLE
    pin = measure.peak_magnitude((table["v(clk_p)"] - table["v(clk_n)"])[window])
    return verdict, pin, table


def sweep(header, netlist, folder, points, label, free_running=False):
    """Run the points in one ngspice process; {(frequency, amplitude): (verdict, pin, table)}."""
    names = [f"{label}{index}" for index in range(len(points))]
    spice.run(deck(header, netlist, points, names, free_running), folder, f"divider_{label}")
    return {point: sweep_point(folder, name, point[0]) for name, point in zip(names, points)}


def next_trials(brackets, results):
    """{frequency: grid index} to run next, the middle of each open bracket or a top not yet run."""
    top = len(GRID_MV) - 1
    trials = {}
    for frequency, (low, high) in brackets.items():
        if high - low > 1:
            trials[frequency] = (low + high) // 2
        elif high == top and (frequency, GRID_MV[top] / 1000) not in results:
            trials[frequency] = top
    return trials


def bisect(run, frequencies, extra=(), rounds=ROUNDS):
    """Bisect GRID_MV for the least dividing amplitude at each frequency; {(frequency, amplitude): result}.

    run(points, label, first) runs the points in one ngspice process and
    returns {point: (verdict, pin, table)}, and first is set in the opening
    round only, which also runs the extra points.
    """
    top = len(GRID_MV) - 1
    brackets = {frequency: (-1, top) for frequency in frequencies}
    results = {}
    pending = list(extra)
    for index in range(rounds):
        trials = next_trials(brackets, results)
        if not trials:
            break
        pending += [(frequency, GRID_MV[middle] / 1000) for frequency, middle in trials.items()]
        points = [point for point in dict.fromkeys(pending) if point not in results]
        results.update(run(points, f"round{index}", index == 0))
        if any(point not in results for point in points):
            raise measure.MeasureError(f"round {index} left a point without a verdict")
        pending = []
        for frequency, middle in trials.items():
            low, high = brackets[frequency]
            if results[(frequency, GRID_MV[middle] / 1000)][0]:
                brackets[frequency] = (low, middle)
            elif middle == top:
                raise measure.MeasureError(f"no division at {GRID_MV[top]} mV and {frequency / 1e9:g} GHz")
            else:
                brackets[frequency] = (middle, high)
    if next_trials(brackets, results):
        raise measure.MeasureError(f"search still open after {rounds} rounds")
    return results


def search(header, netlist, folder, frequencies=FREQUENCIES_HZ, extra=()):
    """Bisection at the frequencies, with the free-running run in its first round."""
    def run(points, label, first):
        return sweep(header, netlist, folder, points, label, free_running=first)

    return bisect(run, frequencies, extra)


def self_oscillation(folder):
    selfosc = measure.read_table(folder / "selfosc", ["time", "v(first_p)", "v(first_n)"])
    return measure.frequency(
        selfosc["time"], selfosc["v(first_p)"] - selfosc["v(first_n)"], 0.0, start=SETTLE, least_cycles=8
    )


def least_amplitudes(results, frequencies=FREQUENCIES_HZ):
    """{frequency: least dividing amplitude} and {frequency: input peak at that amplitude}."""
    least = {}
    pins = {}
    for frequency in frequencies:
        rows = sorted((amplitude, verdict, pin) for (point_hz, amplitude), (verdict, pin, _) in results.items()
                      if point_hz == frequency)
        if not rows:
            raise measure.MeasureError(f"no sweep point at {frequency / 1e9:g} GHz")
        amplitudes, verdicts, measured = zip(*rows)
        least[frequency] = least_amplitude(amplitudes, verdicts)
        pins[frequency] = measured[amplitudes.index(least[frequency])]
    return least, pins


def toggle_stop():
    return TOGGLE_SETTLE + (TOGGLE_EDGES + 1) * TOGGLE_RATIO / TOGGLE_HZ


def toggle_deck(header, netlist):
    lines = [
        "divider bench, half_en high and low",
        f".include {header}",
        f".include {netlist}",
        circuit(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam frequency={TOGGLE_HZ:g}",
        f"alterparam amplitude={TOGGLE_MV / 1000:g}",
    ]
    for name, enable in TOGGLE_RUNS.items():
        lines += [
            "",
            f"alterparam half_enable={enable}",
            "reset",
            f"tran {TOGGLE_STEP:.4g} {toggle_stop():.4g} 0 {TOGGLE_STEP:.4g}",
            f"wrdata {name} {TOGGLE_VECTORS}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def load_deck(header, netlist, common):
    lines = [
        "halfbuf input capacitance",
        f".include {header}",
        f".include {netlist}",
        ".param half_enable=1",
        LOAD_CIRCUIT.format(common=common),
        HALFBUF,
        ".control",
        f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
        "let susceptance_p = imag(-i(vinput_p) / v(first_p))",
        "let susceptance_n = imag(-i(vinput_n) / v(first_n))",
        "print susceptance_p susceptance_n",
        "alterparam half_enable=0",
        "reset",
        "op",
        "let off_current = -i(vhalf)",
        "print off_current",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def chain_delays(time, source, output, level, start, ratio=TOGGLE_RATIO, edges=TOGGLE_EDGES):
    """Time from the latest rising zero crossing of source to each rising crossing of output through level.

    The first edges output edges after start count, and they must come every
    ratio source periods. Returns the delays and the source period.
    """
    inputs = measure.crossings(time, source, 0.0, "rise")
    outputs = measure.crossings(time, output, level, "rise")
    outputs = outputs[outputs >= start][:edges]
    if inputs.size < 2 or outputs.size < edges:
        raise measure.MeasureError(f"{outputs.size} output edges after {start:g} s, {edges} needed")
    period = np.median(np.diff(inputs))
    spacing = np.diff(outputs) / period
    if np.any(np.abs(spacing - ratio) > 0.25):
        raise measure.MeasureError(f"output edges {spacing.min():.2f} to {spacing.max():.2f} input periods apart, "
                                   f"not {ratio}")
    latest = np.searchsorted(inputs, outputs, side="right") - 1
    if latest[0] < 0:
        raise measure.MeasureError("an output edge comes before every input edge")
    delays = outputs - inputs[latest]
    if np.any(delays > 1.25 * period):
        raise measure.MeasureError("an output edge has no input edge in the period before it")
    return delays, float(period)


def delay_change(enabled, disabled, period, spread=TOGGLE_SPREAD):
    """Delay with half_en low less that with it high, edge by edge, averaged once settled within spread."""
    enabled = np.asarray(enabled, dtype=float)
    disabled = np.asarray(disabled, dtype=float)
    if enabled.size == 0 or enabled.shape != disabled.shape:
        raise measure.MeasureError(f"{enabled.size} enabled and {disabled.size} disabled delays, not equal counts")
    if not np.all(np.isfinite(enabled)) or not np.all(np.isfinite(disabled)) or not period > 0:
        raise measure.MeasureError("a delay or the period is not finite")

    # Two separate starts may settle a whole input period apart, which a
    # toggle in a running chain never does, so the change is taken within
    # half a period
    changes = (disabled - enabled + period / 2) % period - period / 2
    if np.ptp(changes) > spread:
        raise measure.MeasureError(f"change spreads over {np.ptp(changes) * 1e12:.3f} ps, not settled")
    return float(changes.mean())


def toggle_delays(folder, name, level):
    """Chain delays and input period of one toggle run, and the first stage's mean common mode."""
    names = ["time"] + TOGGLE_VECTORS.split()
    table = measure.read_table(folder / name, names)
    time = table["time"]
    source = table["v(tank_p)"] - table["v(tank_n)"]
    delays, period = chain_delays(time, source, table["v(converted)"], level, TOGGLE_SETTLE)
    common = measure.mean_over(time, (table["v(first_p)"] + table["v(first_n)"]) / 2, TOGGLE_SETTLE, time[-1])
    return delays, period, common


def input_capacitance(log, frequency=LOAD_HZ):
    """Mean capacitance a side from the input susceptances printed in log."""
    figures = spice.figures(log)
    susceptances = []
    for side in ("p", "n"):
        name = f"susceptance_{side}"
        if name not in figures:
            raise measure.MeasureError(f"{name} missing from the log")
        susceptances.append(figures[name])
    capacitance = np.array(susceptances) / (2 * np.pi * frequency)
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise measure.MeasureError(f"input capacitance {capacitance} is not positive")
    return float(capacitance.mean())


def off_current(log):
    """halfbuf's supply current in A with half_en low, from the log of the load deck."""
    figures = spice.figures(log)
    if "off_current" not in figures:
        raise measure.MeasureError("off_current missing from the log")
    current = figures["off_current"]
    if not math.isfinite(current):
        raise measure.MeasureError(f"off current {current} is not finite")
    return float(current)


def fb_toggle(header, netlist, folder):
    """fb delay change in s when half_en toggles, halfbuf's input capacitance a side in F and its current in A with half_en low."""
    _, vdd, _ = spice.corner()
    spice.run(toggle_deck(header, netlist), folder, "divider_toggle")
    enabled, period, common = toggle_delays(folder, "enabled", vdd / 2)
    disabled, _, _ = toggle_delays(folder, "disabled", vdd / 2)
    change = delay_change(enabled, disabled, period)
    log = spice.run(load_deck(header, netlist, common), folder, "halfbuf_load")
    return change, input_capacitance(log), off_current(log)


def subcircuit_span(lines, name, source):
    """First and past-last line index of the one subcircuit called name."""
    starts = []
    for index, line in enumerate(lines):
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == name.lower():
            starts.append(index)
    if len(starts) != 1:
        raise measure.MeasureError(f"subcircuit {name} found {len(starts)} times in {source}, not once")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].lower().split()
        if words[:1] == [".ends"]:
            return starts[0], index + 1
        if words[:1] == [".subckt"]:
            break
    raise measure.MeasureError(f"subcircuit {name} in {source} has no .ends")


def replace_subcircuits(text, cells, source="the netlist"):
    """text with each subcircuit of {name: cell file text} put in place of its own."""
    lines = text.splitlines()
    for name, cell in cells.items():
        start, end = subcircuit_span(lines, name, source)
        cell_lines = cell.splitlines()
        cell_start, cell_end = subcircuit_span(cell_lines, name, f"the {name} schematic")
        lines[start:end] = cell_lines[cell_start:cell_end]
    return "\n".join(lines) + "\n"


def schematic_netlist(netlist, folder):
    """Copy of the netlist with the bare schematic cells in place of the extracted ones."""
    cells = {}
    for name, path in SCHEMATIC_CELLS.items():
        if not Path(path).is_file():
            raise measure.MeasureError(f"{path} is missing")
        cells[name] = Path(path).read_text()
    path = folder.resolve() / "schematic.spice"
    path.write_text(replace_subcircuits(netlist.read_text(), cells, netlist))
    return path


def least_swing(details, expected):
    """Least settled differential peak of {(coarse, vctrl): figures}, with its (coarse, vctrl)."""
    if len(details) != expected:
        raise measure.MeasureError(f"swing runs cover {len(details)} points, not {expected}")
    amplitudes = {point: figures["amplitude"] for point, figures in details.items()}
    if not all(np.isfinite(value) and value >= 0 for value in amplitudes.values()):
        raise measure.MeasureError("a swing is negative or not finite")
    point = min(sorted(amplitudes), key=amplitudes.get)
    return amplitudes[point], point


def band_margin(swing, least):
    """Tank swing over the largest input that the divider needs at any of its frequencies."""
    if not least or swing < 0 or min(least.values()) <= 0:
        raise measure.MeasureError("margin needs a swing and positive least inputs")
    return swing / max(least.values())


def tank_swing(header, netlist, folder):
    _, details = oscillator.window_band_runs(
        header, netlist, folder, SWING_VCTRL, oscillator.SETTLE, SWING_STOP, fine=SWING_FINE
    )
    return least_swing(details, 8 * len(SWING_VCTRL))


def compares_schematic(requested):
    return requested and os.environ.get("SIGNOFF_CORNER") == COMPARE_CORNER


def main(with_oscillator=False, compare_schematic=False, toggle=False):
    header, netlist, folder = spice.signoff_inputs()
    schematic = schematic_netlist(netlist, folder) if compares_schematic(compare_schematic) else None

    # Searches and the oscillator's swing, two ngspice runs at a time
    key = (SENSITIVITY_HZ, CURRENT_MV / 1000)
    with ThreadPoolExecutor(max_workers=2) as pool:
        searched = pool.submit(search, header, netlist, folder, FREQUENCIES_HZ, [key])
        if schematic:
            schematic_searched = pool.submit(search, header, schematic, folder / "schematic", (SENSITIVITY_HZ,))
        swing = pool.submit(tank_swing, header, netlist, folder / "swing") if with_oscillator else None
        toggled = pool.submit(fb_toggle, header, netlist, folder / "toggle") if toggle else None
        results = searched.result()
        swing = swing.result() if swing else None
        if schematic:
            schematic_least, _ = least_amplitudes(schematic_searched.result(), (SENSITIVITY_HZ,))
            schematic_frequency = self_oscillation(folder / "schematic")
        toggled = toggled.result() if toggled else None

    self_frequency = self_oscillation(folder)

    if key not in results:
        raise measure.MeasureError(f"no sweep point at {CURRENT_MV} mV for the supply currents")
    table = results[key][2]
    time = table["time"]
    currents = {
        name: -1e3 * measure.mean_over(time, table[f"i({source})"], SETTLE, time[-1])
        for name, source in SUPPLIES.items()
    }

    least, pins = least_amplitudes(results)
    sensitivity = least[SENSITIVITY_HZ]

    print(f"sensitivity_mv = {sensitivity * 1000:.0f}")
    print(f"sensitivity_pin_mv = {pins[SENSITIVITY_HZ] * 1000:.0f}")
    print(f"self_osc_ghz = {self_frequency / 1e9:.3f}")
    for frequency in BAND_EDGES_HZ:
        label = f"{frequency / 1e9:.1f}".replace(".", "p")
        print(f"least_{label}_ghz_mv = {least[frequency] * 1000:.0f}")
        print(f"divides_{label}_ghz = {int(least[frequency] <= 2 * sensitivity)}")
    if swing:
        amplitude, (coarse, vctrl) = swing
        print(f"tank_swing_mv = {amplitude * 1000:.0f}")
        print(f"tank_swing_coarse = {coarse}")
        print(f"tank_swing_vctrl_v = {vctrl:.2f}")
        print(f"band_margin = {band_margin(amplitude, least):.2f}")
    if schematic:
        schematic_sensitivity = schematic_least[SENSITIVITY_HZ]
        print(f"schematic_sensitivity_mv = {schematic_sensitivity * 1000:.0f}")
        print(f"schematic_self_osc_ghz = {schematic_frequency / 1e9:.3f}")
        print(f"sensitivity_change_mv = {(sensitivity - schematic_sensitivity) * 1000:.0f}")
        print(f"self_osc_change_pct = {100 * (self_frequency / schematic_frequency - 1):.2f}")
    if toggled:
        toggle_change, first_stage_load, half_off = toggled
        print(f"fb_toggle_ps = {abs(toggle_change) * 1e12:.2f}")
        print(f"fb_toggle_signed_ps = {toggle_change * 1e12:.2f}")
        print(f"first_stage_load_ff = {first_stage_load * 1e15:.1f}")
        print(f"halfbuf_off_na = {half_off * 1e9:.3f}")
    for name, value in currents.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


def entry(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m haytank.divider_bench")
    parser.add_argument("--with-oscillator", action="store_true",
                        help="also run the oscillator at this corner and print band_margin on its least swing")
    parser.add_argument("--compare-schematic", action="store_true",
                        help=f"at the {COMPARE_CORNER} corner, also run the bare schematic cells and print the change")
    parser.add_argument("--toggle", action="store_true",
                        help="also print the fb delay change when half_en toggles, halfbuf's input load and its off current")
    options = parser.parse_args(arguments)
    try:
        return main(options.with_oscillator, options.compare_schematic, options.toggle)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
