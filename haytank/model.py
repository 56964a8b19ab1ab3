"""Phase-domain loop model fed by block runs at the corner, and the entry of the transistor loop bench."""

import json
import math
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from haytank import measure, oscillator, pump_bench, spice, vco_bench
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

# Fine-unit gate points: the vco bench's, less the two at 0 and 0.35 V, where
# the unit has not begun to move. The MOS unit still moves about a tenth of its
# step above 1.4 V, so that point stays.
GATE_POINTS = tuple(gate for gate in vco_bench.GATE_POINTS if 0.4 < gate < 1.5)

# Oscillator runs of the block measurements stop at 5.1 ns, not at the vco
# bench's 7.5 ns, which saves 30 % of their CPU time. The window from 3 ns
# still holds two 1 ns envelope spans. Frequencies move by under 0.25 MHz
# against the full window, and by much the same at every point of a corner,
# so the gains move far less. Starting the window at 2.5 ns moved the least
# phase margin by 0.2 degrees and the load on vctrl by 2.6 %.
RUN_STOP = 5.1e-9

# Pump sweeps. Each DC point of the pump takes about 0.1 s, so the steps are
# coarse, and only the corner's own temperature is swept out to the rails for
# the compliance.
SWEEP_STEP = 0.05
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

# closed-loop response search
RESPONSE_START_HZ = 1e3
RESPONSE_POINTS = 4000

PUMP_LOADS = pump_bench.LOADS

# pll_top puts 10 fF of wire on vctrl beside the filter's own estimate
VCTRL_WIRE = "10f"


class ModelError(RuntimeError):
    pass


# Loop gain

def filter_impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def loop_gain(frequency, icp, r, c1, c2, kvco, divide=DIVIDE, reference_hz=REFERENCE_HZ):
    """Open-loop gain of the charge-pump loop, with the reference's half-period delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    delay = 0.5 / reference_hz
    return icp / (2 * np.pi) * filter_impedance(s, r, c1, c2) * 2 * np.pi * kvco / s / divide * np.exp(-s * delay)


def check_parameters(icp, r, c1, c2, kvco, divide, reference_hz):
    values = {"icp": icp, "r": r, "c1": c1, "c2": c2, "kvco": kvco, "divide": divide, "reference_hz": reference_hz}
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating)) or math.isnan(value) or value <= 0:
            raise MeasureError(f"loop parameter {name} is {value!r}, not a positive number")


def crossover_hz(icp, r, c1, c2, kvco, divide=DIVIDE, reference_hz=REFERENCE_HZ):
    """Frequency at which the open-loop gain falls through 1; the gain falls monotonically."""
    check_parameters(icp, r, c1, c2, kvco, divide, reference_hz)

    def excess(log_frequency):
        return math.log(abs(loop_gain(math.exp(log_frequency), icp, r, c1, c2, kvco, divide, reference_hz)))

    low, high = math.log(RESPONSE_START_HZ), math.log(min(reference_hz, 1e12) / 2)
    if excess(low) <= 0 or excess(high) >= 0:
        raise MeasureError("the loop gain does not cross 1 between 1 kHz and half the reference")
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12))


def phase_margin_deg(icp, r, c1, c2, kvco, divide=DIVIDE, reference_hz=REFERENCE_HZ):
    crossover = crossover_hz(icp, r, c1, c2, kvco, divide, reference_hz)
    omega = 2 * math.pi * crossover
    zero = r * c1
    pole = r * c1 * c2 / (c1 + c2)
    lag = omega * 0.5 / reference_hz
    return math.degrees(math.atan(omega * zero) - math.atan(omega * pole) - lag)


def bandwidth_hz(icp, r, c1, c2, kvco, divide=DIVIDE, reference_hz=REFERENCE_HZ):
    """Closed-loop -3 dB frequency of the output over the reference, past any peaking."""
    check_parameters(icp, r, c1, c2, kvco, divide, reference_hz)
    top = min(reference_hz, 1e12) / 2

    def excess(frequency):
        gain = loop_gain(frequency, icp, r, c1, c2, kvco, divide, reference_hz)
        return np.abs(gain / (1 + gain)) - 1 / math.sqrt(2)

    grid = np.geomspace(RESPONSE_START_HZ, top, RESPONSE_POINTS)
    above = np.nonzero(excess(grid) >= 0)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise MeasureError("the closed-loop response has no -3 dB point below half the reference")
    last = above[-1]
    return optimize.brentq(excess, grid[last], grid[last + 1], xtol=1e-6)


def loop_figures(parameters, divide=DIVIDE, reference_hz=REFERENCE_HZ):
    """(bandwidth in Hz, phase margin in degrees) of one operating point."""
    values = [parameters[key] for key in ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_v")]
    return bandwidth_hz(*values, divide, reference_hz), phase_margin_deg(*values, divide, reference_hz)


def extremes(points):
    """Least bandwidth, greatest bandwidth and least margin, each with the point that gives it."""
    if not points:
        raise MeasureError("no operating point holds the target range")
    return {
        "bandwidth_min": min(points, key=lambda point: point["bandwidth_hz"]),
        "bandwidth_max": max(points, key=lambda point: point["bandwidth_hz"]),
        "margin_min": min(points, key=lambda point: point["phase_margin_deg"]),
    }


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


def sample_points(span, middle=MIDDLE, least_gap=1e-3):
    """The span's ends, and the window middle when it lies inside."""
    low, high = span
    points = [low]
    if low + least_gap < middle < high - least_gap:
        points.append(middle)
    if high - low > least_gap:
        points.append(high)
    return points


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

