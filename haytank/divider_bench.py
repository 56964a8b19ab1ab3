"""CML divider pair under halfbuf's load: sensitivity, band edges, self-oscillation, supply currents, margin
on the tank's swing, the fb delay and oscillator steps when half_en toggles, halfbuf's loads and the drawn
cells against their schematic."""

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

# Amplitudes on one grid. The search takes the verdict to rise with
# amplitude, as a static CML divider's does above its sensitivity curve, so
# an amplitude that fails above one that divides goes unseen. Every least
# input so far lies at 10 to 80 mV, so each search starts at START_MV and
# steps away from it by 1, 2, 4 and more grid points until the verdict turns,
# then bisects what is left. The top of the grid runs only when every
# amplitude tried below it has failed.
GRID_MV = tuple(range(10, 201, 10)) + (250, 300, 400, 600, 800, 1000)
START_MV = 50
# enough for a search that steps out to either end of the grid and then bisects
ROUNDS = 2 * math.ceil(math.log2(len(GRID_MV)))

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

# halfbuf's clock, as outbuf's second stage gives it at every corner within
# 15 mV of common mode and 20 mV of swing. The whole outbuf cost each search
# round a third more CPU.
CLOCK_DROP = 0.24
CLOCK_SWING = 0.25
CLOCK_OHMS = 229
CLOCK_DELAY = 40e-12

# halfbuf's loads on div2 and on outbuf's second stage, from small-signal runs of halfbuf alone
LOAD_HZ = 2e9
CLOCK_LOAD_HZ = 4e9

# Oscillator frequency step when half_en toggles, at the band and vctrl that
# hold about 4.0 GHz at fine 8 (linear between the swing runs' window ends).
# A steady run and one that toggles half_en low and high again share their
# start, so the kick's slow settling cancels window by window. The old
# enable opened the bias leg and its 1.3 MHz step peaked 6 to 14 ns after
# the edge, so each state is held 12 ns.
STEP_TOGGLES = (4e-9, 16e-9)
STEP_STOP = 28e-9
# 2 ns windows of eight cycles read the step within 0.01 MHz
STEP_SPAN = 2e-9
STEP_LEAST_EDGES = 6
STEP_EDGE = 100e-12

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

