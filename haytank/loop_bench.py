"""Closed loop from preset codes with fb 400 ps ahead of the reference, on transistors or behavioural."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haytank import measure, oscillator, pump_bench, spice

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
DIVIDE = 16
TARGET_HZ = 4.0e9
ENABLE_NS = 15.0
PHASE_ERROR = -400e-12
LAST_CYCLES = 20
PRESET_FINE = 8
SOURCE_OHMS = 50.0
OUTPUT_LOAD_FF = 150.0
REF_EDGE = 100e-12
FILTER_ZERO_NODE = "xtop.xfilter.c1_top"

# Only these are kept. The whole deck's 2500 vectors over a run would take 1.5 GB.
SAVED = "v(xtop.ref) v(xtop.fb) v(xtop.vctrl) i(vdd) v(tank_p) v(tank_n) v(in_window)"

# Cycles after enable. A 400 ps step overshoots near cycle 45 and its tail
# has mostly gone by cycle 85, and the row judges 20 more.
SETTLE_CYCLES = 85
RUN_CYCLES = SETTLE_CYCLES + LAST_CYCLES
BEHAVIOURAL_CYCLES = 142

# preset band: every code at mid-window, then the nearest one across the window
MIDDLE = 0.9
SIDE_POINTS = tuple(voltage for voltage in oscillator.VCTRL_POINTS if voltage != MIDDLE)

# probe run with the pump off, and the open-loop frequency ahead of enable
PROBE_TAIL_NS = 5.0
FREQUENCY_SPAN_NS = 10.0

# plant fields that a phase step at fine 8 never reads, from the architecture
WINDOW_V = (0.6, 1.2)
HYSTERESIS_V = 0.015
LOCK_WINDOW_S = 150e-12
FINE_TRANSITION_S = 2e-6


def preset_levels(coarse, vdd, fine=PRESET_FINE):
    levels = {f"coarse{bit}": (coarse >> bit) & 1 for bit in range(3)}
    levels.update({f"fine{index}": int(index < fine) for index in range(16)})
    levels["force_mid"] = 0
    return {name: vdd * bit for name, bit in levels.items()}


def deck(header, netlist, top, vdd, vctrl, coarse, ref_delay, stop_ns, enable_ns):
    """The corner's whole deck around pll_top (transistor) or pll_behavioural."""
    fine = " ".join(f"fine{index}" for index in range(16))
    period = top.get("period", REFERENCE_PERIOD)
    width = period / 2 - REF_EDGE
    if top["name"] == "pll_top":
        parts = [f".include {ROOT / 'cells' / 'pll_top.spice'}"]
        instance_tail = "pll_top"
        coil = "xcoil tank_p tank_n vdd 0 coil\n\n* start-up kick in place of noise\nikick tank_n tank_p pulse(0 4m 0 20p 20p 100p 1)"
        theta = ""
    else:
        parts = [f".include {ROOT / 'benches' / 'pll_behavioural.spice'}"]
        instance_tail = "pll_behavioural " + " ".join(f"{key}={value:.6g}" for key, value in top["params"].items())
        coil = ""
        theta = f" v(xtop.theta)={top['params']['theta0']:.3f}"
    lines = [
        "* haytank-clock loop",
        f".include {header}",
        f".include {netlist}",
        *parts,
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vlogic logic_vdd 0 {vdd}",
        "",
        "* reference through a 50 ohm source with 100 ps edges",
        f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay * 1e9:.6f}n {REF_EDGE * 1e12:.0f}p {REF_EDGE * 1e12:.0f}p "
        f"{width * 1e9:.9g}n {period * 1e9:.9g}n)",
        f"rref ref_source ref_in {SOURCE_OHMS}",
        "",
        "* logic outputs held at the preset codes, through a driver's resistance",
    ]
    for name, level in preset_levels(coarse, vdd, top.get("fine", PRESET_FINE)).items():
        lines.append(f"v{name} {name}_set 0 {level:.3f}")
        lines.append(f"r{name} {name}_set {name} 2k")
    lines += [
        f"vpump_en pump_en_set 0 pwl(0 0 {enable_ns:.3f}n 0 {enable_ns + 0.1:.3f}n {{vdd}})",
        "rpump_en pump_en_set pump_en 2k",
        "",
        "* IP, with the coil outside",
        "xtop ref_in out_p out_n tank_p tank_n coarse0 coarse1 coarse2",
        f"+ {fine}",
        f"+ force_mid pump_en above below in_window clk_logic clk_count vdd 0 {instance_tail}",
        coil,
        "",
        "* converter clock input and logic inputs",
        f"cout_p out_p 0 {OUTPUT_LOAD_FF:.0f}f",
        f"cout_n out_n 0 {OUTPUT_LOAD_FF:.0f}f",
    ]
    for name in ("above", "below", "in_window", "clk_logic", "clk_count"):
        lines.append(f"xload_{name} {name} 0 0 logic_vdd logic_vdd {name}_load sky130_fd_sc_hd__inv_1")
    lines += [
        "",
        f".ic v(xtop.vctrl)={vctrl:.5f} v({FILTER_ZERO_NODE})={vctrl:.5f}" + theta,
        ".options method=trap reltol=1e-3" + ("" if top.get("solver") == "sparse" else " klu"),
        f".save {SAVED}",
        f".tran 1p {stop_ns:.3f}n 0 5p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata loop.txt {SAVED}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Preset band

def nearest_band(table, target_hz):
    """Coarse code of {(coarse, vctrl): frequency} nearest the target; a tie goes to the lower code."""
    if not table:
        raise measure.MeasureError("no band was measured")
    return min(sorted(table), key=lambda key: abs(table[key] - target_hz))[0]


def band_points(bands, coarse):
    points = sorted((voltage, frequency) for (code, voltage), frequency in bands.items() if code == coarse)
    if len(points) < 3:
        raise measure.MeasureError(f"band {coarse} has {len(points)} points, not three or more")
    return np.array([voltage for voltage, _ in points]), np.array([frequency for _, frequency in points])


def slope_at(bands, coarse, vctrl):
    voltages, frequencies = band_points(bands, coarse)
    return float(np.interp(vctrl, voltages, np.gradient(frequencies, voltages)))


def behavioural_fit(bands, coarse, vctrl, load_farad):
    """Quadratic f(vctrl) of the preset band, about the preset voltage."""
    voltages, frequencies = band_points(bands, coarse)
    curvature, slope, centre = np.polyfit(voltages - vctrl, frequencies, 2)
    return {"vcentre": vctrl, "fcentre": centre, "slope": slope, "curvature": curvature,
            "cvctrl": load_farad, "theta0": 0.5}


def preset_band(header, netlist, folder, target_hz=TARGET_HZ):
    """Every code at mid-window picks the band, which is then measured across the window."""
    middle, middle_details = oscillator.band_runs(header, netlist, folder / "middle", (MIDDLE,), fine=PRESET_FINE)
    coarse = nearest_band(middle, target_hz)
    side, side_details = oscillator.band_runs(
        header, netlist, folder / "sides", SIDE_POINTS, fine=PRESET_FINE, coarses=(coarse,)
    )
    return {**middle, **side}, {**middle_details, **side_details}


def given_band(header, netlist, folder, coarse, fine):
    """One band at the given codes across the window."""
    return oscillator.band_runs(header, netlist, folder, oscillator.VCTRL_POINTS, fine=fine, coarses=(coarse,))


def model_calibration(header, netlist, folder, target_hz):
    """Codes on which the model's cold start locks, run on the plant that the model bench fits at this corner.

    The fine gates start at 0 V, as at power-up. The search alone with ideal
    counts is printed beside it, so a coarse correction in acquire shows.
    """
    from haytank import closed_loop, model, plant, vco_bench

    corner, vdd, temp = spice.corner()
    bench = model.Bench(header, netlist, folder, vdd, temp)
    bench.measure()
    gates, curve = bench.gates
    transitions = vco_bench.unit_transitions(folder / "slew", gates, curve, vdd)
    data = model.plant_data(bench, corner, transitions)
    plant_file = folder / "plant.json"
    plant_file.write_text(json.dumps(data, indent=1) + "\n")

    tuning = plant.Tuning(plant.load(plant_file))
    search_coarse = closed_loop.search(closed_loop.search_counts(tuning, target_hz, data["force_mid_v"]))
    result = closed_loop.cold_start(plant_file, folder / "cold_start", temp, target_hz)
    return {
        "search_coarse": search_coarse,
        "calibration_coarse": result["coarse"],
        "calibration_fine": result["fine"],
        "calibration_locked": int(bool(result["locked"])),
        "calibration_fail": int(bool(result["cal_fail"])),
        "calibration_lock_us": result["lock_time_s"] * 1e6,
    }


# Edge timing

def frequency_between(time, value, start, stop):
    """Mean frequency from the rising zero crossings inside [start, stop]."""
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise measure.MeasureError(f"only {edges.size} rising edges from {start:g} to {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_origin(edges, start):
    """Time at which the oscillator's phase, run back at its settled frequency, is zero.

    edges holds every rising crossing from the start of the run, so an edge's
    index is its cycle count. Only edges after start enter the fit.
    """
    edges = np.asarray(edges, dtype=float)
    counts = np.arange(edges.size)
    late = edges >= start
    if np.count_nonzero(late) < 4 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError(f"too few settled oscillator edges after {start:g} s")
    period, origin = np.polyfit(counts[late], edges[late], 1)
    if period <= 0:
        raise measure.MeasureError("oscillator edges are out of order")
    return float(origin), float(1 / period)


def moved_edge(edge, origin, frequency, new_frequency):
    """Time of the same oscillator cycle count when the whole run is at new_frequency."""
    if frequency <= 0 or new_frequency <= 0:
        raise measure.MeasureError("frequencies must be positive")
    return origin + (edge - origin) * frequency / new_frequency


def probe(header, netlist, folder, top, vdd, vctrl):
    """Short run with the pump off: fb timing, reference buffer delay and the open-loop frequency."""
    period = top.get("period", REFERENCE_PERIOD)
    enable = ENABLE_NS * 1e-9
    probe_delay = 1.0e-9
    stop_ns = ENABLE_NS + PROBE_TAIL_NS
    text = deck(header, netlist, top, vdd, vctrl, top["coarse"], probe_delay, stop_ns, stop_ns + 10)
    spice.run(text, folder, "probe")
    table = measure.read_table(folder / "loop.txt", ["time", "v(xtop.fb)", "v(xtop.ref)", "v(tank_p)", "v(tank_n)"])
    time = table["time"]
    fb = measure.crossings(time, table["v(xtop.fb)"], vdd / 2)
    fb = fb[fb > enable]
    ref = measure.crossings(time, table["v(xtop.ref)"], vdd / 2)
    if fb.size == 0 or ref.size < 4:
        raise measure.MeasureError("no fb or ref edges in the probe run")
    result = {"fb": fb[0], "buffer_delay": (ref[-1] - probe_delay - REF_EDGE / 2) % period}
    if top["name"] == "pll_top":
        tank = table["v(tank_p)"] - table["v(tank_n)"]
        edges = measure.crossings(time, tank, 0.0, "rise")
        result["origin"], result["frequency"] = phase_origin(edges, enable - FREQUENCY_SPAN_NS * 1e-9)
    return result


def reference_delay(fb_edge, buffer_delay, period=REFERENCE_PERIOD, phase_error=PHASE_ERROR):
    """Source delay that puts the reference phase_error behind fb at the PFD, two periods late.

    The reference starts two periods late so the detector's first edge is
    always fb's. It never starts in the state that reads a 400 ps lead as a
    3.6 ns lag.
    """
    return (fb_edge - phase_error - buffer_delay - REF_EDGE / 2) % period + 2 * period


# Phase error and its figures

def phase_record(ref_edges, fb_edges):
    """fb minus ref at every ref edge, nearest fb edge; a slip while acquiring is kept, not failed."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise measure.MeasureError("no edges to pair")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return fb_edges[nearest] - ref_edges


def error_trend(record, cycles=LAST_CYCLES):
    """Peak |error| over the last cycles and over the cycles before them."""
    record = np.asarray(record, dtype=float)
    if record.size < 2 * cycles:
        raise measure.MeasureError(f"record of {record.size} cycles is shorter than {2 * cycles}")
    return measure.peak_magnitude(record[-cycles:]), measure.peak_magnitude(record[-2 * cycles:-cycles])


def error_drift(record, cycles=LAST_CYCLES):
    """Mean error over the last cycles less the mean over the cycles before; near zero once settled."""
    record = np.asarray(record, dtype=float)
    if record.size < 2 * cycles or not np.all(np.isfinite(record[-2 * cycles:])):
        raise measure.MeasureError(f"record of {record.size} cycles is shorter than {2 * cycles} or not finite")
    return float(np.mean(record[-cycles:]) - np.mean(record[-2 * cycles:-cycles]))


def loop_spur(time, vctrl, kvco, cycles=LAST_CYCLES, reference_hz=REFERENCE_HZ):
    """Reference tone on vctrl over the last whole cycles and its sideband, by pump_bench's narrowband FM rule."""
    start = time[-1] - (cycles + 0.5) / reference_hz
    amplitude = pump_bench.tone_amplitude(time, vctrl, reference_hz, start, cycles)
    return amplitude, pump_bench.reference_spur_dbc(kvco, amplitude, reference_hz)


def model_error_pct(model, transistors, step=PHASE_ERROR):
    """Largest difference of two phase-error records, as a share of the step."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.ndim != 1 or model.size == 0:
        raise measure.MeasureError("records must be equal, non-empty lists")
    if step == 0:
        raise measure.MeasureError("a zero step has no share")
    return 100 * measure.peak_magnitude(model - transistors) / abs(step)


def model_plant(parameters, bands, coarse, vctrl, frequency, corner, vdd, temp):
    """Plant data for the model's step: the measured loop, with the band through the run's own frequency.

    The preset band is a line of the model's Kvco through the open-loop
    frequency that the transistor run shows ahead of enable, so both start at
    the same frequency. The other codes are their mid-window points.
    """
    kvco = parameters["kvco_hz_v"]
    drawn = parameters["c2_f"] - parameters["vctrl_load_f"]
    if kvco <= 0 or drawn <= 0:
        raise measure.MeasureError("the model's Kvco or drawn C2 is not positive")
    key = str(int(round(temp)))
    codes = {str(code): [[voltage, value]] for (code, voltage), value in bands.items() if voltage == MIDDLE}
    codes[str(coarse)] = [[end, frequency + kvco * (end - vctrl)] for end in oscillator.WINDOW]
    return {
        "source": f"loop bench at the {corner} corner",
        "corner": corner,
        "vdd": vdd,
        "corner_temp": temp,
        "reference_hz": REFERENCE_HZ,
        "divide": 16,
        "bands": {key: codes},
        "fine_step_hz": {key: 0.0},
        "fine_transition_s": {"on": FINE_TRANSITION_S, "off": FINE_TRANSITION_S},
        "icp_a": parameters["icp_a"],
        "icp_mismatch": parameters.get("icp_mismatch", 0.0),
        "compliance_v": [0.0, vdd],
        "filter": {"r_ohm": parameters["r_ohm"], "c1_f": parameters["c1_f"], "c2_f": drawn},
        "vctrl_load_f": parameters["vctrl_load_f"],
        "window_v": list(WINDOW_V),
        "hysteresis_v": HYSTERESIS_V,
        "force_mid_v": vdd / 2,
        "lock_window_s": LOCK_WINDOW_S,
    }


# Runs

def lock_figures(table, vdd, cycles, period=REFERENCE_PERIOD):
    """Phase-error figures of a whole run, with the ref edges after enable and their record."""
    time = table["time"]
    enable = ENABLE_NS * 1e-9
    ref = measure.crossings(time, table["v(xtop.ref)"], vdd / 2)
    fb = measure.crossings(time, table["v(xtop.fb)"], vdd / 2)
    # A last ref edge whose fb partner falls after the run's end would pair a period off
    ref = ref[(ref > enable) & (ref < time[-1] - period / 2)]
    if ref.size < cycles:
        raise measure.MeasureError(f"only {ref.size} reference cycles after enable, not {cycles}")
    record = phase_record(ref, fb)
    last = measure.phase_errors(ref[-LAST_CYCLES:], fb)
    start, stop = ref[-LAST_CYCLES - 1], time[-1]
    figures = {
        "initial_error_ps": record[0] * 1e12,
        "static_offset_ps": np.mean(last) * 1e12,
        "vctrl_final_v": measure.mean_over(time, table["v(xtop.vctrl)"], start, stop),
        "in_window_final": int(table["v(in_window)"][-1] > vdd / 2),
        "lock_error_ps": measure.peak_magnitude(last) * 1e12,
        "lock_error_before_ps": error_trend(record)[1] * 1e12,
        "lock_drift_ps": error_drift(record) * 1e12,
        "power_mw": measure.supply_power(time, table["i(vdd)"], vdd, start, stop) * 1e3,
    }
    return figures, ref, record


def transistor_figures(table, bands, coarse, vctrl_final, reference_hz=REFERENCE_HZ):
    """Open-loop frequency ahead of enable, and the spur from vctrl's tone with the band's slope in lock."""
    time = table["time"]
    enable = ENABLE_NS * 1e-9
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    kvco = slope_at(bands, coarse, vctrl_final)
    tone, spur = loop_spur(time, table["v(xtop.vctrl)"], kvco, reference_hz=reference_hz)
    return {
        "open_loop_ghz": frequency_between(time, tank, enable - FREQUENCY_SPAN_NS * 1e-9, enable) / 1e9,
        "kvco_mhz_v": kvco / 1e6,
        "vctrl_tone_mv": tone * 1e3,
        "spur_loop_dbc": spur,
    }


def model_comparison(parameters, bands, coarse, table, record, conditions):
    """The model's record from the transistor run's start: its phase error, vctrl and open-loop frequency."""
    from haytank import plant

    corner, vdd, temp = conditions
    time = table["time"]
    enable = ENABLE_NS * 1e-9
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    running = frequency_between(time, tank, enable - FREQUENCY_SPAN_NS * 1e-9, enable)
    held = float(np.interp(enable, time, table["v(xtop.vctrl)"]))
    data = model_plant(parameters, bands, coarse, held, running, corner, vdd, temp)
    model = plant.phase_step(data, coarse, PRESET_FINE, held, temp, record[0], len(record))
    figures = {
        "model_kvco_mhz_v": parameters["kvco_hz_v"] / 1e6,
        "model_icp_ua": parameters["icp_a"] * 1e6,
        "model_c2_pf": parameters["c2_f"] * 1e12,
        "model_error_ps": measure.peak_magnitude(model - record) * 1e12,
    }
    return figures, model



def loop_run(header, netlist, folder, top, vdd, vctrl, ref_delay, cycles):
    stop_ns = ENABLE_NS + (cycles + 1) * top.get("period", REFERENCE_PERIOD) * 1e9
    spice.run(deck(header, netlist, top, vdd, vctrl, top["coarse"], ref_delay, stop_ns, ENABLE_NS), folder, "loop")
    return measure.read_table(folder / "loop.txt", ["time", "v(xtop.ref)", "v(xtop.fb)", "v(xtop.vctrl)", "i(vdd)"])


def model_parameters(header, netlist, folder, coarse, vctrl):
    from haytank import model

    return model.loop_parameters(header, netlist, folder, coarse, vctrl, fine=PRESET_FINE)


def main(vctrl_offset=0.0, cycles=RUN_CYCLES, behavioural=False, reference_hz=REFERENCE_HZ, codes=None):
    """codes is None for the preset band, "model" for the model's calibration at this corner, or (coarse, fine)."""
    header, netlist, folder = spice.signoff_inputs()
    corner, vdd, temp = spice.corner()
    target = DIVIDE * reference_hz
    period = 1 / reference_hz
    ranged = codes is not None or reference_hz != REFERENCE_HZ
    figures = {}

    # Codes from the model's calibration, printed at once so a failed one is on record
    if codes == "model":
        calibration = model_calibration(header, netlist, folder / "calibration", target)
        for name, value in calibration.items():
            print(f"{name} = {value:.6g}", flush=True)
        if not calibration["calibration_locked"] or calibration["calibration_fail"]:
            raise measure.MeasureError(
                f"the model's calibration gives no code for {target / 1e9:g} GHz at the {corner} corner"
            )
        codes = (calibration["calibration_coarse"], calibration["calibration_fine"])

    # Preset band at this corner
    if codes is None:
        bands, details = preset_band(header, netlist, folder / "bands", target)
        coarse, vctrl = oscillator.preset(bands, target)
        fine = PRESET_FINE
    else:
        coarse, fine = codes
        bands, details = given_band(header, netlist, folder / "bands", coarse, fine)
        vctrl = oscillator.preset(bands, target)[1]
    if ranged:
        figures["reference_mhz"] = reference_hz / 1e6
        figures["preset_fine"] = fine
    figures["preset_coarse"] = coarse
    figures["preset_vctrl_v"] = vctrl

    if behavioural:
        points = sorted((voltage, result["vctrl_cap"]) for (code, voltage), result in details.items() if code == coarse)
        load = float(np.interp(vctrl, [voltage for voltage, _ in points], [cap for _, cap in points]))
        figures["vctrl_load_ff"] = load * 1e15
        top = {"name": "pll_behavioural", "coarse": coarse, "fine": fine, "period": period,
               "params": behavioural_fit(bands, coarse, vctrl, load)}
        cycles = BEHAVIOURAL_CYCLES
    else:
        top = {"name": "pll_top", "coarse": coarse, "fine": fine, "period": period}
    if ranged:
        # At the fast corner with coarse 3 and 0.833 V the whole deck's operating
        # point fails every stepping method under KLU, and ngspice's transient
        # op fallback ran 28 CPU-minutes without ending. The sparse solver finds
        # it by source stepping, so runs away from the signoff preset use it.
        top["solver"] = "sparse"

    # Probe with the pump off, then trim vctrl and move fb's edge to match
    found = probe(header, netlist, folder / "probe", top, vdd, vctrl)
    fb_edge = found["fb"]
    if not behavioural:
        figures["probe_ghz"] = found["frequency"] / 1e9
        trim = (target - found["frequency"]) / slope_at(bands, coarse, vctrl)
        lock_vctrl = float(np.clip(vctrl + trim, *oscillator.WINDOW))
        vctrl = lock_vctrl + vctrl_offset
        expected = target + slope_at(bands, coarse, lock_vctrl) * vctrl_offset
        fb_edge = moved_edge(fb_edge, found["origin"], found["frequency"], expected)
    figures["start_vctrl_v"] = vctrl
    ref_delay = reference_delay(fb_edge, found["buffer_delay"], period)
    figures["cpu_setup_min"] = spice.cpu_minutes()

    # Whole run, with the model's parameters measured beside it at the signoff preset only
    with ThreadPoolExecutor(max_workers=1) as pool:
        job = None if behavioural or ranged else pool.submit(
            model_parameters, header, netlist, folder / "parameters", coarse, lock_vctrl
        )
        table = loop_run(header, netlist, folder / "loop", top, vdd, vctrl, ref_delay, cycles)
        parameters = job.result() if job else None

    lock, ref, record = lock_figures(table, vdd, cycles, period)
    if behavioural:
        # the behavioural oscillator and divider draw no supply current
        del lock["power_mw"]
    figures.update(lock)
    columns = [ref, record]
    if not behavioural:
        figures.update(transistor_figures(table, bands, coarse, lock["vctrl_final_v"], reference_hz))
    if parameters is not None:
        comparison, model = model_comparison(parameters, bands, coarse, table, record, (corner, vdd, temp))
        figures.update(comparison)
        if vctrl_offset == 0:
            figures["model_error_pct"] = model_error_pct(model, record)
        columns.append(model)

    header_line = f"{corner}: reference edge (s), fb minus ref at the PFD inputs (s)"
    if len(columns) == 3:
        header_line += ", model (s)"
    np.savetxt(folder / "phase_error.txt", np.column_stack(columns), header=header_line)

    spice.print_figures(figures)
    return 0


def options(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m haytank.loop_bench")
    parser.add_argument("--vctrl-offset", type=float, default=0.0, help="start vctrl this far from the lock point (V)")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="reference cycles after the pump is enabled")
    parser.add_argument("--reference-mhz", type=float, default=REFERENCE_HZ / 1e6,
                        help="reference frequency; the oscillator's target is 16 times it")
    parser.add_argument("--codes-from-model", action="store_true",
                        help="start from the codes of the model's calibration at this corner")
    parser.add_argument("--coarse", type=int, help="coarse code to start from, with --fine")
    parser.add_argument("--fine", type=int, help="fine units on to start from, with --coarse")
    parsed = parser.parse_args(list(arguments))
    if parsed.cycles < 2 * LAST_CYCLES:
        parser.error(f"--cycles must be at least {2 * LAST_CYCLES}")
    if not parsed.reference_mhz > 0:
        parser.error("--reference-mhz must be positive")
    if (parsed.coarse is None) != (parsed.fine is None):
        parser.error("--coarse and --fine go together")
    if parsed.coarse is not None and parsed.codes_from_model:
        parser.error("--codes-from-model and --coarse/--fine exclude each other")
    if parsed.coarse is not None and not (0 <= parsed.coarse < 8 and 0 <= parsed.fine <= 16):
        parser.error("--coarse must be 0 to 7 and --fine 0 to 16")
    codes = "model" if parsed.codes_from_model else None
    if parsed.coarse is not None:
        codes = (parsed.coarse, parsed.fine)
    return {"vctrl_offset": parsed.vctrl_offset, "cycles": parsed.cycles,
            "reference_hz": parsed.reference_mhz * 1e6, "codes": codes}


def entry(arguments=(), behavioural=False):
    chosen = options(arguments)
    try:
        sys.exit(main(behavioural=behavioural, **chosen))
    except (RuntimeError, OSError, ValueError, KeyError, ImportError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry(sys.argv[1:])
