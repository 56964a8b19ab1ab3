"""Block runs at one corner that feed the loop model and the transistor loop bench."""

import math
import os
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from haytank import measure, oscillator, spice
from haytank.measure import MeasureError

TEMPERATURES = (-40, 27, 125)
REFERENCE_HZ = 250e6
DIVIDE = 16
TARGET_HZ = (3.9e9, 4.1e9)
LOCK_HZ = 4.0e9
WINDOW = (0.45, 1.35)
CURVE_POINTS = (0.45, 0.9, 1.35)
MIDDLE = 0.9
PRESET_FINE = 8
UNITS = 16

# Operating points are fine 0, 8 and 16 of every band, at both ends of the
# vctrl span that holds 3.9 to 4.1 GHz and at 0.9 V when it lies inside. The
# gain of a curve is close to linear in vctrl, so the ends carry its extremes.
FINE_CODES = (0, PRESET_FINE, UNITS)
CODES = 8
LOCK_WINDOW_S = 150e-12
WORKERS = 2

# Guards on the band choice made ahead of the runs and on the check for a
# band left out after them
GUARD_HZ = 15e6
MISSED_GUARD_HZ = 10e6

# Fine-unit gate points: 0.45, 0.9 and 1.4 V of the vco bench's, and vdd. The
# unit has not begun to move at 0 and 0.35 V, and it still moves about a tenth
# of its step above 1.4 V, so that point stays. The frequency is smooth in the
# gate voltage. Against all seven points from 0.45 to 1.4 V the transition
# times moved by 0.3 % at typical, and leaving out 0.65 V as well moved them by
# at most 1 % (3.4 % for the forced fall at fast).
GATE_POINTS = (0.45, 0.9, 1.4)

# Oscillator runs of the block measurements read a 1.05 ns window from 2.5 ns,
# not the vco bench's 4.5 ns from 3 ns, and judge the envelope over 0.5 ns
# spans. The swing is within 3 % of its final value at 2.5 ns and still
# growing, and the load on vctrl is read while it grows, so the settling
# stays: started at 2 ns the load read 5 % lower. Against a 2.1 ns window the
# frequencies moved by at most 0.3 MHz, the load by at most 1 % and the least
# phase margin by 0.13 degrees, for a fifth less CPU time.
RUN_SETTLE = 2.5e-9
RUN_STOP = 3.55e-9
RUN_SPAN = 0.5e-9

# Pump sweeps. Each DC point of the pump takes about 0.1 s, so the steps are
# coarse, and only the corner's own temperature is swept out to the rails for
# the compliance. The other temperatures give only Icp at the operating
# points, which 0.1 V steps interpolate to within 0.06 %.
SWEEP_STEP = 0.05
PUMP_STEP = 0.1
PUMP_SWEEP = (0.4, 1.4)
COMPLIANCE_SWEEP = (0.1, 1.7)

# Window triangle at 45 mV/us, so a 20 ns comparator delay reads as 1 mV
RAMP_SPAN = (0.45, 1.35)
RAMP_HOLD = 2e-6
RAMP_TIME = 20e-6
RAMP_STEP = 10e-9

# Filter admittance fit, up to just past the filter pole. Above that the
# resistor's own spread capacitance bends the response away from R, C1 and C2.
FIT_START_HZ = 10e3
FIT_STOP_HZ = 20e6
FIT_TOLERANCE = 0.02

# pll_top puts 10 fF of wire on vctrl beside the filter's own estimate
VCTRL_WIRE = "10f"

LOADS = """
* consumer diodes on the unused bias outputs
Xvco_diode ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcml_diode ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbuf_diode ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhalf_diode ibias_half ibias_half 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""


class ModelError(RuntimeError):
    pass


class Runner:
    """spice.run with the CPU time of each ngspice process, which the bench's other threads cannot blur."""

    def __init__(self):
        self.seconds = 0.0
        self.by_run = {}
        self.lock = threading.Lock()

    def __call__(self, deck, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spice.SPICEINIT)
        path = folder / f"{name}.sp"
        path.write_text(deck)
        out, err = folder / f"{name}.out", folder / f"{name}.err"
        with open(out, "w") as stdout, open(err, "w") as stderr:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stdout, stderr=stderr)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        key = name if folder.name == name else f"{folder.name}/{name}"
        with self.lock:
            self.seconds += usage.ru_utime + usage.ru_stime
            self.by_run[key] = usage.ru_utime + usage.ru_stime
        log = out.read_text() + err.read_text()
        (folder / f"{name}.log").write_text(log)
        out.unlink()
        err.unlink()
        if process.returncode != 0:
            raise spice.SimulationError(f"ngspice exited {process.returncode} on {path}")
        match = spice.FATAL.search(log)
        if match:
            line = log[max(0, match.start() - 200):match.end() + 200]
            raise spice.SimulationError(f"ngspice failed on {path}: {line.strip()}")
        return log


