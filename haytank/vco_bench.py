"""Oscillator bench: bands, gain, bank steps, fine-unit transition and load on vctrl."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from haytank import measure, spice
from haytank.measure import MeasureError

WINDOW = (0.45, 1.35)
VCTRL_POINTS = (0.45, 0.675, 0.9, 1.125, 1.35)
FINE_UNIT = 8
GATE_POINTS = (0.0, 0.35, 0.45, 0.55, 0.65, 0.75, 0.9, 1.1, 1.4)

# oscillator runs: settle after the kick, then measure
SETTLE = 3e-9
STOP = 7.5e-9
STEP = 5e-12

# vctrl ramp across the measurement window, for its capacitance
RAMP = 0.02
SLOPE = RAMP / (STOP - SETTLE)

# slew-path transient, oscillator idle
EVENTS = {"on": 1e-6, "off": 31e-6, "force": 61e-6, "forced_on": 62e-6, "forced_off": 64e-6}
SLEW_STOP = 66e-6

SAVED = (
    "v(tank_p) v(tank_n) i(vdd_source) i(vramp) v(xdut.source_p) v(xdut.source_n) v(xdut.tail) v(xdut.tail_gate)"
)


def circuit(header, netlist, vdd, driven=()):
    """Oscillator with its coil, the bias block, code sources and its next stages.

    The code source of each pin in driven sits on top of a node PIN_drive.
    """
    fines = " ".join(f"fine{index}" for index in range(16))

    def source(name, pin):
        return f"{name} {pin} {pin + '_drive' if pin in driven else 0} dc 0"

    codes_text = "\n".join(
        [source(f"Vcoarse{bit}", f"coarse{bit}") for bit in range(3)]
        + [source(f"Vfine{index}", f"fine{index}") for index in range(16)]
        + [source("Vforce", "force_mid")]
    )
    return f"""\
.include "{header}"
.include "{netlist}"

* supplies and bias block
Vdd_source vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Xbias ibias ibias_cml ibias_pump ibias_buffer vdd_load 0 bias
XRpump_load ibias_pump 0 0 sky130_fd_pr__res_high_po w=0.35 l=20

* control voltage with a slow ramp over the measurement window
Vctrl vctrl_base 0 dc 0.9
Vramp vctrl vctrl_base pwl(0 {-RAMP / 2} {SETTLE} {-RAMP / 2} {STOP} {RAMP / 2})

* codes
{codes_text}

Xcoil tank_p tank_n vdd 0 coil
Xdut tank_p tank_n vctrl coarse0 coarse1 coarse2 {fines} force_mid ibias vdd 0 vco