def oscillator_runs(header, netlist, folder, vdd, temp, runs, name, stop=oscillator.STOP):
    """Run (name, coarse, fine, vctrl, gate) oscillator runs in one process; {name: oscillation figures}."""
    hold = any(gate is not None for *_, gate in runs)
    deck = oscillator.oscillator_deck(header, netlist, vdd, runs, hold=hold, temp=temp, stop=stop)
    spice.run(deck, folder, name)
    options = oscillator.window_options(stop - oscillator.SETTLE)
    return {run[0]: oscillator.oscillation(oscillator.read_run(folder, run[0]), **options) for run in runs}


def run_name(coarse, fine, vctrl):
    return f"c{coarse}_f{fine}_v{round(vctrl * 1000)}"


def passives_deck(header, netlist, vdd, temp, sweep):
    low, high = sweep
    return f"""\
* model: pump and filter at {temp:g} C
.include {header}
.include {netlist}
{chr(10).join(oscillator.temperature(temp))}

Vdd vdd 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf vdd 0 bias
{PUMP_LOADS}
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
dc Vctrl {low:.3f} {high:.3f} {SWEEP_STEP}
let current = i(Vctrl)
wrdata up.txt v(vctrl) current
alter Vup dc = 0
alter Vup_b dc = {vdd}
alter Vdn dc = {vdd}
alter Vdn_b dc = 0
dc Vctrl {low:.3f} {high:.3f} {SWEEP_STEP}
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


def passives(header, netlist, folder, vdd, temp, sweep=PUMP_SWEEP):
    spice.run(passives_deck(header, netlist, vdd, temp, sweep), folder, "passives")
    return read_passives(folder)


def window(header, netlist, folder, vdd):
    spice.run(window_deck(header, netlist, vdd), folder, "window")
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


class Curve:
    """Frequency and gain of one band at one fine setting, over vctrl."""

    def __init__(self, coefficients, loads, gain_coefficients, ratio=None):
        self.coefficients = coefficients
        self.loads = loads
        self.gain_coefficients = gain_coefficients
        self.ratio = ratio
        self.measured = ratio is None

    def frequency(self, vctrl):
        return float(np.polyval(self.coefficients, vctrl))

    def gain(self, vctrl):
        gain = float(np.polyval(self.gain_coefficients, vctrl))
        if self.ratio is not None:
            gain *= float(np.interp(vctrl, CURVE_POINTS, self.ratio))
        return gain

    def load(self, vctrl):
        return float(np.interp(vctrl, [voltage for voltage, _ in self.loads], [value for _, value in self.loads]))


def gain_ratios(tuning, reference):
    """Gain at fine 0 and 16 over the gain at fine 8, measured on the reference band at CURVE_POINTS."""
    voltages = np.array(CURVE_POINTS)
    base = np.polyval(np.polyder(tuning.curve(reference, PRESET_FINE)[0]), voltages)
    ratios = {}
    for fine in (0, UNITS):
        ratios[fine] = np.polyval(np.polyder(tuning.curve(reference, fine)[0]), voltages) / base
        if not np.all((ratios[fine] > 0.5) & (ratios[fine] < 2)):
            raise MeasureError(f"gain at fine {fine} is {ratios[fine]} of that at fine 8")
    return ratios


def curves_at(tuning, reference, ratios):
    """{(coarse, fine): Curve} for fine 0, 8 and 16 of every band measured over the window.

    A curve measured at three points is used as it is. Any other is the band's
    fine-8 curve moved by the reference band's unit share, with its gain
    scaled by the ratio that the reference band shows at the corner's own
    temperature.
    """
    middle, shares = fine_shares(tuning, reference)
    voltages = np.array(CURVE_POINTS)
    curves = {}
    for coarse in tuning.full_bands():
        coefficients, loads = tuning.curve(coarse, PRESET_FINE)
        for fine in FINE_CODES:
            if tuning.has_curve(coarse, fine):
                measured, measured_loads = tuning.curve(coarse, fine)
                curves[(coarse, fine)] = Curve(measured, measured_loads, np.polyder(measured))
                continue
            shifted = shifted_frequency(np.polyval(coefficients, voltages), shares[fine], middle)
            curves[(coarse, fine)] = Curve(
                quadratic(list(zip(voltages, shifted))), loads, np.polyder(coefficients), ratios[fine]
            )
    return curves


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


def operating_points(tuning, reference, ratios, pump, temp):
    """Every sampled operating point of one temperature, with its loop parameters and figures."""
    points = []
    for (coarse, fine), curve in sorted(curves_at(tuning, reference, ratios).items()):
        span = holding_span(curve.coefficients)
        if span is None:
            continue
        for vctrl in sample_points(span):
            icp, _ = pump_at(pump, vctrl)
            parameters = {
                "icp_a": icp,
                "r_ohm": pump["r_ohm"],
                "c1_f": pump["c1_f"],
                "c2_f": pump["c2_f"] + curve.load(vctrl),
                "kvco_hz_v": curve.gain(vctrl),
            }
            bandwidth, margin = loop_figures(parameters)
            points.append({
                "temp": temp, "coarse": coarse, "fine": fine, "vctrl": vctrl, "measured": curve.measured,
                "frequency": curve.frequency(vctrl), "load_f": curve.load(vctrl),
                "bandwidth_hz": bandwidth, "phase_margin_deg": margin, **parameters,
            })
    return points


def describe(point):
    source = "measured" if point["measured"] else "shifted from fine 8"
    return (
        f"# {point['temp']:g} C, coarse {point['coarse']}, fine {point['fine']}, vctrl {point['vctrl']:.3f} V, "
        f"{point['frequency'] / 1e9:.4f} GHz, Kvco {point['kvco_hz_v'] / 1e6:.1f} MHz/V ({source}), "
        f"C2 {point['c2_f'] * 1e12:.3f} pF, Icp {point['icp_a'] * 1e6:.1f} uA"
    )


class Bench:
    """Block runs at one corner, at TEMPERATURES, at most WORKERS ngspice processes at once."""

    def __init__(self, header, netlist, folder, vdd, corner_temp):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.vdd, self.corner_temp = vdd, corner_temp
        self.temps = sorted(set(TEMPERATURES) | {corner_temp})
        self.tunings = {temp: Tuning(temp) for temp in self.temps}
        self.scan = {}

    def run(self, temp, runs, stage):
        folder = self.folder / f"{stage}_{temp:g}"
        results = oscillator_runs(self.header, self.netlist, folder, self.vdd, temp, runs, stage, RUN_STOP)
        for name, coarse, fine, vctrl, gate in runs:
            if gate is None:
                self.tunings[temp].add(coarse, fine, vctrl, results[name])
        return results

    def side_runs(self):
        """Pump, filter and window at every temperature, then the fine-unit slew at the corner's."""
        found = {}
        for temp in self.temps:
            sweep = COMPLIANCE_SWEEP if temp == self.corner_temp else PUMP_SWEEP
            found[temp] = passives(self.header, self.netlist, self.folder / f"passives_{temp:g}", self.vdd, temp, sweep)
        self.window = window(self.header, self.netlist, self.folder / "window", self.vdd)
        spice.run(vco_bench.slew_deck(self.header, self.netlist, self.vdd), self.folder / "slew", "slew")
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
                (f"gate_{index}", reference, vco_bench.FINE_UNIT, MIDDLE, gate) for index, gate in enumerate(gates)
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