# Tuning curves

def quadratic(points):
    """Coefficients of the parabola through three or more (vctrl, frequency) points."""
    points = sorted(points)
    voltages = np.array([voltage for voltage, _ in points], dtype=float)
    values = np.array([value for _, value in points], dtype=float)
    if voltages.size < 3 or np.any(np.diff(voltages) <= 0):
        raise MeasureError("a curve needs three distinct vctrl points")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a curve holds a non-finite frequency")
    return np.polyfit(voltages, values, 2)


def holding_span(coefficients, target=TARGET_HZ, window=WINDOW):
    """(low, high) vctrl within the window at which the curve lies in the target range, or None."""
    curve = np.poly1d(coefficients)
    slope = curve.deriv()
    if slope(window[0]) <= 0 or slope(window[1]) <= 0:
        raise MeasureError("a tuning curve does not rise across the window")

    def crossing(frequency):
        return optimize.brentq(lambda voltage: curve(voltage) - frequency, window[0], window[1])

    low_f, high_f = curve(window[0]), curve(window[1])
    if high_f < target[0] or low_f > target[1]:
        return None
    low = window[0] if low_f >= target[0] else crossing(target[0])
    high = window[1] if high_f <= target[1] else crossing(target[1])
    return low, high



def unit_share(reference_8, reference_k):
    """Capacitance that a fine setting adds, as a share of the tank at the reference point."""
    if reference_8 <= 0 or reference_k <= 0:
        raise MeasureError("fine reference frequencies must be positive")
    return (reference_8 / reference_k) ** 2 - 1


def shifted_frequency(frequency_8, share, reference_8):
    """Frequency at another fine setting, for a fixed coil.

    The fine units add a fixed capacitance. A tank at frequency f holds a
    capacitance proportional to 1 / f^2, so the added share scales with
    (f / reference)^2 from the reference point where it was measured.
    """
    frequency_8 = np.asarray(frequency_8, dtype=float)
    return frequency_8 / np.sqrt(1 + share * (frequency_8 / reference_8) ** 2)


# Decks

def klu(deck):
    """The deck with ngspice's KLU solver, which gives these transients the same figures for less CPU."""
    marker = "\n.control\n"
    if deck.count(marker) != 1:
        raise MeasureError("deck has no single control block for the solver option")
    return deck.replace(marker, "\n.options klu" + marker)


def oscillator_runs(header, netlist, folder, vdd, temp, runs, name, stop=oscillator.STOP, run=None,
                    settle=oscillator.SETTLE, solver=None, span=oscillator.ENVELOPE_SPAN):
    """Run (name, coarse, fine, vctrl, gate) oscillator runs in one process; {name: oscillation figures}."""
    hold = any(gate is not None for *_, gate in runs)
    deck = oscillator.oscillator_deck(header, netlist, vdd, runs, hold=hold, temp=temp, settle=settle, stop=stop)
    (run or spice.run)(klu(deck) if solver == "klu" else deck, folder, name)
    options = oscillator.window_options(stop - settle, span)
    return {
        run[0]: oscillator.oscillation(oscillator.read_run(folder, run[0]), span=span, **options) for run in runs
    }


def run_name(coarse, fine, vctrl):
    return f"c{coarse}_f{fine}_v{round(vctrl * 1000)}"