* next stages as in pll_top: both CML dividers and the output buffer into the converter
Xcml_bias ibias_cml nbias1 nbias2 vdd_load 0 cml_bias
Xdivider1 tank_p tank_n divide2_p divide2_n nbias1 vdd_load 0 div_cml
Xdivider2 divide2_p divide2_n divide4_p divide4_n nbias2 vdd_load 0 div_cml
Cdivide2_p divide2_p 0 8f
Cdivide2_n divide2_n 0 8f
Cdivide4_p divide4_p 0 10f
Cdivide4_n divide4_n 0 10f
Xbuffer tank_p tank_n out_p out_n ibias_buffer vdd_load 0 outbuf
Cout_p out_p 0 150f
Cout_n out_n 0 150f
"""


def codes(vdd, coarse, fine):
    """alter lines for a coarse code and a thermometer fine code."""
    lines = [f"alter vcoarse{bit} dc = {vdd if coarse >> bit & 1 else 0}" for bit in range(3)]
    lines += [f"alter vfine{index} dc = {vdd if index < fine else 0}" for index in range(16)]
    return lines


def oscillator_deck(header, netlist, vdd, runs, hold=False):
    """One deck running every (name, coarse, fine, vctrl, gate) in runs, each written to name.txt."""
    lines = ["* vco runs", circuit(header, netlist, vdd)]
    lines.append("* start-up kick")
    lines.append("Ikick tank_n tank_p pulse(0 4m 0 20p 20p 100p 1)")
    if hold:
        # the unit's gate is held from here through Rhold; 1 Tohm leaves it free
        lines.append("Vhold hold 0 dc 0")
        lines.append(f"Rhold hold xdut.fine{FINE_UNIT}_gate 1e12")
    lines += [".options method=trap", f".save {SAVED}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, coarse, fine, vctrl, gate in runs:
        lines += codes(vdd, coarse, fine)
        lines.append(f"alter vctrl dc = {vctrl}")
        if hold:
            lines.append(f"alter rhold resistance = {1e12 if gate is None else 1}")
            lines.append(f"alter vhold dc = {0 if gate is None else gate}")
        lines.append(f"tran {STEP} {STOP} {SETTLE} {STEP}")
        lines.append(f"wrdata {name}.txt {SAVED}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_run(folder, name):
    return measure.read_table(folder / f"{name}.txt", ["time", "v(tank_p)", "v(tank_n)", "i(vdd_source)", "i(vramp)"])


def oscillation(table):
    """Frequency, differential peak, supply current and vctrl capacitance of one run."""
    time = table["time"]
    swing = table["v(tank_p)"] - table["v(tank_n)"]
    edges = measure.crossings(time, swing, 0.0, "rise")
    if edges.size < 10:
        raise MeasureError(f"only {edges.size} rising edges; the oscillator did not start")
    first, last = edges[0], edges[-1]
    inside = (time >= first) & (time <= last)
    return {
        "frequency": (edges.size - 1) / (last - first),
        "amplitude": (swing[inside].max() - swing[inside].min()) / 2,
        "current": -measure.mean_over(time, table["i(vdd_source)"], first, last),
        "vctrl_cap": ramp_capacitance(time, table["i(vramp)"], SLOPE, first, last),
    }


def ramp_capacitance(time, current, slope, start, stop):
    """Capacitance that draws current from a source ramping at slope, averaged over [start, stop].

    ngspice gives a source delivering current a negative branch current.
    """
    if slope == 0:
        raise MeasureError("a ramp of zero slope measures no capacitance")
    return -measure.mean_over(time, current, start, stop) / slope


def stress(table):
    """Largest |Vgs|, |Vds| and |Vgd| of the pair and the tail over a run."""
    names = ["v(xdut.source_p)", "v(xdut.source_n)", "v(xdut.tail)", "v(xdut.tail_gate)"]
    for name in names:
        if name not in table:
            raise MeasureError(f"run has no {name}")
    tank_p, tank_n = table["v(tank_p)"], table["v(tank_n)"]
    source_p, source_n = table["v(xdut.source_p)"], table["v(xdut.source_n)"]
    tail, gate = table["v(xdut.tail)"], table["v(xdut.tail_gate)"]
    terminal_sets = [(tank_p, tank_n, source_p), (tank_n, tank_p, source_n), (tail, gate, np.zeros_like(tail))]
    worst = 0.0
    for drain, control, source in terminal_sets:
        for difference in (control - source, drain - source, control - drain):
            worst = max(worst, measure.peak_magnitude(difference))
    return worst


def band_limits(table):
    """Lowest and highest frequency of each coarse band over the window."""
    bands = {}
    for (coarse, vctrl), frequency in table.items():
        if WINDOW[0] - 1e-9 <= vctrl <= WINDOW[1] + 1e-9:
            bands.setdefault(coarse, []).append(frequency)
    if not bands or any(len(values) < 2 for values in bands.values()):
        raise MeasureError("every band needs two or more window points")
    return {coarse: (min(values), max(values)) for coarse, values in sorted(bands.items())}


def band_overlap(limits):
    """Least overlap of adjacent coarse codes, as a share of the narrower band."""
    codes_found = sorted(limits)
    if len(codes_found) < 2:
        raise MeasureError("overlap needs two or more bands")
    shares = []
    for lower, upper in zip(codes_found[:-1], codes_found[1:]):
        (low_a, high_a), (low_b, high_b) = limits[lower], limits[upper]
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError(f"band {lower} or {upper} has no width")
        shares.append((min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return min(shares)


def gains(table):
    """Slope df/dvctrl of every band between adjacent window points."""
    slopes = []
    for coarse in sorted({coarse for coarse, _ in table}):
        points = sorted((vctrl, frequency) for (code, vctrl), frequency in table.items() if code == coarse)
        for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
            slopes.append((f1 - f0) / (v1 - v0))
    if not slopes:
        raise MeasureError("no band has two points")
    return np.array(slopes)


def coarse_steps(table, vctrl=0.9):
    """Frequency change from each coarse code to the next at one vctrl."""
    points = {coarse: frequency for (coarse, voltage), frequency in table.items() if abs(voltage - vctrl) < 1e-9}
    codes_found = sorted(points)
    if len(codes_found) < 2 or codes_found != list(range(codes_found[0], codes_found[-1] + 1)):
        raise MeasureError(f"coarse codes at {vctrl} V are missing or not consecutive")
    return np.diff([points[code] for code in codes_found])


def crossing_voltage(points, target):
    """vctrl at which a band's frequency meets target, by linear interpolation; None when outside."""
    points = sorted(points)
    for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def preset(table, target_hz=4.0e9, centre=0.9):
    """(coarse, vctrl) of the band whose target crossing lies nearest the window centre."""
    best = None
    for coarse in sorted({coarse for coarse, _ in table}):
        points = [(vctrl, frequency) for (code, vctrl), frequency in table.items() if code == coarse]
        voltage = crossing_voltage(points, target_hz)
        if voltage is None or not WINDOW[0] <= voltage <= WINDOW[1]:
            continue
        if best is None or abs(voltage - centre) < abs(best[1] - centre):
            best = (coarse, voltage)
    if best is None:
        raise MeasureError(f"no band reaches {target_hz / 1e9:g} GHz within {WINDOW[0]} to {WINDOW[1]} V")
    return best