# Plant file and figures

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
    compliance = pump_bench.compliance(pump["vctrl"], pump["up"], pump["down"], centre=vctrl)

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
        "compliance_v": list(compliance),
        "filter": {key: pump[key] for key in ("r_ohm", "c1_f", "c2_f")},
        "vctrl_load_f": load,
        "window_v": bench.window["window_v"],
        "hysteresis_v": bench.window["hysteresis_v"],
        "force_mid_v": bench.vdd / 2,
        "lock_window_s": LOCK_WINDOW_S,
        "lock_vctrl_v": vctrl,
    }


def shift_error_hz(tuning, reference):
    """Largest frequency error of the shifted fine 0 and 16 curves against those measured on the reference band."""
    middle, shares = fine_shares(tuning, reference)
    base, _ = tuning.curve(reference, PRESET_FINE)
    voltages = np.array(CURVE_POINTS)
    worst = 0.0
    for fine in (0, UNITS):
        measured, _ = tuning.curve(reference, fine)
        shifted = shifted_frequency(np.polyval(base, voltages), shares[fine], middle)
        worst = max(worst, float(np.max(np.abs(shifted - np.polyval(measured, voltages)))))
    return worst


def bend_error(tuning, reference):
    """Largest gain error of a curve from its window ends and the reference band's bend.

    It is checked at the corner's own temperature, where every band has three points.
    """
    shape, _ = tuning.curve(reference, PRESET_FINE)
    worst = 0.0
    for coarse in tuning.full_bands():
        points = tuning.points[(coarse, PRESET_FINE)]
        if len(points) < 3:
            continue
        measured = np.polyder(quadratic([(voltage, value[0]) for voltage, value in points.items()]))
        ends = [(voltage, points[round(voltage, 6)][0]) for voltage in WINDOW]
        borrowed = np.polyder(borrowed_curve(ends, shape))
        for vctrl in CURVE_POINTS:
            worst = max(worst, abs(np.polyval(borrowed, vctrl) / np.polyval(measured, vctrl) - 1))
    return worst


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def emit(name, value, digits=6):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def lock_loop(bench, data):
    """Loop parameters at the lock point: the reference band at 4.0 GHz and the corner's own temperature."""
    tuning = bench.tunings[bench.corner_temp]
    coefficients, _ = tuning.curve(bench.reference, PRESET_FINE)
    vctrl = data["lock_vctrl_v"]
    return {
        "icp_a": data["icp_a"],
        "r_ohm": data["filter"]["r_ohm"],
        "c1_f": data["filter"]["c1_f"],
        "c2_f": data["filter"]["c2_f"] + data["vctrl_load_f"],
        "kvco_hz_v": float(np.polyval(np.polyder(coefficients), vctrl)),
        "divide": DIVIDE,
        "reference_hz": REFERENCE_HZ,
    }


