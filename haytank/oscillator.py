"""Oscillator runs shared by the benches: bands over codes and vctrl, start-up, the preset band and unit slew."""

import math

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
KICK = 4e-3

# The large kick leaves ten cycles or more of ring even in a band that never
# starts, so we also judge the envelope. The peak over the last nanosecond of
# the window may sit at most 1 % under the peak over the first. A sustained
# band still rises by about 1 % across the window, and the dying ring of a
# band that does not start falls by about 6 %. The kick rings the tank to
# about 0.4 V, under every settled swing, so a healthy band rises to it.
ENVELOPE_SPAN = 1e-9
ENVELOPE_FALL = 0.01
LEAST_EDGES = 10

# start-up from a small kick on the slowest band at the bottom of the window
START_KICK = 50e-6
START_STOP = 16e-9
START_CODES = (7, 8)
START_GROWTH = 10

# vctrl ramp across the measurement window, for its capacitance
RAMP = 0.02
SLOPE = RAMP / (STOP - SETTLE)

# slew-path transient, oscillator idle
EVENTS = {"on": 1e-6, "off": 31e-6, "force": 61e-6, "forced_on": 62e-6, "forced_off": 64e-6}
SLEW_STOP = 66e-6

# The unit's gate slews for about 10 us on and off, which a 100 ns step
# resolves. The forced transitions last 0.5 us, so they get a run of their
# own at 20 ns, started from rest 1 us before force_mid rises.
SLOW_STEP = 100e-9
FORCED_STEP = 20e-9
FORCED_START = EVENTS["force"] - 1e-6
GATE = f"v(xdut.fine{FINE_UNIT}_gate)"

SAVED = (
    "v(tank_p) v(tank_n) i(vdd_source) i(vramp) v(xdut.source_p) v(xdut.source_n) v(xdut.tail) v(xdut.tail_gate)"
)


def half_rate_load(vdd, enable=None):
    """halfbuf on the first divider stage, clocked from outbuf, with its wires, converter load, own supply and enable, as in pll_top.

    enable is the value of half_en's source, held at vdd unless given.
    """
    return f"""\
* half-rate output on the first stage, enabled through the driver's 2 kohm, on its own supply
Vhalf vdd_half 0 {vdd}
Vhalf_en half_en_set 0 {vdd if enable is None else enable}
Rhalf_en half_en_set half_en 2k
Xhalf divide2_p divide2_n half_clock_p half_clock_n out_half_p out_half_n ibias_half half_en vdd_half 0 halfbuf
Cw_half_in_p divide2_p 0 6f
Cw_half_in_n divide2_n 0 6f
Cw_half_clock_p half_clock_p 0 10f
Cw_half_clock_n half_clock_n 0 10f
Cw_half_en half_en 0 5f
Cw_out_half_p out_half_p 0 40f
Cw_out_half_n out_half_n 0 40f
Cout_half_p out_half_p 0 150f
Cout_half_n out_half_n 0 150f
"""


def circuit(header, netlist, vdd, driven=(), ramp=True, settle=SETTLE, stop=STOP, half_enable=None):
    """Oscillator with its coil, the bias block, code sources and its next stages.

    The code source of each pin in driven sits on top of a node PIN_drive.
    Without ramp, vctrl holds still. With it, vctrl ramps by RAMP from settle
    to stop. half_enable is the value of half_en's source, vdd by default.
    """
    fines = " ".join(f"fine{index}" for index in range(16))

    def source(name, pin):
        return f"{name} {pin} {pin + '_drive' if pin in driven else 0} dc 0"

    ramp_text = f"pwl(0 {-RAMP / 2} {settle} {-RAMP / 2} {stop} {RAMP / 2})" if ramp else "dc 0"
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
Xbias ibias ibias_cml ibias_pump ibias_buffer ibias_half vdd_load 0 bias
XRpump_load ibias_pump 0 0 sky130_fd_pr__res_high_po w=0.35 l=20

* control voltage with a slow ramp over the measurement window
Vctrl vctrl_base 0 dc 0.9
Vramp vctrl vctrl_base {ramp_text}

* codes
{codes_text}

Xcoil tank_p tank_n vdd 0 coil
Xdut tank_p tank_n vctrl coarse0 coarse1 coarse2 {fines} force_mid ibias vdd 0 vco