def transition_time(time, value):
    """10 to 90% time of a step from the first value to the last."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape:
        raise MeasureError("a transition needs three or more matching points")
    start, end = value[0], value[-1]
    if abs(end - start) < 1e-12 * max(abs(start), abs(end), 1.0):
        raise MeasureError("the value does not move")
    edge = "rise" if end > start else "fall"
    ten = measure.crossings(time, value, start + 0.1 * (end - start), edge)
    ninety = measure.crossings(time, value, start + 0.9 * (end - start), edge)
    if ten.size == 0 or ninety.size == 0:
        raise MeasureError("the transition does not pass 10% and 90%")
    return ninety[-1] - ten[0]


def measure_bands(header, netlist, folder, vctrl_points, fine=8, coarses=range(8)):
    """{(coarse, vctrl): frequency} over the given codes, in one ngspice process."""
    return band_runs(header, netlist, folder, vctrl_points, fine, coarses)[0]


def band_runs(header, netlist, folder, vctrl_points, fine=8, coarses=range(8)):
    vdd = spice.corner()[1]
    runs = []
    for coarse in coarses:
        for index, vctrl in enumerate(vctrl_points):
            runs.append((f"band_{coarse}_{index}", coarse, fine, vctrl, None))
    spice.run(oscillator_deck(header, netlist, vdd, runs), folder, "vco_bands")
    table, details = {}, {}
    for name, coarse, _, vctrl, _ in runs:
        run = read_run(folder, name)
        result = oscillation(run)
        result["stress"] = stress(run)
        table[(coarse, vctrl)] = result["frequency"]
        details[(coarse, vctrl)] = result
    return table, details


def fine_runs(header, netlist, folder, coarse, vctrl, vdd):
    """Fine codes 7, 8 and 9 through the pins, then the unit's gate held at each gate point."""
    runs = [(f"fine_{fine}", coarse, fine, vctrl, None) for fine in (7, 8, 9)]
    gates = [gate for gate in GATE_POINTS if gate < vdd] + [vdd]
    runs += [(f"gate_{index}", coarse, FINE_UNIT, vctrl, gate) for index, gate in enumerate(gates)]
    spice.run(oscillator_deck(header, netlist, vdd, runs, hold=True), folder, "vco_fine")
    pins = {fine: oscillation(read_run(folder, f"fine_{fine}")) for fine in (7, 8, 9)}
    curve = [oscillation(read_run(folder, f"gate_{index}"))["frequency"] for index in range(len(gates))]
    return pins, np.array(gates), np.array(curve)