def time_domain(plant_file, folder, temp):
    """Cold start at the worst target from fine 0 and fine 16, and the two temperature ramps."""
    from haytank import closed_loop

    target = closed_loop.worst_target(plant_file, temp, folder / "targets")
    starts = {fine: closed_loop.cold_start(plant_file, folder, temp, target, initial_fine=fine) for fine in (0, UNITS)}
    drifts = {start: closed_loop.drift(plant_file, folder, start) for start in (-40, 125)}
    figures = {"worst_target_mhz": target / 1e6}
    for fine, result in starts.items():
        figures[f"lock_time_fine{fine}_us"] = result["lock_time_s"] * 1e6
        figures[f"locked_fine{fine}"] = int(bool(result["locked"]))
    figures["lock_time_us"] = max(result["lock_time_s"] for result in starts.values()) * 1e6
    for start, result in drifts.items():
        label = f"{abs(start)}" if start > 0 else f"m{abs(start)}"
        outward, back = result["fine_moves"]
        figures[f"drift_from_{label}_fine_moves_out"] = outward
        figures[f"drift_from_{label}_fine_moves_back"] = back
        figures[f"drift_from_{label}_losses"] = result["losses"]
        figures[f"drift_from_{label}_phase_ps"] = result["phase_peak_s"] * 1e12
    figures["drift_lock_losses"] = sum(result["losses"] for result in drifts.values())
    figures["drift_phase_ps"] = max(result["phase_peak_s"] for result in drifts.values()) * 1e12
    return figures