* next stages as in pll_top: both CML dividers, the output buffer and the half-rate output into the converters
Xcml_bias ibias_cml nbias1 nbias2 vdd_load 0 cml_bias
Xdivider1 tank_p tank_n divide2_p divide2_n nbias1 vdd_load 0 div_cml
Xdivider2 divide2_p divide2_n divide4_p divide4_n nbias2 vdd_load 0 div_cml
Cdivide2_p divide2_p 0 8f
Cdivide2_n divide2_n 0 8f
Cdivide4_p divide4_p 0 10f
Cdivide4_n divide4_n 0 10f
Xbuffer tank_p tank_n out_p out_n half_clock_p half_clock_n ibias_buffer vdd_load 0 outbuf
Cout_p out_p 0 150f
Cout_n out_n 0 150f

{half_rate_load(vdd, half_enable)}\
"""


def codes(vdd, coarse, fine):
    """alter lines for a coarse code and a thermometer fine code."""
    lines = [f"alter vcoarse{bit} dc = {vdd if coarse >> bit & 1 else 0}" for bit in range(3)]
    lines += [f"alter vfine{index} dc = {vdd if index < fine else 0}" for index in range(16)]
    return lines


def temperature(temp):
    """Card that sets the device temperature, or nothing to keep the corner's.

    It must follow the header, whose own .temp it overrides. An .options
    temp= card there leaves the header's temperature in force.
    """
    return [] if temp is None else ["* temperature", f".temp {temp:g}"]


def oscillator_deck(header, netlist, vdd, runs, hold=False, temp=None, settle=SETTLE, stop=STOP):
    """One deck running every (name, coarse, fine, vctrl, gate) in runs, each written to name.txt from settle."""
    lines = ["* vco runs", circuit(header, netlist, vdd, settle=settle, stop=stop)]
    lines += temperature(temp)
    lines.append("* start-up kick")
    lines.append(f"Ikick tank_n tank_p pulse(0 {KICK:g} 0 20p 20p 100p 1)")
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
        lines.append(f"tran {STEP} {stop} {settle} {STEP}")
        lines.append(f"wrdata {name}.txt {SAVED}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def startup_deck(header, netlist, vdd, temp=None, kick=START_KICK, stop=START_STOP):
    """Start-up of the slowest band at the bottom of the window from a small kick, written to startup.txt."""
    coarse, fine = START_CODES
    lines = ["* vco start-up", circuit(header, netlist, vdd, ramp=False)]
    lines += temperature(temp)
    lines.append("* start-up kick")
    lines.append(f"Ikick tank_n tank_p pulse(0 {kick:g} 0 20p 20p 100p 1)")
    lines += [".options method=trap", f".save {SAVED}", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += codes(vdd, coarse, fine)
    lines.append(f"alter vctrl dc = {WINDOW[0]}")
    lines.append(f"tran {STEP} {stop} 0 {STEP}")
    lines.append(f"wrdata startup.txt {SAVED}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_run(folder, name):
    return measure.read_table(folder / f"{name}.txt", ["time", "v(tank_p)", "v(tank_n)", "i(vdd_source)", "i(vramp)"])


def envelope(time, swing):
    """Differential peak of every whole cycle, (max - min) / 2 between rising zero crossings, at the cycle's centre."""
    time, swing = measure.waveform(time, swing)
    edges = measure.crossings(time, swing, 0.0, "rise")
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} rising edges; no whole cycle")
    slot = np.searchsorted(edges, time, side="right")
    centres, peaks = [], []
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = slot == index + 1
        if not inside.any():
            continue
        centres.append((start + stop) / 2)
        peaks.append((swing[inside].max() - swing[inside].min()) / 2)
    return np.array(centres), np.array(peaks)


def peak_between(centres, peaks, start, stop):
    """Largest cycle peak whose centre lies in [start, stop]."""
    inside = (centres >= start) & (centres <= stop)
    if not inside.any():
        raise MeasureError(f"no whole cycle between {start:.4g} and {stop:.4g} s")
    return float(peaks[inside].max())


