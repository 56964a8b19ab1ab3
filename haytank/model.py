"""Phase-domain loop model fed by the block runs at the corner."""

import json
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize

from haytank import oscillator, spice
from haytank.blocks import (
    CURVE_POINTS, DIVIDE, FINE_CODES, MIDDLE, PRESET_FINE, REFERENCE_HZ, UNITS, WINDOW, WORKERS, Bench, ModelError,
    borrowed_curve, fine_shares, holding_span, lock_point, plant_data, pump_at, quadratic, shifted_frequency,
)
from haytank.measure import MeasureError

# closed-loop response search
RESPONSE_START_HZ = 1e3
RESPONSE_POINTS = 4000

# the design point that the filter resistor sets, whatever the corner's own temperature
NOMINAL_TEMP = 27

# temperature ramps run from either end of -40 to 125 C
DRIFT_STARTS = (-40, 125)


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


# Operating points

def sample_points(span, middle=MIDDLE, least_gap=1e-3):
    """The span's ends, and the window middle when it lies inside."""
    low, high = span
    points = [low]
    if low + least_gap < middle < high - least_gap:
        points.append(middle)
    if high - low > least_gap:
        points.append(high)
    return points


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


def loop_point(curve, pump, vctrl, temp, coarse, fine):
    """Loop parameters and figures of one band and fine setting at vctrl."""
    icp, _ = pump_at(pump, vctrl)
    parameters = {
        "icp_a": icp,
        "r_ohm": pump["r_ohm"],
        "c1_f": pump["c1_f"],
        "c2_f": pump["c2_f"] + curve.load(vctrl),
        "kvco_hz_v": curve.gain(vctrl),
    }
    bandwidth, margin = loop_figures(parameters)
    return {
        "temp": temp, "coarse": coarse, "fine": fine, "vctrl": vctrl, "measured": curve.measured,
        "frequency": curve.frequency(vctrl), "load_f": curve.load(vctrl),
        "bandwidth_hz": bandwidth, "phase_margin_deg": margin, **parameters,
    }


def operating_points(tuning, reference, ratios, pump, temp):
    """Every sampled operating point of one temperature, with its loop parameters and figures."""
    points = []
    for (coarse, fine), curve in sorted(curves_at(tuning, reference, ratios).items()):
        span = holding_span(curve.coefficients)
        if span is None:
            continue
        for vctrl in sample_points(span):
            points.append(loop_point(curve, pump, vctrl, temp, coarse, fine))
    return points


def nominal_point(tuning, reference, pump):
    """The operating point on the reference band at fine 8 where it holds 4.0 GHz."""
    coefficients, loads = tuning.curve(reference, PRESET_FINE)
    vctrl, _ = lock_point(tuning, reference)
    curve = Curve(coefficients, loads, np.polyder(coefficients))
    return loop_point(curve, pump, vctrl, tuning.temp, reference, PRESET_FINE)


def describe(point):
    source = "measured" if point["measured"] else "shifted from fine 8"
    return (
        f"# {point['temp']:g} C, coarse {point['coarse']}, fine {point['fine']}, vctrl {point['vctrl']:.3f} V, "
        f"{point['frequency'] / 1e9:.4f} GHz, Kvco {point['kvco_hz_v'] / 1e6:.1f} MHz/V ({source}), "
        f"C2 {point['c2_f'] * 1e12:.3f} pF, Icp {point['icp_a'] * 1e6:.1f} uA"
    )


# Figures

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


def temperature_label(temp):
    return f"m{abs(round(temp))}" if temp < 0 else f"{round(temp)}"