* outbuf's second stage, which clocks halfbuf: its common mode, swing and
* 229 Ohm load, behind the tank by its delay
vclock_p clock_source_p 0 sin({{vdd-{clock_drop}}} {clock_swing} {{frequency}} 0 0 {{-360*frequency*{clock_delay_ps}e-12}})
vclock_n clock_source_n 0 sin({{vdd-{clock_drop}}} -{clock_swing} {{frequency}} 0 0 {{-360*frequency*{clock_delay_ps}e-12}})
rclock_p clock_source_p half_clock_p {clock_ohms}
rclock_n clock_source_n half_clock_n {clock_ohms}
cw_half_clock_p half_clock_p vss 10f
cw_half_clock_n half_clock_n vss 10f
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
xhalf first_p first_n half_clock_p half_clock_n half_p half_n ibias_half half_en vdd_half vss halfbuf
cw_half_p half_p vss 40f
cw_half_n half_n vss 40f
* converter input
cconverter_half_p half_p vss 150f
cconverter_half_n half_n vss 150f
"""

VECTORS = "v(clk_p) v(clk_n) v(first_p) v(first_n) v(second_p) v(second_n)"
TOGGLE_VECTORS = "v(tank_p) v(tank_n) v(converted) v(first_p) v(first_n)"

# halfbuf alone between sources at the first stage's and outbuf's common modes, without its input wires
LOAD_CIRCUIT = """\
vdd vdd 0 {{vdd}}
vss vss 0 0
vinput_p first_p 0 dc {common:.6g} ac 0.5
vinput_n first_n 0 dc {common:.6g} ac 0.5 180
vclock_p half_clock_p 0 dc {clock_common:.6g} ac 0
vclock_n half_clock_n 0 dc {clock_common:.6g} ac 0 180
"""


def stop_time(frequency):
    return SETTLE + OUTPUT_CYCLES * 4 / frequency


def circuit():
    return CIRCUIT.format(ohms=SOURCE_OHMS, halfbuf=HALFBUF, clock_drop=CLOCK_DROP, clock_swing=CLOCK_SWING,
                          clock_ohms=CLOCK_OHMS, clock_delay_ps=CLOCK_DELAY * 1e12)


def sweep_deck(header, netlist):
    """The circuit alone, for runs sent one batch at a time through a spice.Pipe."""
    return "\n".join(["divider bench", f".include {header}", f".include {netlist}", circuit(), ".end", ""])


def free_running_commands():
    return [
        "alterparam amplitude=0",
        "alterparam kick=0.3",
        "reset",
        "tran 5p 14n 0 5p",
        "wrdata selfosc v(first_p) v(first_n)",
        "destroy all",
        "alterparam kick=0",
    ]


def point_commands(name, frequency, amplitude):
    step = min(5e-12, 1 / (50 * frequency))
    supplies = " ".join(f"i({source})" for source in SUPPLIES.values())
    return [
        f"alterparam frequency={frequency:g}",
        f"alterparam amplitude={amplitude:g}",
        "reset",
        f"tran {step:.4g} {stop_time(frequency):.4g} 0 {step:.4g}",
        f"wrdata {name} {VECTORS} {supplies}",
        "destroy all",
    ]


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


def next_trial(low, high, step, start):
    """Grid index to run next for one frequency, or None once its least amplitude is known.

    low is the highest index that failed and high the lowest that divided,
    -1 and len(GRID_MV) while none has. Until both are known the trial steps
    step grid points away from the last one.
    """
    top = len(GRID_MV) - 1
    if low < 0 and high > top:
        return start
    if high > top:
        return min(top, low + step)
    if low < 0:
        return None if high == 0 else max(0, high - step)
    return (low + high) // 2 if high - low > 1 else None


def search_grid(run, frequencies, extra=(), start=START_MV, rounds=ROUNDS):
    """Least dividing amplitude on GRID_MV at each frequency; {(frequency, amplitude): result}.

    run(points, label) runs the points in the open ngspice process and
    returns {point: (verdict, pin, table)}. The opening round also runs the
    extra points, which the search itself does not read.
    """
    top = len(GRID_MV) - 1
    first = GRID_MV.index(start)
    brackets = {frequency: (-1, top + 1) for frequency in frequencies}
    steps = dict.fromkeys(frequencies, 1)
    results = {}
    pending = list(extra)
    for index in range(rounds):
        trials = {}
        for frequency, (low, high) in brackets.items():
            trial = next_trial(low, high, steps[frequency], first)
            if trial is not None:
                trials[frequency] = trial
        if not trials:
            break
        pending += [(frequency, GRID_MV[trial] / 1000) for frequency, trial in trials.items()]
        points = [point for point in dict.fromkeys(pending) if point not in results]
        results.update(run(points, f"round{index}"))
        if any(point not in results for point in points):
            raise measure.MeasureError(f"round {index} left a point without a verdict")
        pending = []
        for frequency, trial in trials.items():
            low, high = brackets[frequency]
            opened = low >= 0 or high <= top
            if results[(frequency, GRID_MV[trial] / 1000)][0]:
                high = trial
            elif trial == top:
                raise measure.MeasureError(f"no division at {GRID_MV[top]} mV and {frequency / 1e9:g} GHz")
            else:
                low = trial
            if opened and (low < 0 or high > top):
                steps[frequency] *= 2
            brackets[frequency] = (low, high)
    if any(next_trial(low, high, steps[frequency], first) is not None for frequency, (low, high) in brackets.items()):
        raise measure.MeasureError(f"search still open after {rounds} rounds")
    return results


def sweeps(header, netlist, folder, frequencies, extra=(), start=START_MV, free_running=True, toggle=False):
    """Search results at the frequencies, the free-running run first where asked and the toggle runs last,
    all in one ngspice process that loads the netlist once."""
    folder = Path(folder)
    with spice.Pipe(sweep_deck(header, netlist), folder, "divider_sweeps") as pipe:
        pipe.send(["set wr_singlescale", "set wr_vecnames"])
        if free_running:
            pipe.send(free_running_commands())

        def run(points, label):
            names = [f"{label}_{index}" for index in range(len(points))]
            pipe.send([line for name, point in zip(names, points) for line in point_commands(name, *point)])
            return {point: sweep_point(folder, name, point[0]) for name, point in zip(names, points)}

        results = search_grid(run, frequencies, extra, start)
        if toggle:
            pipe.send(toggle_commands())
    return results


def self_oscillation(folder):
    selfosc = measure.read_table(folder / "selfosc", ["time", "v(first_p)", "v(first_n)"])
    return measure.frequency(
        selfosc["time"], selfosc["v(first_p)"] - selfosc["v(first_n)"], 0.0, start=SETTLE, least_cycles=8
    )


def supply_currents(results, key):
    """{figure name: mean current in mA} of each block's supply after the settle, from the run at key."""
    if key not in results:
        raise measure.MeasureError(f"no sweep point at {key[1] * 1000:g} mV for the supply currents")
    table = results[key][2]
    time = table["time"]
    return {
        name: -1e3 * measure.mean_over(time, table[f"i({source})"], SETTLE, time[-1])
        for name, source in SUPPLIES.items()
    }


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