def passives_deck(header, netlist, vdd, temp, sweep, step=SWEEP_STEP):
    low, high = sweep
    return f"""\
* model: pump and filter at {temp:g} C
.include {header}
.include {netlist}
{chr(10).join(oscillator.temperature(temp))}

Vdd vdd 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd 0 bias
{LOADS}
* pump, filter, comparators and wire on vctrl, as in pll_top
Vup up 0 {vdd}
Vup_b up_b 0 0
Vdn dn 0 0
Vdn_b dn_b 0 {vdd}
Vforce force_mid 0 0
Venable pump_en 0 {vdd}
Vctrl vctrl 0 dc {MIDDLE} ac 1
Xpump up up_b dn dn_b vctrl ibias_pump force_mid pump_en vdd 0 pump
Xfilter vctrl 0 loop_filter
Xwindow vctrl above below vdd 0 window_cmp
Cwire vctrl 0 {VCTRL_WIRE}

.control
set wr_singlescale
set wr_vecnames
dc Vctrl {low:.3f} {high:.3f} {step}
let current = i(Vctrl)
wrdata up.txt v(vctrl) current
alter Vup dc = 0
alter Vup_b dc = {vdd}
alter Vdn dc = {vdd}
alter Vdn_b dc = 0
dc Vctrl {low:.3f} {high:.3f} {step}
let current = i(Vctrl)
wrdata down.txt v(vctrl) current
alter Vdn dc = 0
alter Vdn_b dc = {vdd}
ac dec 10 {FIT_START_HZ:g} {FIT_STOP_HZ:g}
let admittance_real = real(-i(Vctrl))
let admittance_imag = imag(-i(Vctrl))
wrdata filter.txt admittance_real admittance_imag
.endc
.end
"""


def window_deck(header, netlist, vdd):
    low, high = RAMP_SPAN
    ramp = f"0 {low} {RAMP_HOLD:g} {low} {RAMP_HOLD + RAMP_TIME:g} {high} {RAMP_HOLD + 2 * RAMP_TIME:g} {low}"
    return f"""\
* model: window comparators on a slow triangle
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vramp vctrl 0 pwl({ramp})
Xwindow vctrl above below vdd 0 window_cmp
* synchroniser flop inputs
Cabove above 0 3f
Cbelow below 0 3f

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {RAMP_STEP:g} {RAMP_HOLD + 2 * RAMP_TIME:g} 0 {RAMP_STEP:g}
wrdata window.txt v(vctrl) v(above) v(below)
.endc
.end
"""


# Pump, filter and window from the passives run