def model():
    header, netlist, folder = spice.signoff_inputs()
    corner, vdd, corner_temp = spice.corner()

    # block runs and the plant file
    bench = Bench(header, netlist, folder, vdd, corner_temp)
    bench.measure()
    gates, curve = bench.gates
    transitions = vco_bench.unit_transitions(folder / "slew", gates, curve, vdd)
    data = plant_data(bench, corner, transitions)
    plant_file = folder / "plant.json"
    plant_file.write_text(json.dumps(data, indent=1) + "\n")
    emit("cpu_measure_min", cpu_minutes(), 3)

    # plant summary
    emit("icp_ua", data["icp_a"] * 1e6, 5)
    emit("icp_mismatch_pct", data["icp_mismatch"] * 100, 3)
    emit("compliance_low_v", data["compliance_v"][0], 4)
    emit("compliance_high_v", data["compliance_v"][1], 4)
    emit("filter_r_kohm", data["filter"]["r_ohm"] / 1e3, 5)
    emit("filter_c1_pf", data["filter"]["c1_f"] * 1e12, 5)
    emit("filter_c2_pf", data["filter"]["c2_f"] * 1e12, 4)
    emit("vctrl_load_pf", data["vctrl_load_f"] * 1e12, 4)
    emit("lock_coarse", bench.reference)
    emit("lock_vctrl_v", data["lock_vctrl_v"], 4)
    for temp in bench.temps:
        emit(f"fine_step_mhz_{round(temp)}".replace("-", "m"), data["fine_step_hz"][str(round(temp))] / 1e6, 4)
    emit("shift_error_mhz", shift_error_hz(bench.tunings[corner_temp], bench.reference) / 1e6, 3)
    emit("bend_error_pct", 100 * bend_error(bench.tunings[corner_temp], bench.reference), 3)
    emit("fine_on_us", transitions["on"] * 1e6, 4)
    emit("fine_off_us", transitions["off"] * 1e6, 4)
    emit("window_low_v", data["window_v"][0], 4)
    emit("window_high_v", data["window_v"][1], 4)
    emit("hysteresis_mv", data["hysteresis_v"] * 1e3, 3)

    # bandwidth and margin at every operating point
    ratios = gain_ratios(bench.tunings[corner_temp], bench.reference)
    points = []
    for temp in bench.temps:
        points += operating_points(bench.tunings[temp], bench.reference, ratios, bench.passives[temp], temp)
    for point in points:
        print(describe(point))
        emit("bandwidth_mhz", point["bandwidth_hz"] / 1e6, 4)
        emit("phase_margin_deg", point["phase_margin_deg"], 4)
    worst = extremes(points)
    for label, point in worst.items():
        print(f"# {label} at {describe(point)[2:]}")
    emit("operating_points", len(points))
    emit("kvco_op_min_mhz_v", min(point["kvco_hz_v"] for point in points) / 1e6, 4)
    emit("kvco_op_max_mhz_v", max(point["kvco_hz_v"] for point in points) / 1e6, 4)

    # jitter beside the cold start and the ramps
    from haytank import noise

    loop = lock_loop(bench, data)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jitter = pool.submit(noise.jitter, header, netlist, folder / "noise", loop, bench.reference,
                             data["lock_vctrl_v"], vdd)
        figures = time_domain(plant_file, folder / "closed_loop", corner_temp)
        result = jitter.result()
    total = result["total_s"]
    for group, value in result["sources"].items():
        emit(f"jitter_{group}_ps", value * 1e12, 4)
        emit(f"jitter_{group}_share_pct", 100 * (value / total) ** 2, 3)
    emit("jitter_ps", total * 1e12, 4)
    for name, value in figures.items():
        emit(name, value, 5)
    emit("cpu_min", cpu_minutes(), 3)
    return 0


# Transistor loop bench

def loop_parameters(header, netlist, folder, coarse, vctrl, fine=PRESET_FINE):
    """Icp, R, C1, total C2 and Kvco of one operating point at the corner's own temperature.

    Three oscillator runs 50 mV apart about vctrl give the local gain and the
    oscillator's load, and the passives run gives the pump and the filter.
    """
    _, vdd, temp = spice.corner()
    folder = Path(folder)
    voltages = [vctrl - 0.05, vctrl, vctrl + 0.05]
    runs = [(run_name(coarse, fine, voltage), coarse, fine, voltage, None) for voltage in voltages]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        oscillator_job = pool.submit(
            oscillator_runs, header, netlist, folder / "operating_point", vdd, temp, runs, "point"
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


def loop():
    from haytank import loop_bench

    return loop_bench.main()


def entry(arguments):
    commands = {"model": model, "loop": loop}
    if len(arguments) != 1 or arguments[0] not in commands:
        print("usage: python3 -m haytank.model model|loop", file=sys.stderr)
        return 2
    try:
        return commands[arguments[0]]()
    except (RuntimeError, ValueError, KeyError, OSError, ImportError) as error:
        print(f"{arguments[0]} bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