def settled_swing(time, swing, span=ENVELOPE_SPAN, fall=ENVELOPE_FALL):
    """(first, last): envelope peak over the first and last span of a run.

    A run whose envelope falls by more than the share fall is still dying
    away, or never started, and fails.
    """
    centres, peaks = envelope(time, swing)
    begin, end = time[0], time[-1]
    if end - begin < 2 * span:
        raise MeasureError(f"run of {end - begin:.3g} s is shorter than two spans")
    first = peak_between(centres, peaks, begin, begin + span)
    last = peak_between(centres, peaks, end - span, end)
    if last < (1 - fall) * first:
        raise MeasureError(
            f"envelope falls from {first:.4g} to {last:.4g} V across the window; the oscillator is not sustained"
        )
    return first, last


def startup(time, swing, span=ENVELOPE_SPAN, growth=START_GROWTH, tolerance=ENVELOPE_FALL):
    """Kicked and settled envelope of a start-up run, which must grow and then hold.

    The kick's ring is the peak over the first span. The settled swing is the
    peak over the last span, which must be growth times the kick's and within
    tolerance of the span before it.
    """
    time, swing = measure.waveform(time, swing)
    centres, peaks = envelope(time, swing)
    begin, end = time[0], time[-1]
    if end - begin < 3 * span:
        raise MeasureError(f"start-up run of {end - begin:.3g} s is shorter than three spans")
    kicked = peak_between(centres, peaks, begin, begin + span)
    before = peak_between(centres, peaks, end - 2 * span, end - span)
    settled = peak_between(centres, peaks, end - span, end)
    if settled < growth * kicked:
        raise MeasureError(f"envelope goes from {kicked:.4g} to {settled:.4g} V; the oscillator does not start")
    if abs(settled - before) > tolerance * before:
        raise MeasureError(f"envelope still moves from {before:.4g} to {settled:.4g} V at the end of the run")
    return {"kicked": kicked, "settled": settled}


def window_options(window, span=ENVELOPE_SPAN):
    """oscillation() options for a measurement window shorter than SETTLE to STOP.

    The envelope fall and the least count of rising edges shrink with the
    window, so a run fails at the same decay rate and the same least frequency.
    """
    full = STOP - SETTLE
    if not span < window <= full:
        raise MeasureError(f"a window of {window:.3g} s holds no two envelope spans or exceeds the full window")
    return {
        "slope": RAMP / window,
        "fall": ENVELOPE_FALL * (window - span) / (full - span),
        "least_edges": math.ceil(LEAST_EDGES * window / full),
    }