def filter_fit(frequency, admittance):
    """R, C1, C2 and the high-frequency term K of j w C2 + j w C1 / (1 + j w R C1) + w^2 K; fails on a poor fit."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or admittance.shape != frequency.shape:
        raise MeasureError("filter admittance needs six or more matching points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(frequency <= 0):
        raise MeasureError("filter admittance holds a non-finite or non-positive point")
    omega = 2 * np.pi * frequency
    scale = abs(admittance[-1]) / omega[-1] ** 2

    # The filter resistor's own capacitance makes it a short RC line, whose
    # conductance falls as w^2 (by R Cp^2 / 45) near the top of the sweep, and
    # lossy strays on vctrl add a little. K holds both, of either sign: at slow
    # 125 C it is 2 % of the admittance at 20 MHz. The loop gain leaves it out,
    # since at the crossover it is well under 1 % of C2's admittance.
    def model(values):
        r, c1, c2 = np.exp(values[:3])
        loss = values[3] * scale
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1) + omega**2 * loss

    # start from the low-frequency capacitance and the high-frequency resistance
    total = admittance.imag[0] / omega[0]
    r_start = 1 / admittance.real[-1] if admittance.real[-1] > 0 else 0.0
    c2_start = admittance.imag[-1] / omega[-1]
    if total <= 0 or r_start <= 0 or not 0 < c2_start < total:
        raise MeasureError("filter admittance is not that of a series RC beside a capacitor")
    start = np.append(np.log([r_start, total - c2_start, c2_start]), 0.0)

    def residual(values):
        error = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    result = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > FIT_TOLERANCE:
        raise MeasureError(f"filter admittance misses the R, C1, C2 form by {100 * worst:.1f} %")
    r, c1, c2 = np.exp(result.x[:3])
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "loss_s_s2": float(result.x[3] * scale)}


def threshold(vctrl, level, vdd, edge):
    """vctrl at which a comparator output crosses vdd / 2 in the given direction, exactly once."""
    found = measure.crossings(vctrl, level, vdd / 2, edge)
    if found.size != 1:
        raise MeasureError(f"comparator output makes {found.size} {edge} crossings on one ramp, not one")
    return float(found[0])


def window_levels(vctrl, above, below, vdd):
    """Window thresholds and hysteresis from a triangle of vctrl, in time order.

    above asserts at the upper threshold on the way up and below at the lower
    one on the way down; each releases one hysteresis step back.
    """
    vctrl, above = measure.waveform(vctrl, above)
    _, below = measure.waveform(vctrl, below)
    peak = int(np.argmax(vctrl))
    if peak < 2 or peak > vctrl.size - 3:
        raise MeasureError("vctrl does not rise and then fall")
    rising, falling = slice(0, peak + 1), slice(peak, None)
    upper = threshold(vctrl[rising], above[rising], vdd, "rise")
    lower_release = threshold(vctrl[rising], below[rising], vdd, "fall")
    upper_release = threshold(vctrl[falling], above[falling], vdd, "fall")
    lower = threshold(vctrl[falling], below[falling], vdd, "rise")
    upper_step, lower_step = upper - upper_release, lower_release - lower
    if not lower < upper or upper_step <= 0 or lower_step <= 0:
        raise MeasureError("window thresholds are out of order or show no hysteresis")
    return {"window_v": [lower, upper], "hysteresis_v": 0.5 * (upper_step + lower_step)}


def read_passives(folder):
    up = measure.read_table(folder / "up.txt", ["v(vctrl)", "current"])
    down = measure.read_table(folder / "down.txt", ["v(vctrl)", "current"])
    response = measure.read_table(folder / "filter.txt", ["frequency", "admittance_real", "admittance_imag"])
    vctrl = up["v(vctrl)"]
    if down["v(vctrl)"].shape != vctrl.shape or not np.allclose(down["v(vctrl)"], vctrl, atol=1e-6):
        raise MeasureError("pump sweeps do not cover the same vctrl points")

    # vctrl source absorbs the up current and delivers the down current
    result = {"vctrl": vctrl, "up": up["current"], "down": -down["current"]}
    result.update(filter_fit(response["frequency"], response["admittance_real"] + 1j * response["admittance_imag"]))
    return result


def passives(header, netlist, folder, vdd, temp, sweep=PUMP_SWEEP, run=None, step=SWEEP_STEP):
    (run or spice.run)(passives_deck(header, netlist, vdd, temp, sweep, step), folder, "passives")
    return read_passives(folder)


def window(header, netlist, folder, vdd, run=None):
    (run or spice.run)(window_deck(header, netlist, vdd), folder, "window")
    table = measure.read_table(folder / "window.txt", ["v(vctrl)", "v(above)", "v(below)"])
    return window_levels(table["v(vctrl)"], table["v(above)"], table["v(below)"], vdd)


def pump_at(pump, vctrl):
    """Icp (mean of up and down) and mismatch (up - down) / mean at vctrl."""
    if not pump["vctrl"][0] <= vctrl <= pump["vctrl"][-1]:
        raise MeasureError(f"vctrl {vctrl} V lies outside the pump sweep")
    up = float(np.interp(vctrl, pump["vctrl"], pump["up"]))
    down = float(np.interp(vctrl, pump["vctrl"], pump["down"]))
    mean = 0.5 * (up + down)
    if mean <= 0 or up <= 0 or down <= 0:
        raise MeasureError(f"the pump gives no current at {vctrl} V")
    return mean, (up - down) / mean


def compliance(vctrl, up, down, centre=MIDDLE, tolerance=0.1):
    """(low, high) vctrl over which up and down currents stay within tolerance of their values at centre.

    Both currents are magnitudes, positive where the pump works. The edges
    are interpolated between sweep points, and a side that holds to the end
    of the sweep returns the sweep's end.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 3 or up.shape != vctrl.shape or down.shape != vctrl.shape:
        raise MeasureError("vctrl, up and down must be equal arrays of three or more points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("sweep holds a non-finite value")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl must rise through the sweep")
    if not vctrl[0] <= centre <= vctrl[-1]:
        raise MeasureError(f"sweep does not reach {centre} V")
    nominal_up = np.interp(centre, vctrl, up)
    nominal_down = np.interp(centre, vctrl, down)
    if nominal_up <= 0 or nominal_down <= 0:
        raise MeasureError(f"no pump current at {centre} V")
    error = np.maximum(np.abs(up / nominal_up - 1), np.abs(down / nominal_down - 1)) - tolerance

    def edge(indices):
        voltage, margin = centre, -tolerance
        for index in indices:
            if error[index] > 0:
                fraction = -margin / (error[index] - margin)
                return float(voltage + fraction * (vctrl[index] - voltage))
            voltage, margin = vctrl[index], error[index]
        return float(voltage)

    middle = int(np.searchsorted(vctrl, centre))
    return edge(range(middle - 1, -1, -1)), edge(range(middle, vctrl.size))

