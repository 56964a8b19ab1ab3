"""Closed loop from preset codes with fb 400 ps ahead of the reference, on transistors or with the behavioural oscillator."""

import resource
import sys
from pathlib import Path

import numpy as np

from haytank import measure, spice, oscillator

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_PERIOD = 4e-9
TARGET_HZ = 4.0e9
RUN_NS = 600.0
ENABLE_NS = 30.0
PHASE_ERROR = -400e-12
LAST_CYCLES = 20
WINDOW_POINTS = (0.45, 0.675, 0.9, 1.125, 1.35)
PRESET_FINE = 8
SOURCE_OHMS = 50.0
OUTPUT_LOAD_FF = 150.0
REF_EDGE = 100e-12
FILTER_ZERO_NODE = "xtop.xfilter.c1_top"


def preset_levels(coarse, vdd):
    levels = {f"coarse{bit}": (coarse >> bit) & 1 for bit in range(3)}
    levels.update({f"fine{index}": int(index < PRESET_FINE) for index in range(16)})
    levels["force_mid"] = 0
    return {name: vdd * bit for name, bit in levels.items()}


def deck(header, netlist, top, vdd, vctrl, coarse, ref_delay, stop_ns, enable_ns):
    """The corner's whole deck around pll_top (transistor) or pll_behavioural."""
    fine = " ".join(f"fine{index}" for index in range(16))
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
        f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay * 1e9:.6f}n {REF_EDGE * 1e12:.0f}p {REF_EDGE * 1e12:.0f}p 1.9n 4n)",
        f"rref ref_source ref_in {SOURCE_OHMS}",
        "",
        "* logic outputs held at the preset codes, through a driver's resistance",
    ]
    for name, level in preset_levels(coarse, vdd).items():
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
        ".options method=trap reltol=1e-3 klu",
        f".tran 1p {stop_ns:.3f}n 0 5p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata loop.txt v(xtop.ref) v(xtop.fb) v(xtop.vctrl) i(vdd) v(tank_p) v(tank_n) v(in_window)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slope_at(bands, coarse, vctrl):
    points = sorted((voltage, frequency) for (code, voltage), frequency in bands.items() if code == coarse)
    voltages = np.array([voltage for voltage, _ in points])
    frequencies = np.array([frequency for _, frequency in points])
    return float(np.interp(vctrl, voltages, np.gradient(frequencies, voltages)))


def behavioural_fit(bands, coarse, vctrl, load_farad):
    """Quadratic f(vctrl) of the preset band, about the preset voltage."""
    points = sorted((voltage, frequency) for (code, voltage), frequency in bands.items() if code == coarse)
    voltages = np.array([voltage for voltage, _ in points]) - vctrl
    frequencies = np.array([frequency for _, frequency in points])
    curvature, slope, centre = np.polyfit(voltages, frequencies, 2)
    return {"vcentre": vctrl, "fcentre": centre, "slope": slope, "curvature": curvature,
            "cvctrl": load_farad, "theta0": 0.5}