def toggle_commands():
    """Runs with half_en high and low at the lock frequency, half_en left high after them."""
    lines = [f"alterparam frequency={TOGGLE_HZ:g}", f"alterparam amplitude={TOGGLE_MV / 1000:g}"]
    for name, enable in TOGGLE_RUNS.items():
        lines += [
            f"alterparam half_enable={enable}",
            "reset",
            f"tran {TOGGLE_STEP:.4g} {toggle_stop():.4g} 0 {TOGGLE_STEP:.4g}",
            f"wrdata {name} {TOGGLE_VECTORS}",
            "destroy all",
        ]
    return lines + ["alterparam half_enable=1"]


def clock_drive():
    """alter lines that move the small signal from the input sources to the clock sources."""
    lines = [f"alter @vinput_{side}[acmag] = 0" for side in "pn"]
    return lines + [f"alter @vclock_{side}[acmag] = 0.5" for side in "pn"]


def clock_susceptances(state):
    """Lines that run the clock load at CLOCK_LOAD_HZ and print its susceptances for state."""
    return [
        f"ac lin 1 {CLOCK_LOAD_HZ:g} {CLOCK_LOAD_HZ:g}",
        f"let clock_{state}_p = imag(-i(vclock_p) / v(half_clock_p))",
        f"let clock_{state}_n = imag(-i(vclock_n) / v(half_clock_n))",
        f"print clock_{state}_p clock_{state}_n",
    ]