# Oscillator measurement over temperatures

def borrowed_curve(points, shape):
    """Parabola through two (vctrl, frequency) points with the bend of shape, scaled to their slope."""
    (v0, f0), (v1, f1) = sorted(points)
    if not v1 > v0 or not (math.isfinite(f0) and math.isfinite(f1)):
        raise MeasureError("a two-point curve needs two distinct vctrl points and finite frequencies")
    slope = (f1 - f0) / (v1 - v0)
    shape_slope = (np.polyval(shape, v1) - np.polyval(shape, v0)) / (v1 - v0)
    if slope <= 0 or shape_slope <= 0:
        raise MeasureError("a tuning curve does not rise across the window")
    bend = shape[0] * slope / shape_slope
    return np.array([bend, slope - bend * (v0 + v1), f0 - slope * v0 + bend * v0 * v1])


class Tuning:
    """Measured oscillator points at one temperature: {(coarse, fine): {vctrl: (frequency, vctrl load)}}.

    A curve measured at the window ends alone takes its bend from the curve
    of bend_band at the same temperature, which has three points. The bend
    comes from the varactor, so it is much the same in every band.
    """

    def __init__(self, temp, bend_band=None):
        self.temp = temp
        self.bend_band = bend_band
        self.points = {}

    def add(self, coarse, fine, vctrl, result):
        self.points.setdefault((coarse, fine), {})[round(vctrl, 6)] = (result["frequency"], result["vctrl_cap"])

    def frequency(self, coarse, fine, vctrl):
        return self.points[(coarse, fine)][round(vctrl, 6)][0]

    def count(self, coarse, fine):
        return len(self.points.get((coarse, fine), {}))

    def has_curve(self, coarse, fine):
        count = self.count(coarse, fine)
        return count >= 3 or (count == 2 and self.bend_band is not None and self.count(self.bend_band, fine) >= 3)

    def curve(self, coarse, fine):
        """(coefficients, [(vctrl, load)]) of one curve."""
        points = self.points.get((coarse, fine), {})
        if not self.has_curve(coarse, fine):
            raise MeasureError(f"band {coarse} at fine {fine} has {len(points)} points at {self.temp:g} C, too few")
        pairs = [(voltage, value[0]) for voltage, value in points.items()]
        if len(points) >= 3:
            coefficients = quadratic(pairs)
        else:
            coefficients = borrowed_curve(pairs, self.curve(self.bend_band, fine)[0])
        loads = sorted((voltage, value[1]) for voltage, value in points.items())
        return coefficients, loads

    def full_bands(self):
        return sorted(coarse for coarse, fine in self.points if fine == PRESET_FINE and self.has_curve(coarse, fine))


def fine_shares(tuning, reference):
    """Capacitance share of fine 0 and 16 against fine 8, from the reference band at the window middle."""
    middle = tuning.frequency(reference, PRESET_FINE, MIDDLE)
    shares = {PRESET_FINE: 0.0}
    for fine in (0, UNITS):
        shares[fine] = unit_share(middle, tuning.frequency(reference, fine, MIDDLE))
    return middle, shares


def fine_step_hz(tuning, reference):
    """Signed frequency change of one more unit on, the mean over the bank."""
    return (tuning.frequency(reference, UNITS, MIDDLE) - tuning.frequency(reference, 0, MIDDLE)) / UNITS


def predicted_bands(scan, reference_curve, reference, shares, drift_ratio, window=WINDOW, target=TARGET_HZ):
    """Bands whose curve at fine 0, 8 or 16 may cross the target range, from the window-middle scan.

    Each band's gain is taken as the reference band's, scaled by (f / f_ref)^3
    as for a fixed coil, with GUARD_HZ more either side.
    """
    reference_middle = scan[reference]
    slope = np.polyder(np.poly1d(reference_curve))
    gain = max(slope(window[0]), slope(window[1]))
    chosen = []
    for coarse, middle in sorted(scan.items()):
        middle *= drift_ratio
        reach = gain * (middle / (reference_middle * drift_ratio)) ** 3 * (window[1] - window[0]) / 2 + GUARD_HZ
        for fine in FINE_CODES:
            centre = shifted_frequency(middle, shares[fine], reference_middle * drift_ratio)
            if centre + reach >= target[0] and centre - reach <= target[1]:
                chosen.append(coarse)
                break
    return chosen