def time_domain(plant_file, folder, temp):
    """Cold start at the worst target from fine 0 and 16, and the ramps from the targets nearest each window edge.

    The targets come from one calibration sweep at each end of the ramps,
    run as the lock time's sweep is.
    """
    from haytank import closed_loop, plant

    data = plant.load(plant_file)
    calibrated = closed_loop.calibration(plant_file, folder, temp, DRIFT_STARTS)
    sweeps, starts = calibrated["sweeps"], calibrated["starts"]
    figures = {"worst_target_mhz": calibrated["worst_target_hz"] / 1e6}
    for fine, result in starts.items():
        figures[f"lock_time_fine{fine}_us"] = result["lock_time_s"] * 1e6
        figures[f"locked_fine{fine}"] = int(bool(result["locked"]))
    figures["lock_time_us"] = max(result["lock_time_s"] for result in starts.values()) * 1e6

    # ramps from the calibrated targets nearest each window edge, each pair run once
    chosen = {}
    for start in DRIFT_STARTS:
        for edge, run in closed_loop.edge_targets(sweeps[start], data["window_v"]).items():
            chosen[(start, edge)] = run
    pairs = sorted({(start, run["target_hz"]) for (start, _), run in chosen.items()})
    ramps = dict(zip(pairs, closed_loop.drifts(plant_file, folder, pairs)))
    for (start, edge), run in chosen.items():
        result = ramps[(start, run["target_hz"])]
        label = f"drift_{temperature_label(start)}_{edge}"
        outward, back = result["fine_moves"]
        figures[f"{label}_target_mhz"] = run["target_hz"] / 1e6
        figures[f"{label}_start_vctrl_v"] = run["vctrl"]
        figures[f"{label}_fine_moves_out"] = outward
        figures[f"{label}_fine_moves_back"] = back
        figures[f"{label}_losses"] = result["losses"]
        figures[f"{label}_phase_ps"] = result["phase_peak_s"] * 1e12
    figures["drift_lock_losses"] = sum(result["losses"] for result in ramps.values())

    # The forced one-unit move stands in only where no ramp moves the fine code at all.
    moving = [result for result in ramps.values() if sum(result["fine_moves"]) > 0]
    if moving:
        figures["drift_phase_ps"] = max(result["phase_peak_s"] for result in moving) * 1e12
    else:
        figures["drift_phase_ps"] = closed_loop.forced_move_excursion(data)["phase_peak_s"] * 1e12
    figures["drift_moving_ramps"] = len(moving)
    figures["drift_phase_forced"] = int(not moving)
    return figures


def model():
    header, netlist, folder = spice.signoff_inputs()
    corner, vdd, corner_temp = spice.corner()

    # block runs and the plant file
    bench = Bench(header, netlist, folder, vdd, corner_temp)
    bench.measure()
    gates, curve = bench.gates
    transitions = oscillator.unit_transitions(folder / "slew", gates, curve, vdd)
    data = plant_data(bench, corner, transitions)
    plant_file = folder / "plant.json"
    plant_file.write_text(json.dumps(data, indent=1) + "\n")
    emit("cpu_measure_min", cpu_minutes(), 3)
    for name, seconds in bench.runner.by_run.items():
        print(f"# cpu {name} {seconds:.1f} s")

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

    # design point, printed ahead of the long runs so that a failing loop still shows it
    nominal = nominal_point(bench.tunings[NOMINAL_TEMP], bench.reference, bench.passives[NOMINAL_TEMP])
    print(describe(nominal))
    emit("nominal_bandwidth_mhz", nominal["bandwidth_hz"] / 1e6, 4)
    emit("nominal_phase_margin_deg", nominal["phase_margin_deg"], 4)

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
    emit("jitter_half_ps", result["half_total_s"] * 1e12, 4)
    emit("jitter_half_buffer_ps", result["half_sources"][noise.HALF_GROUP] * 1e12, 4)
    emit("jitter_half_clock_ps", result["half_clock_s"] * 1e12, 4)
    emit("cpu_noise_min", result["cpu_s"] / 60, 3)
    for name, value in figures.items():
        emit(name, value, 5)
    emit("cpu_min", cpu_minutes(), 3)
    return 0


def nominal():
    """The typical corner's own design point alone, from the block runs that it rests on."""
    header, netlist, folder = spice.signoff_inputs()
    corner, vdd, corner_temp = spice.corner()
    bench = Bench(header, netlist, folder, vdd, corner_temp)
    bench.measure_reference(NOMINAL_TEMP)
    point = nominal_point(bench.tunings[NOMINAL_TEMP], bench.reference, bench.passives[NOMINAL_TEMP])
    print(describe(point))
    emit("bandwidth_mhz", point["bandwidth_hz"] / 1e6, 4)
    emit("phase_margin_deg", point["phase_margin_deg"], 4)
    emit("cpu_min", cpu_minutes(), 3)
    return 0


COMMANDS = {"model": model, "nominal": nominal}


def entry(arguments):
    arguments = list(arguments)
    if len(arguments) != 1 or arguments[0] not in COMMANDS:
        print("usage: python3 -m haytank.model model|nominal", file=sys.stderr)
        return 2
    try:
        return COMMANDS[arguments[0]]()
    except (RuntimeError, ValueError, KeyError, OSError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
