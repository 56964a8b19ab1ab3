"""Oscillator runs shared by the benches: bands over codes and vctrl, and the preset band."""

import numpy as np

from haytank import measure, spice
from haytank.measure import MeasureError

WINDOW = (0.45, 1.35)
VCTRL_POINTS = (0.45, 0.675, 0.9, 1.125, 1.35)
FINE_UNIT = 8

# oscillator runs: settle after the kick, then measure
SETTLE = 3e-9
STOP = 7.5e-9
STEP = 5e-12

# vctrl ramp across the measurement window, for its capacitance
RAMP = 0.02
SLOPE = RAMP / (STOP - SETTLE)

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