def load_deck(header, netlist, common, clock_common):
    lines = [
        "halfbuf loads on div2 and on outbuf",
        f".include {header}",
        f".include {netlist}",
        ".param half_enable=1",
        LOAD_CIRCUIT.format(common=common, clock_common=clock_common),
        HALFBUF,
        ".control",
        f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
        "let susceptance_p = imag(-i(vinput_p) / v(first_p))",
        "let susceptance_n = imag(-i(vinput_n) / v(first_n))",
        "print susceptance_p susceptance_n",
        *clock_drive(),
        *clock_susceptances("on"),
        "alterparam half_enable=0",
        "reset",
        "op",
        "let off_current = -i(vhalf)",
        "print off_current",
        *clock_drive(),
        *clock_susceptances("off"),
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


def clock_loads(log, frequency=CLOCK_LOAD_HZ):
    """{"on": F, "off": F}: the larger side's capacitance on halfbuf's clock pins with half_en high and low."""
    figures = spice.figures(log)
    loads = {}
    for state in ("on", "off"):
        names = [f"clock_{state}_{side}" for side in "pn"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise measure.MeasureError(f"{', '.join(missing)} missing from the log")
        capacitance = np.array([figures[name] for name in names]) / (2 * np.pi * frequency)
        if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
            raise measure.MeasureError(f"clock load {capacitance} with half_en {state} is not positive")
        loads[state] = float(capacitance.max())
    return loads


def fb_toggle(header, netlist, folder):
    """fb delay change in s from the toggle runs in folder, halfbuf's input capacitance a side in F, its current
    in A with half_en low, and its clock loads from clock_loads()."""
    _, vdd, _ = spice.corner()
    enabled, period, common = toggle_delays(folder, "enabled", vdd / 2)
    disabled, _, _ = toggle_delays(folder, "disabled", vdd / 2)
    change = delay_change(enabled, disabled, period)
    log = spice.run(load_deck(header, netlist, common, vdd - CLOCK_DROP), folder, "halfbuf_load")
    return change, input_capacitance(log), off_current(log), clock_loads(log)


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


def held_enable(vdd):
    """PWL points of half_en's source held high over the step runs."""
    return [0, vdd, STEP_STOP, vdd]


def pwl_values(points):
    return " ".join(f"{value:.10g}" for value in points)


def oscillator_deck(header, netlist, vdd):
    """The oscillator with its loads for the swing and step runs, sent through a spice.Pipe.

    vctrl ramps over the swing runs' window, and half_en's source is a PWL
    held high, so that the step runs can hold vctrl still and toggle half_en.
    """
    lines = ["* oscillator swing and step when half_en toggles",
             oscillator.circuit(header, netlist, vdd, settle=oscillator.SETTLE, stop=SWING_STOP,
                                half_enable=f"pwl({pwl_values(held_enable(vdd))})"),
             "* start-up kick",
             f"Ikick tank_n tank_p pulse(0 {oscillator.KICK:g} 0 20p 20p 100p 1)",
             ".options method=trap klu",
             f".save {oscillator.SAVED}",
             ".end", ""]
    return "\n".join(lines)


def swing_runs(pipe, folder, vdd):
    """Frequency table and each run's figures over every code at the window ends, measured as
    oscillator.window_band_runs() measures them."""
    options = oscillator.window_options(SWING_STOP - oscillator.SETTLE)
    table, details = {}, {}
    for coarse in range(8):
        for index, vctrl in enumerate(SWING_VCTRL):
            name = f"band_{coarse}_{index}"
            pipe.send(oscillator.run_commands(vdd, name, coarse, SWING_FINE, vctrl, oscillator.SETTLE, SWING_STOP))
            details[(coarse, vctrl)] = oscillator.oscillation(oscillator.read_run(folder, name), **options)
            table[(coarse, vctrl)] = details[(coarse, vctrl)]["frequency"]
    return table, details


def tank_swing(header, netlist, folder, step=False):
    """Least settled swing with its (coarse, vctrl), and with step the oscillator's step from half_step(),
    all in one ngspice process."""
    vdd = spice.corner()[1]
    with spice.Pipe(oscillator_deck(header, netlist, vdd), folder, "oscillator") as pipe:
        pipe.send(["set wr_singlescale", "set wr_vecnames"])
        table, details = swing_runs(pipe, folder, vdd)
        swing = least_swing(details, 8 * len(SWING_VCTRL))
        if not step:
            return swing, None
        coarse, vctrl = oscillator.preset(table)
        pipe.send(step_commands(vdd, coarse, vctrl))
    return swing, half_step(folder, coarse, vctrl)


# Oscillator step when half_en toggles

def step_points(vdd, toggles=STEP_TOGGLES, edge=STEP_EDGE):
    """PWL points of half_en's source: high, then low from the first toggle and high again from the second."""
    fall, rise = toggles
    return [0, vdd, fall, vdd, fall + edge, 0, rise, 0, rise + edge, vdd]


def step_commands(vdd, coarse, vctrl):
    """At one band and vctrl held still, a run with half_en held high and one that toggles it."""
    lines = oscillator.codes(vdd, coarse, SWING_FINE)
    lines += [f"alter vctrl dc = {vctrl:.6g}", f"alter @vramp[pwl] = [ {pwl_values([0, 0, STEP_STOP, 0])} ]"]
    for name, points in (("steady", held_enable(vdd)), ("toggled", step_points(vdd))):
        lines.append(f"alter @vhalf_en[pwl] = [ {pwl_values(points)} ]")
        lines.append(f"tran {oscillator.STEP:g} {STEP_STOP:g} 0 {oscillator.STEP:g}")
        lines.append(f"wrdata step_{name}.txt v(tank_p) v(tank_n)")
        lines.append("destroy all")
    return lines


def window_frequencies(time, swing, start, stop, span=STEP_SPAN, least_edges=STEP_LEAST_EDGES):
    """Frequency of the rising zero crossings in each window of span from start to stop, by a straight-line fit."""
    time, swing = measure.waveform(time, swing)
    count = int(round((stop - start) / span))
    if count < 1 or time[0] > start or time[-1] < start + count * span - 1e-15:
        raise measure.MeasureError(f"the run from {time[0]:.4g} to {time[-1]:.4g} s holds no whole window "
                                   f"of {span:.3g} s from {start:.4g} s")
    edges = measure.crossings(time, swing, 0.0, "rise")
    frequencies = []
    for index in range(count):
        low = start + index * span
        inside = edges[(edges >= low) & (edges < low + span)]
        if inside.size < least_edges:
            raise measure.MeasureError(f"{inside.size} rising edges from {low:.4g} s, {least_edges} needed")
        period = np.polyfit(np.arange(inside.size), inside, 1)[0]
        frequencies.append(1 / period)
    return np.array(frequencies)


def frequency_step(steady, toggled, start=STEP_TOGGLES[0], stop=STEP_STOP, span=STEP_SPAN):
    """Change of the toggled run's frequency from the steady run's, window by window; the largest, with its sign.

    steady and toggled are (time, differential tank voltage) pairs.
    """
    changes = window_frequencies(*toggled, start, stop, span) - window_frequencies(*steady, start, stop, span)
    return float(changes[np.argmax(np.abs(changes))])


def step_run(folder, name):
    table = measure.read_table(folder / f"step_{name}.txt", ["time", "v(tank_p)", "v(tank_n)"])
    return table["time"], table["v(tank_p)"] - table["v(tank_n)"]


def half_step(folder, coarse, vctrl):
    """Oscillator step in Hz when half_en toggles at (coarse, vctrl) from the step runs in folder, with the steady
    run's frequency and the point."""
    steady, toggled = step_run(folder, "steady"), step_run(folder, "toggled")
    frequency = window_frequencies(*steady, STEP_TOGGLES[0], STEP_STOP).mean()
    return {"step": frequency_step(steady, toggled), "frequency": float(frequency), "coarse": coarse, "vctrl": vctrl}


def compares_schematic(requested):
    return requested and os.environ.get("SIGNOFF_CORNER") == COMPARE_CORNER


def main(with_oscillator=False, compare_schematic=False, toggle=False, step=False, frequencies=FREQUENCIES_HZ,
         with_self_oscillation=True, with_currents=True):
    header, netlist, folder = spice.signoff_inputs()
    schematic = schematic_netlist(netlist, folder) if compares_schematic(compare_schematic) else None
    free_running = with_self_oscillation or schematic is not None

    # The sweeps here and the oscillator beside them
    key = (SENSITIVITY_HZ, CURRENT_MV / 1000)
    with ThreadPoolExecutor(max_workers=1) as pool:
        swing = pool.submit(tank_swing, header, netlist, folder / "swing", step) if with_oscillator else None
        results = sweeps(header, netlist, folder, frequencies, [key] if with_currents else [], free_running=free_running,
                         toggle=toggle)
        toggled = fb_toggle(header, netlist, folder) if toggle else None
        if schematic:
            # The bare schematic's search starts from the extracted least input, which it usually shares
            start = round(least_amplitudes(results, (SENSITIVITY_HZ,))[0][SENSITIVITY_HZ] * 1000)
            schematic_results = sweeps(header, schematic, folder / "schematic", (SENSITIVITY_HZ,), start=start)
            schematic_least, _ = least_amplitudes(schematic_results, (SENSITIVITY_HZ,))
            schematic_frequency = self_oscillation(folder / "schematic")
        swing, stepped = swing.result() if swing else (None, None)

    self_frequency = self_oscillation(folder) if free_running else None
    supplies = supply_currents(results, key) if with_currents else {}

    least, pins = least_amplitudes(results, frequencies)
    sensitivity = least[SENSITIVITY_HZ]

    print(f"sensitivity_mv = {sensitivity * 1000:.0f}")
    print(f"sensitivity_pin_mv = {pins[SENSITIVITY_HZ] * 1000:.0f}")
    if self_frequency:
        print(f"self_osc_ghz = {self_frequency / 1e9:.3f}")
    for frequency in (edge for edge in BAND_EDGES_HZ if edge in frequencies):
        label = f"{frequency / 1e9:.1f}".replace(".", "p")
        print(f"least_{label}_ghz_mv = {least[frequency] * 1000:.0f}")
        print(f"divides_{label}_ghz = {int(least[frequency] <= 2 * sensitivity)}")
    if swing:
        amplitude, (coarse, vctrl) = swing
        print(f"tank_swing_mv = {amplitude * 1000:.0f}")
        print(f"tank_swing_coarse = {coarse}")
        print(f"tank_swing_vctrl_v = {vctrl:.2f}")
        print(f"band_margin = {band_margin(amplitude, least):.2f}")
    if stepped:
        print(f"half_step_mhz = {abs(stepped['step']) / 1e6:.3f}")
        print(f"half_step_signed_mhz = {stepped['step'] / 1e6:.3f}")
        print(f"half_step_ghz = {stepped['frequency'] / 1e9:.4f}")
        print(f"half_step_coarse = {stepped['coarse']}")
        print(f"half_step_vctrl_v = {stepped['vctrl']:.3f}")
    if schematic:
        schematic_sensitivity = schematic_least[SENSITIVITY_HZ]
        print(f"schematic_sensitivity_mv = {schematic_sensitivity * 1000:.0f}")
        print(f"schematic_self_osc_ghz = {schematic_frequency / 1e9:.3f}")
        print(f"sensitivity_change_mv = {(sensitivity - schematic_sensitivity) * 1000:.0f}")
        print(f"self_osc_change_pct = {100 * (self_frequency / schematic_frequency - 1):.2f}")
    if toggled:
        toggle_change, first_stage_load, half_off, clock = toggled
        print(f"fb_toggle_ps = {abs(toggle_change) * 1e12:.2f}")
        print(f"fb_toggle_signed_ps = {toggle_change * 1e12:.2f}")
        print(f"first_stage_load_ff = {first_stage_load * 1e15:.1f}")
        print(f"halfbuf_off_na = {half_off * 1e9:.3f}")
        print(f"clock_load_on_ff = {clock['on'] * 1e15:.2f}")
        print(f"clock_load_off_ff = {clock['off'] * 1e15:.2f}")
    for name, value in supplies.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


def entry(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m haytank.divider_bench")
    parser.add_argument("--with-oscillator", action="store_true",
                        help="also run the oscillator at this corner and print band_margin on its least swing")
    parser.add_argument("--compare-schematic", action="store_true",
                        help=f"at the {COMPARE_CORNER} corner, also run the bare schematic cells and print the change")
    parser.add_argument("--half-step", action="store_true",
                        help="with --with-oscillator, also print the oscillator's frequency step when half_en toggles")
    parser.add_argument("--sensitivity-only", action="store_true",
                        help=f"search at {SENSITIVITY_HZ / 1e9:g} GHz alone, without the band edges")
    parser.add_argument("--toggle", action="store_true",
                        help="also print the fb delay change when half_en toggles, halfbuf's input load and its off current")
    parser.add_argument("--without-self-oscillation", action="store_true",
                        help="leave out the free-running run, except where the bare schematic is compared")
    parser.add_argument("--without-currents", action="store_true",
                        help=f"leave out the {CURRENT_MV} mV run and the supply currents read from it")
    options = parser.parse_args(arguments)
    try:
        if options.half_step and not options.with_oscillator:
            parser.error("--half-step needs --with-oscillator")
        if options.sensitivity_only and options.with_oscillator:
            parser.error("--with-oscillator needs the band edges for its margin")
        frequencies = (SENSITIVITY_HZ,) if options.sensitivity_only else FREQUENCIES_HZ
        return main(options.with_oscillator, options.compare_schematic, options.toggle, options.half_step, frequencies,
                    not options.without_self_oscillation, not options.without_currents)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