class Bench:
    """Block runs at one corner, at TEMPERATURES, at most WORKERS ngspice processes at once."""

    def __init__(self, header, netlist, folder, vdd, corner_temp, runner=None):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.vdd, self.corner_temp = vdd, corner_temp
        self.runner = runner or Runner()
        self.temps = sorted(set(TEMPERATURES) | {corner_temp})
        self.tunings = {temp: Tuning(temp) for temp in self.temps}
        self.scan = {}

    def run(self, temp, runs, stage):
        folder = self.folder / f"{stage}_{temp:g}"
        results = oscillator_runs(self.header, self.netlist, folder, self.vdd, temp, runs, stage, RUN_STOP,
                                  run=self.runner, settle=RUN_SETTLE, solver="klu", span=RUN_SPAN)
        for name, coarse, fine, vctrl, gate in runs:
            if gate is None:
                self.tunings[temp].add(coarse, fine, vctrl, results[name])
        return results

    def side_runs(self):
        """Pump, filter and window at every temperature, then the fine-unit slew at the corner's."""
        found = {}
        for temp in self.temps:
            sweep, step = (COMPLIANCE_SWEEP, SWEEP_STEP) if temp == self.corner_temp else (PUMP_SWEEP, PUMP_STEP)
            found[temp] = passives(self.header, self.netlist, self.folder / f"passives_{temp:g}", self.vdd, temp, sweep,
                                   run=self.runner, step=step)
        self.window = window(self.header, self.netlist, self.folder / "window", self.vdd, run=self.runner)
        self.runner(oscillator.slew_deck(self.header, self.netlist, self.vdd), self.folder / "slew", "slew")
        oscillator.join_slew(self.folder / "slew")
        return found

    def scan_runs(self):
        runs = [(run_name(coarse, PRESET_FINE, MIDDLE), coarse, PRESET_FINE, MIDDLE, None) for coarse in range(CODES)]
        results = self.run(self.corner_temp, runs, "scan")
        self.scan = {coarse: results[name]["frequency"] for name, coarse, *_ in runs}

    def reference_runs(self, temp, reference):
        """The reference band at fine 8 over the window and at fine 0 and 16 in its middle.

        At the corner's temperature fine 0 and 16 are taken over the whole
        window as well, for the gain of the shifted curves, and the fine unit's
        gate is held at each gate point for the transition.
        """
        runs = []
        for vctrl in CURVE_POINTS:
            if temp != self.corner_temp or vctrl != MIDDLE:
                runs.append((run_name(reference, PRESET_FINE, vctrl), reference, PRESET_FINE, vctrl, None))
        edge_points = CURVE_POINTS if temp == self.corner_temp else (MIDDLE,)
        for fine in (0, UNITS):
            runs += [(run_name(reference, fine, vctrl), reference, fine, vctrl, None) for vctrl in edge_points]
        if temp == self.corner_temp:
            gates = [gate for gate in GATE_POINTS if gate < self.vdd] + [self.vdd]
            runs += [
                (f"gate_{index}", reference, oscillator.FINE_UNIT, MIDDLE, gate) for index, gate in enumerate(gates)
            ]
        results = self.run(temp, runs, "reference")
        if temp == self.corner_temp:
            # gate at 0 V is the fine-8 point itself
            curve = [self.tunings[temp].frequency(reference, PRESET_FINE, MIDDLE)]
            curve += [results[f"gate_{index}"]["frequency"] for index in range(len(gates))]
            self.gates = (np.array([0.0] + gates), np.array(curve))

    def band_runs(self, temp, bands, round_index):
        """Fine-8 curves of bands: the window ends, and the middle as well at the corner's temperature."""
        points = CURVE_POINTS if temp == self.corner_temp else WINDOW
        runs = []
        for coarse in bands:
            for vctrl in points:
                if round(vctrl, 6) not in self.tunings[temp].points.get((coarse, PRESET_FINE), {}):
                    runs.append((run_name(coarse, PRESET_FINE, vctrl), coarse, PRESET_FINE, vctrl, None))
        if runs:
            self.run(temp, runs, f"bands{round_index}")

    def choose(self, temp, reference):
        tuning = self.tunings[temp]
        middle, shares = fine_shares(tuning, reference)
        coefficients, _ = tuning.curve(reference, PRESET_FINE)
        ratio = middle / self.scan[reference]
        wanted = predicted_bands(self.scan, coefficients, reference, shares, ratio)
        return [coarse for coarse in wanted if coarse not in tuning.full_bands()]

    def missed(self, temp, reference):
        """Unmeasured bands next to the measured ones that may still hold the range."""
        tuning = self.tunings[temp]
        full = tuning.full_bands()
        middle, shares = fine_shares(tuning, reference)
        middles = {coarse: np.polyval(tuning.curve(coarse, PRESET_FINE)[0], MIDDLE) for coarse in full}
        step = (middles[full[-1]] - middles[full[0]]) / (full[-1] - full[0]) if len(full) > 1 else None
        extra = []
        for coarse, neighbour in ((full[0] - 1, full[0]), (full[-1] + 1, full[-1])):
            if not 0 <= coarse < CODES or step is None:
                continue
            coefficients = tuning.curve(neighbour, PRESET_FINE)[0].copy()
            coefficients[-1] += (coarse - neighbour) * step
            for fine in FINE_CODES:
                ends = shifted_frequency(np.polyval(coefficients, np.array(WINDOW)), shares[fine], middle)
                if ends[1] + MISSED_GUARD_HZ >= TARGET_HZ[0] and ends[0] - MISSED_GUARD_HZ <= TARGET_HZ[1]:
                    extra.append(coarse)
                    break
        return extra

    def measure(self):
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            side = pool.submit(self.side_runs)
            self.scan_runs()
            reference = min(self.scan, key=lambda coarse: abs(self.scan[coarse] - LOCK_HZ))
            self.reference = reference
            for tuning in self.tunings.values():
                tuning.bend_band = reference
            list(pool.map(lambda temp: self.reference_runs(temp, reference), self.temps))
            self.passives = side.result()

            pending = {temp: self.choose(temp, reference) for temp in self.temps}
            for round_index in range(3):
                if not any(pending.values()):
                    break
                list(pool.map(lambda temp: self.band_runs(temp, pending[temp], round_index), self.temps))
                pending = {temp: self.missed(temp, reference) for temp in self.temps}
            if any(pending.values()):
                raise ModelError(f"bands still missing after three rounds: {pending}")

    def measure_reference(self, temp):
        """Only what the reference band's loop needs at temp: the band nearest 4.0 GHz, its fine-8 curve, the pump and filter.

        The band is found by bisection at the window middle and the corner's
        temperature, as the loop's set-up finds it, in one ngspice process that
        also takes the band's curve when temp is the corner's. Each run there
        is the one that run() makes.
        """
        sweep, step = (COMPLIANCE_SWEEP, SWEEP_STEP) if temp == self.corner_temp else (PUMP_SWEEP, PUMP_STEP)
        folder = self.folder / f"reference_{self.corner_temp:g}"
        options = oscillator.window_options(RUN_STOP - RUN_SETTLE, RUN_SPAN)
        deck = "\n".join([
            "* vco runs", oscillator.circuit(self.header, self.netlist, self.vdd, settle=RUN_SETTLE, stop=RUN_STOP),
            *oscillator.temperature(self.corner_temp),
            "* start-up kick", f"Ikick tank_n tank_p pulse(0 {oscillator.KICK:g} 0 20p 20p 100p 1)",
            ".options method=trap klu", f".save {oscillator.SAVED}", ".end", "",
        ])
        with ThreadPoolExecutor(max_workers=WORKERS) as pool, spice.Pipe(deck, folder, "reference") as pipe:
            side = pool.submit(passives, self.header, self.netlist, self.folder / f"passives_{temp:g}", self.vdd, temp,
                               sweep, run=self.runner, step=step)
            pipe.send(["set wr_singlescale", "set wr_vecnames"])

            def band_run(coarse, vctrl=MIDDLE):
                name = run_name(coarse, PRESET_FINE, vctrl)
                pipe.send(oscillator.run_commands(self.vdd, name, coarse, PRESET_FINE, vctrl, RUN_SETTLE, RUN_STOP))
                result = oscillator.oscillation(oscillator.read_run(folder, name), span=RUN_SPAN, **options)
                self.tunings[self.corner_temp].add(coarse, PRESET_FINE, vctrl, result)
                return result["frequency"]

            self.reference, self.scan = oscillator.nearest_code(band_run, LOCK_HZ, CODES)
            self.tunings[temp].bend_band = self.reference
            measured = self.tunings[temp].points.get((self.reference, PRESET_FINE), {})
            voltages = [vctrl for vctrl in CURVE_POINTS if round(vctrl, 6) not in measured]
            if temp == self.corner_temp:
                for vctrl in voltages:
                    band_run(self.reference, vctrl)
            else:
                self.run(temp, [(run_name(self.reference, PRESET_FINE, vctrl), self.reference, PRESET_FINE, vctrl, None)
                                for vctrl in voltages], "reference")
            self.passives = {temp: side.result()}