def run_loop(top, header, netlist, folder, vdd, vctrl, slope, trim):
    """Trim runs with the pump off, then the whole run; returns the run's table."""
    enable = ENABLE_NS * 1e-9
    probe_delay = 1.0e-9
    for attempt in range(2 if trim else 1):
        text = deck(header, netlist, top, vdd, vctrl, top["coarse"], probe_delay, ENABLE_NS + 12, ENABLE_NS + 20)
        spice.run(text, folder / f"trim{attempt}", "trim")
        table = measure.read_table(folder / f"trim{attempt}" / "loop.txt", ["time", "v(xtop.fb)", "v(xtop.ref)"])
        if trim:
            tank = table["v(tank_p)"] - table["v(tank_n)"]
            frequency = measure.frequency(table["time"], tank, 0.0, start=enable - 15e-9)
            print(f"open_loop_ghz_{attempt} = {frequency / 1e9:.5f}")
            if attempt == 0:
                vctrl = float(np.clip(vctrl + (TARGET_HZ - frequency) / slope, 0.45, 1.35))

    # fb leads the reference by 400 ps at the PFD after enable. The reference
    # starts two periods late, so the detector's first edge is always fb's and it
    # never starts in the state that reads a 400 ps lead as a 3.6 ns lag.
    fb = measure.crossings(table["time"], table["v(xtop.fb)"], vdd / 2)
    fb = fb[fb > enable]
    ref = measure.crossings(table["time"], table["v(xtop.ref)"], vdd / 2)
    if fb.size == 0 or ref.size < 4:
        raise measure.MeasureError("no fb or ref edges in the trim run")
    buffer_delay = (ref[-1] - probe_delay - REF_EDGE / 2) % REFERENCE_PERIOD
    ref_delay = (fb[0] - PHASE_ERROR - buffer_delay - REF_EDGE / 2) % REFERENCE_PERIOD + 2 * REFERENCE_PERIOD

    text = deck(header, netlist, top, vdd, vctrl, top["coarse"], ref_delay, RUN_NS, ENABLE_NS)
    spice.run(text, folder / "loop", "loop")
    table = measure.read_table(folder / "loop" / "loop.txt", ["time", "v(xtop.ref)", "v(xtop.fb)", "i(vdd)"])
    return table, vctrl


def report(table, vdd, folder, corner):
    time = table["time"]
    ref = measure.crossings(time, table["v(xtop.ref)"], vdd / 2)
    fb = measure.crossings(time, table["v(xtop.fb)"], vdd / 2)
    ref = ref[ref > ENABLE_NS * 1e-9]
    if ref.size < LAST_CYCLES + 2:
        raise measure.MeasureError(f"only {ref.size} reference cycles after enable")

    # A slip during acquisition is not the row's business; the last 20
    # cycles must pair cleanly, and the whole record is kept for the plot.
    last = measure.phase_errors(ref[-LAST_CYCLES:], fb)
    record = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    start, stop = ref[-LAST_CYCLES - 1], time[-1]
    print(f"initial_error_ps = {record[0] * 1e12:.2f}")
    print(f"static_offset_ps = {np.mean(last) * 1e12:.2f}")
    print(f"vctrl_final_v = {measure.mean_over(time, table['v(xtop.vctrl)'], start, stop):.4f}")
    print(f"in_window_final = {int(table['v(in_window)'][-1] > vdd / 2)}")
    np.savetxt(folder / "phase_error.txt", np.column_stack((ref, record)),
               header=f"{corner}: reference edge (s), fb minus ref at the PFD inputs (s)")
    return measure.peak_magnitude(last), measure.supply_power(time, table["i(vdd)"], vdd, start, stop)


def main(behavioural=False):
    header, netlist, folder = spice.signoff_inputs()
    corner, vdd, _ = spice.corner()

    # Preset from the oscillator's own bands at this corner
    bands, details = oscillator.band_runs(header, netlist, folder / "bands", WINDOW_POINTS, fine=PRESET_FINE)
    coarse, vctrl = oscillator.preset(bands)
    slope = slope_at(bands, coarse, vctrl)
    print(f"preset_coarse = {coarse}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_v = {slope / 1e6:.1f}")

    if behavioural:
        points = sorted((voltage, result["vctrl_cap"]) for (code, voltage), result in details.items() if code == coarse)
        load = float(np.interp(vctrl, [voltage for voltage, _ in points], [cap for _, cap in points]))
        print(f"vctrl_load_ff = {load * 1e15:.1f}")
        params = behavioural_fit(bands, coarse, vctrl, load)
        top = {"name": "pll_behavioural", "coarse": coarse, "params": params}
    else:
        top = {"name": "pll_top", "coarse": coarse}
    table, vctrl = run_loop(top, header, netlist, folder, vdd, vctrl, slope, trim=not behavioural)
    error, power = report(table, vdd, folder, corner)
    print(f"lock_error_ps = {error * 1e12:.2f}")
    if not behavioural:
        print(f"power_mw = {power * 1e3:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    return 0


def entry(behavioural=False):
    try:
        sys.exit(main(behavioural))
    except (spice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry()
