"""Closed loop from preset codes with fb 400 ps ahead of the reference, on transistors or behavioural."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from haytank import blocks, measure, oscillator, spice
from haytank.loop_deck import (
    ENABLE_NS, FREQUENCY_SPAN_NS, HALF_SUPPLY, LAST_CYCLES, MIDDLE, PHASE_ERROR, PRESET_FINE, REFERENCE_HZ,
    REFERENCE_PERIOD,
    band_points, deck, lock_figures, moved_edge, preset_band, probe, reference_delay, slope_at,
)

DIVIDE = 16

# Cycles after enable. A 400 ps step overshoots near cycle 45 and its tail
# has mostly gone by cycle 85, and the row judges 20 more.
SETTLE_CYCLES = 85
RUN_CYCLES = SETTLE_CYCLES + LAST_CYCLES
BEHAVIOURAL_CYCLES = 142

# plant fields that a phase step at fine 8 never reads, from the architecture
WINDOW_V = (0.6, 1.2)
HYSTERESIS_V = 0.015
LOCK_WINDOW_S = 150e-12
FINE_TRANSITION_S = 2e-6


def behavioural_fit(bands, coarse, vctrl, load_farad):
    """Quadratic f(vctrl) of the preset band, about the preset voltage."""
    voltages, frequencies = band_points(bands, coarse)
    curvature, slope, centre = np.polyfit(voltages - vctrl, frequencies, 2)
    return {"vcentre": vctrl, "fcentre": centre, "slope": slope, "curvature": curvature,
            "cvctrl": load_farad, "theta0": 0.5}


def given_band(header, netlist, folder, coarse, fine):
    """One band at the given codes across the window."""
    return oscillator.band_runs(header, netlist, folder, oscillator.VCTRL_POINTS, fine=fine, coarses=(coarse,))


def model_calibration(header, netlist, folder, target_hz):
    """Codes on which the model's cold start locks, run on the plant that the model bench fits at this corner.

    The fine gates start at 0 V, as at power-up. The search alone with ideal
    counts is printed beside it, so a coarse correction in acquire shows.
    """
    from haytank import closed_loop, plant

    corner, vdd, temp = spice.corner()
    bench = blocks.Bench(header, netlist, folder, vdd, temp)
    bench.measure()
    gates, curve = bench.gates
    transitions = oscillator.unit_transitions(folder / "slew", gates, curve, vdd)
    data = blocks.plant_data(bench, corner, transitions)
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


# Figures of a run

def frequency_between(time, value, start, stop):
    """Mean frequency from the rising zero crossings inside [start, stop]."""
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise measure.MeasureError(f"only {edges.size} rising edges from {start:g} to {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def loop_spur(time, vctrl, kvco, cycles=LAST_CYCLES, reference_hz=REFERENCE_HZ):
    """Reference tone on vctrl over the last whole cycles and its sideband, by the narrowband FM rule."""
    start = time[-1] - (cycles + 0.5) / reference_hz
    amplitude = measure.tone_amplitude(time, vctrl, reference_hz, start, cycles)
    return amplitude, measure.reference_spur_dbc(kvco, amplitude, reference_hz)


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
    the same frequency. The other codes that the band search ran are their
    mid-window points.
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
        "phase_step_only": True,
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


# Runs

def loop_run(header, netlist, folder, top, vdd, vctrl, ref_delay, cycles):
    stop_ns = ENABLE_NS + (cycles + 1) * top.get("period", REFERENCE_PERIOD) * 1e9
    spice.run(deck(header, netlist, top, vdd, vctrl, top["coarse"], ref_delay, stop_ns, ENABLE_NS), folder, "loop")
    names = ["time", "v(xtop.ref)", "v(xtop.fb)", "v(xtop.vctrl)", "i(vdd)", HALF_SUPPLY]
    return measure.read_table(folder / "loop.txt", names)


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
            blocks.loop_parameters, header, netlist, folder / "parameters", coarse, lock_vctrl, fine=PRESET_FINE
        )
        table = loop_run(header, netlist, folder / "loop", top, vdd, vctrl, ref_delay, cycles)
        parameters = job.result() if job else None

    lock, ref, record = lock_figures(table, vdd, cycles, period)
    if behavioural:
        # the behavioural oscillator and divider draw no supply current
        for name in ("power_mw", "power_half_off_mw", "power_half_mw"):
            del lock[name]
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