def slew_deck(header, netlist, vdd):
    def steps(times):
        points = ["0 0"]
        level = 0.0
        for moment in times:
            points.append(f"{moment} {level}")
            level = vdd - level
            points.append(f"{moment + 100e-12} {level}")
        return " ".join(points)

    unit = f"fine{FINE_UNIT}"
    fine_edges = [EVENTS["on"], EVENTS["off"], EVENTS["forced_on"], EVENTS["forced_off"]]
    lines = ["* vco fine-unit slew", circuit(header, netlist, vdd, driven=(unit, "force_mid"))]
    lines.append("* the tank is damped so the oscillator stays idle under large steps")
    lines.append("Rdamp tank_p tank_n 20")
    lines.append("* unit pin and force_mid driven through 1 kohm")
    lines.append(f"Vunit unit_step 0 pwl({steps(fine_edges)})")
    lines.append(f"Runit unit_step {unit}_drive 1k")
    lines.append(f"Vforcestep force_step 0 pwl({steps([EVENTS['force']])})")
    lines.append("Rforcestep force_step force_mid_drive 1k")
    lines += [".options method=gear", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += codes(vdd, 4, 8)
    lines.append(f"tran 10n {SLEW_STOP} 0 20n")
    lines.append(f"wrdata slew.txt v(xdut.{unit}_gate) v({unit}) v(force_mid)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def unit_transitions(folder, gates, curve, vdd):
    """Quasi-static 10 to 90% frequency transitions of the unit: f(t) = f(gate(t)).

    A 4 GHz oscillator cannot be run for tens of microseconds, so the gate
    voltage comes from the idle slew transient and the frequency from short
    runs with the gate held, combined point by point.
    """
    table = measure.read_table(folder / "slew.txt", ["time", f"v(xdut.fine{FINE_UNIT}_gate)"])
    time, gate = table["time"], table[f"v(xdut.fine{FINE_UNIT}_gate)"]
    order = np.argsort(gates)
    frequency = np.interp(gate, gates[order], curve[order])
    bounds = [
        ("on", EVENTS["on"], EVENTS["off"], vdd),
        ("off", EVENTS["off"], EVENTS["force"], 0.0),
        ("forced_on", EVENTS["forced_on"], EVENTS["forced_off"], vdd),
        ("forced_off", EVENTS["forced_off"], SLEW_STOP, 0.0),
    ]
    times = {}
    for name, start, stop, settled in bounds:
        inside = (time >= start) & (time <= stop)
        if abs(gate[inside][-1] - settled) > 0.05 * vdd:
            raise MeasureError(f"the gate has not settled by the end of the {name} interval")
        times[name] = transition_time(time[inside], frequency[inside])
    return times


def main():
    header, netlist, folder = spice.signoff_inputs()
    vdd = spice.corner()[1]

    # bands and the slew path in parallel, two ngspice processes
    with ThreadPoolExecutor(max_workers=2) as pool:
        bands = pool.submit(band_runs, header, netlist, folder, VCTRL_POINTS)
        slew = pool.submit(spice.run, slew_deck(header, netlist, vdd), folder, "vco_slew")
        table, details = bands.result()
        slew.result()

    limits = band_limits(table)
    slopes = gains(table)
    steps = coarse_steps(table)
    coarse, vctrl = preset(table)
    pins, gates, curve = fine_runs(header, netlist, folder, coarse, vctrl, vdd)
    transitions = unit_transitions(folder, gates, curve, vdd)
    capacitances = [result["vctrl_cap"] for result in details.values()]

    figures = {
        "f_low_ghz": min(low for low, _ in limits.values()) / 1e9,
        "f_high_ghz": max(high for _, high in limits.values()) / 1e9,
        "band_overlap_pct": 100 * band_overlap(limits),
        "kvco_min_mhz_v": slopes.min() / 1e6,
        "kvco_max_mhz_v": slopes.max() / 1e6,
        "coarse_step_min_mhz": steps.min() / 1e6,
        "coarse_step_max_mhz": steps.max() / 1e6,
        "fine_step_mhz": (pins[9]["frequency"] - pins[7]["frequency"]) / 2e6,
        "fine_on_us": transitions["on"] * 1e6,
        "fine_off_us": transitions["off"] * 1e6,
        "fine_forced_us": max(transitions["forced_on"], transitions["forced_off"]) * 1e6,
        "vctrl_cap_min_ff": min(capacitances) * 1e15,
        "vctrl_cap_max_ff": max(capacitances) * 1e15,
        "amplitude_v": pins[8]["amplitude"],
        "stress_v": max(result["stress"] for result in details.values()),
        "current_ma": pins[8]["current"] * 1e3,
        "preset_coarse": coarse,
        "preset_vctrl_v": vctrl,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