def oscillation(table, slope=SLOPE, fall=ENVELOPE_FALL, least_edges=LEAST_EDGES, span=ENVELOPE_SPAN):
    """Frequency, settled differential peak, supply current and vctrl capacitance of one run.

    slope is the vctrl ramp over the window, and fall the envelope fall that
    the run may show across it between its first and last span.
    """
    time = table["time"]
    swing = table["v(tank_p)"] - table["v(tank_n)"]
    edges = measure.crossings(time, swing, 0.0, "rise")
    if edges.size < least_edges:
        raise MeasureError(f"only {edges.size} rising edges; the oscillator did not start")
    first_swing, settled = settled_swing(time, swing, span=span, fall=fall)
    first, last = edges[0], edges[-1]
    return {
        "frequency": (edges.size - 1) / (last - first),
        "amplitude": settled,
        "growth": settled / first_swing,
        "current": -measure.mean_over(time, table["i(vdd_source)"], first, last),
        "vctrl_cap": ramp_capacitance(time, table["i(vramp)"], slope, first, last),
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


def measure_bands(header, netlist, folder, vctrl_points, fine=8, coarses=range(8), temp=None):
    """{(coarse, vctrl): frequency} over the given codes, in one ngspice process."""
    return band_runs(header, netlist, folder, vctrl_points, fine, coarses, temp)[0]


def band_runs(header, netlist, folder, vctrl_points, fine=8, coarses=range(8), temp=None):
    """Frequency table and each run's figures, at the corner's temperature unless temp is given."""
    vdd = spice.corner()[1]
    runs = []
    for coarse in coarses:
        for index, vctrl in enumerate(vctrl_points):
            runs.append((f"band_{coarse}_{index}", coarse, fine, vctrl, None))
    spice.run(oscillator_deck(header, netlist, vdd, runs, temp=temp), folder, "vco_bands")
    table, details = {}, {}
    for name, coarse, _, vctrl, _ in runs:
        run = read_run(folder, name)
        result = oscillation(run)
        result["stress"] = stress(run)
        table[(coarse, vctrl)] = result["frequency"]
        details[(coarse, vctrl)] = result
    return table, details


def window_band_runs(header, netlist, folder, vctrl_points, settle, stop, fine=8, coarses=range(8)):
    """band_runs() measured from settle to stop, with window_options() scaling the checks to that window.

    The deck runs on KLU, which gives these runs the same figures for less CPU.
    """
    options = window_options(stop - settle)
    vdd = spice.corner()[1]
    runs = []
    for coarse in coarses:
        for index, vctrl in enumerate(vctrl_points):
            runs.append((f"band_{coarse}_{index}", coarse, fine, vctrl, None))
    deck = oscillator_deck(header, netlist, vdd, runs, settle=settle, stop=stop)
    spice.run(deck.replace("\n.control\n", "\n.options klu\n.control\n", 1), folder, "vco_bands")
    table, details = {}, {}
    for name, coarse, _, vctrl, _ in runs:
        run = read_run(folder, name)
        result = oscillation(run, **options)
        result["stress"] = stress(run)
        table[(coarse, vctrl)] = result["frequency"]
        details[(coarse, vctrl)] = result
    return table, details


# Preset band by bisection

def nearest_code(frequency_of, target_hz, codes=8):
    """Coarse code whose frequency lies nearest the target, and {code: frequency} of the codes run.

    A higher code is slower (the coarse-step rows hold this at every corner),
    so bisection finds the two codes either side of the target in three or
    four runs, and the nearer one is the nearest of all eight. A tie goes to
    the lower code. Measured codes out of order fail.
    """
    measured = {}
    low, high = -1, codes
    while high - low > 1:
        middle = (low + high) // 2
        measured[middle] = frequency_of(middle)
        if measured[middle] >= target_hz:
            low = middle
        else:
            high = middle
    order = sorted(measured)
    if any(measured[lower] <= measured[upper] for lower, upper in zip(order[:-1], order[1:])):
        raise MeasureError(f"coarse codes do not fall in frequency as they rise: {measured}")
    sides = [code for code in (low, high) if 0 <= code < codes]
    return min(sides, key=lambda code: (abs(measured[code] - target_hz), code)), measured


def pipe_deck(header, netlist, vdd, settle=SETTLE, stop=STOP, solver=""):
    """oscillator_deck()'s circuit, kick and options, for runs sent one by one through a spice.Pipe."""
    lines = ["* vco runs", circuit(header, netlist, vdd, settle=settle, stop=stop)]
    lines.append("* start-up kick")
    lines.append(f"Ikick tank_n tank_p pulse(0 {KICK:g} 0 20p 20p 100p 1)")
    lines += [".options method=trap" + (f" {solver}" if solver else ""), f".save {SAVED}", ".end", ""]
    return "\n".join(lines)


def run_commands(vdd, name, coarse, fine, vctrl, settle=SETTLE, stop=STOP):
    """Commands of one oscillator_deck() run."""
    lines = codes(vdd, coarse, fine)
    lines += [f"alter vctrl dc = {vctrl}", f"tran {STEP} {stop} {settle} {STEP}", f"wrdata {name}.txt {SAVED}", "destroy all"]
    return lines


def preset_band_runs(header, netlist, folder, target_hz, side_points, middle=0.9, settle=SETTLE, stop=STOP,
                     solver="", fine=8, every_code=False):
    """Frequency table and each run's figures: the codes that bisection runs at mid-window, or every code
    with every_code, then the nearest band at the side points, all in one ngspice process.

    Each run is the one that band_runs() or window_band_runs() would make, so
    the chosen band's figures are theirs.
    """
    options = window_options(stop - settle)
    vdd = spice.corner()[1]
    table, details = {}, {}

    def measure_run(pipe, coarse, index, vctrl):
        name = f"band_{coarse}_{index}"
        pipe.send(run_commands(vdd, name, coarse, fine, vctrl, settle, stop))
        run = read_run(folder, name)
        result = oscillation(run, **options)
        result["stress"] = stress(run)
        table[(coarse, vctrl)] = result["frequency"]
        details[(coarse, vctrl)] = result
        return result["frequency"]

    deck = pipe_deck(header, netlist, vdd, settle, stop, solver)
    with spice.Pipe(deck, folder, "vco_bands") as pipe:
        pipe.send(["set wr_singlescale", "set wr_vecnames"])
        if every_code:
            for code in range(8):
                measure_run(pipe, code, 0, middle)
            coarse, _ = nearest_code(lambda code: table[(code, middle)], target_hz)
        else:
            coarse, _ = nearest_code(lambda code: measure_run(pipe, code, 0, middle), target_hz)
        for index, vctrl in enumerate(side_points, start=1):
            measure_run(pipe, coarse, index, vctrl)
    return table, details


# Fine-unit slew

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


def vector(values):
    """Value of a vector parameter in an alter line."""
    return "[ " + " ".join(f"{value:.10g}" for value in values) + " ]"


def edges(times, vdd):
    """PWL points of a pin that starts low and toggles at each time with a 100 ps edge."""
    points, level = [0.0, 0.0], 0.0
    for moment in times:
        points += [moment, level]
        level = vdd - level
        points += [moment + 100e-12, level]
    return points


def slew_deck(header, netlist, vdd):
    """Idle slew of the unit's gate: a slow run up to FORCED_START, then the forced steps from rest."""
    unit = f"fine{FINE_UNIT}"
    slow = " ".join(f"{value:.10g}" for value in edges([EVENTS["on"], EVENTS["off"]], vdd))
    lines = ["* vco fine-unit slew", circuit(header, netlist, vdd, driven=(unit, "force_mid"))]
    lines.append("* the tank is damped so the oscillator stays idle under large steps")
    lines.append("Rdamp tank_p tank_n 20")
    lines.append("* unit pin and force_mid driven through 1 kohm")
    lines.append(f"Vunit unit_step 0 pwl({slow})")
    lines.append(f"Runit unit_step {unit}_drive 1k")
    lines.append("Vforcestep force_step 0 dc 0")
    lines.append("Rforcestep force_step force_mid_drive 1k")
    lines += [".options method=gear klu", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += codes(vdd, 4, 8)
    lines.append(f"tran 10n {FORCED_START:.10g} 0 {SLOW_STEP:g}")
    lines.append(f"wrdata slew_slow.txt {GATE} v({unit}) v(force_mid)")
    lines.append("destroy all")

    # the unit pin and force_mid are low and the gate has settled at FORCED_START, as at the operating point
    forced = edges([EVENTS["forced_on"] - FORCED_START, EVENTS["forced_off"] - FORCED_START], vdd)
    lines.append(f"alter @vunit[pwl] = {vector(forced)}")
    lines.append(f"alter @vforcestep[pwl] = {vector(edges([EVENTS['force'] - FORCED_START], vdd))}")
    lines.append(f"tran 10n {SLEW_STOP - FORCED_START:.10g} 0 {FORCED_STEP:g}")
    lines.append(f"wrdata slew_forced.txt {GATE} v({unit}) v(force_mid)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def join_slew(folder):
    """Write slew.txt: the slow run, then the forced run moved to start at FORCED_START."""
    slow = measure.read_table(folder / "slew_slow.txt", ["time", GATE])
    forced = measure.read_table(folder / "slew_forced.txt", ["time", GATE])
    if abs(slow["time"][-1] - FORCED_START) > 1e-9:
        raise MeasureError(f"the slow slew run ends at {slow['time'][-1]:.4g} s, not at {FORCED_START:.4g} s")
    if abs(forced["time"][-1] - (SLEW_STOP - FORCED_START)) > 1e-9:
        raise MeasureError(f"the forced slew run ends at {forced['time'][-1]:.4g} s")
    later = forced["time"] > 0
    time = np.concatenate([slow["time"], forced["time"][later] + FORCED_START])
    gate = np.concatenate([slow[GATE], forced[GATE][later]])
    rows = [f"time {GATE}"] + [f"{moment:.12e} {value:.12e}" for moment, value in zip(time, gate)]
    (folder / "slew.txt").write_text("\n".join(rows) + "\n")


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