# Plant file

def lock_point(tuning, reference, target=LOCK_HZ):
    coefficients, loads = tuning.curve(reference, PRESET_FINE)
    span = holding_span(coefficients, (target, target + 1.0))
    if span is None:
        raise MeasureError(f"the reference band does not reach {target / 1e9:g} GHz within the window")
    vctrl = span[0]
    load = float(np.interp(vctrl, [v for v, _ in loads], [c for _, c in loads]))
    return vctrl, load


def source_line(corner):
    try:
        commit = subprocess.run(
            ["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "outside a git checkout"
    return f"python3 -m haytank.model model, corner {corner}, commit {commit}"


def plant_data(bench, corner, transitions):
    corner_temp = bench.corner_temp
    tuning = bench.tunings[corner_temp]
    pump = bench.passives[corner_temp]
    vctrl, load = lock_point(tuning, bench.reference)
    icp, mismatch = pump_at(pump, vctrl)
    held = compliance(pump["vctrl"], pump["up"], pump["down"], centre=vctrl)

    bands = {}
    for temp in bench.temps:
        table = {}
        for (coarse, fine), points in sorted(bench.tunings[temp].points.items()):
            if fine == PRESET_FINE:
                table[str(coarse)] = [[voltage, value[0]] for voltage, value in sorted(points.items())]
        bands[str(round(temp))] = table
    return {
        "source": source_line(corner),
        "corner": corner,
        "vdd": bench.vdd,
        "corner_temp": corner_temp,
        "reference_hz": REFERENCE_HZ,
        "divide": DIVIDE,
        "bands": bands,
        "fine_step_hz": {str(round(temp)): fine_step_hz(bench.tunings[temp], bench.reference) for temp in bench.temps},
        "fine_transition_s": {
            "on": transitions["on"], "off": transitions["off"],
            "forced": max(transitions["forced_on"], transitions["forced_off"]),
        },
        "icp_a": icp,
        "icp_mismatch": mismatch,
        "compliance_v": list(held),
        "filter": {key: pump[key] for key in ("r_ohm", "c1_f", "c2_f")},
        "vctrl_load_f": load,
        "window_v": bench.window["window_v"],
        "hysteresis_v": bench.window["hysteresis_v"],
        "force_mid_v": bench.vdd / 2,
        "lock_window_s": LOCK_WINDOW_S,
        "lock_vctrl_v": vctrl,
    }



# One operating point for the loop bench

def loop_parameters(header, netlist, folder, coarse, vctrl, fine=PRESET_FINE):
    """Icp, R, C1, total C2 and Kvco of one operating point at the corner's own temperature.

    Three oscillator runs 50 mV apart about vctrl give the local gain and the
    oscillator's load, read over the model's own block window, and the
    passives run gives the pump and the filter.
    """
    _, vdd, temp = spice.corner()
    folder = Path(folder)
    voltages = [vctrl - 0.05, vctrl, vctrl + 0.05]
    runs = [(run_name(coarse, fine, voltage), coarse, fine, voltage, None) for voltage in voltages]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        oscillator_job = pool.submit(
            oscillator_runs, header, netlist, folder / "operating_point", vdd, temp, runs, "point", RUN_STOP,
            settle=RUN_SETTLE, solver="klu", span=RUN_SPAN,
        )
        pump = passives(header, netlist, folder / "passives", vdd, temp)
        results = oscillator_job.result()
    coefficients = quadratic([(voltage, results[name]["frequency"]) for name, _, _, voltage, _ in runs])
    load = results[runs[1][0]]["vctrl_cap"]
    icp, mismatch = pump_at(pump, vctrl)
    return {
        "icp_a": icp,
        "icp_mismatch": mismatch,
        "r_ohm": pump["r_ohm"],
        "c1_f": pump["c1_f"],
        "c2_f": pump["c2_f"] + load,
        "kvco_hz_v": float(np.polyval(np.polyder(coefficients), vctrl)),
        "vctrl_load_f": load,
        "frequency_hz": float(np.polyval(coefficients, vctrl)),
    }
