"""Transistor loop deck around pll_top or pll_behavioural, with its preset band, probe run and lock figures."""

from pathlib import Path

import numpy as np

from haytank import measure, oscillator, spice

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 4.0e9
ENABLE_NS = 15.0
PHASE_ERROR = -400e-12
LAST_CYCLES = 20
PRESET_FINE = 8
SOURCE_OHMS = 50.0
OUTPUT_LOAD_FF = 150.0
REF_EDGE = 100e-12
FILTER_ZERO_NODE = "xtop.xfilter.c1_top"

# halfbuf's own supply, measured apart from vdd
HALF_SUPPLY = "i(vhalf)"

# Only these are kept. The whole deck's 2500 vectors over a run would take 1.5 GB.
SAVED = f"v(xtop.ref) v(xtop.fb) v(xtop.vctrl) i(vdd) {HALF_SUPPLY} v(tank_p) v(tank_n) v(in_window)"

# preset band: every code at mid-window, then the nearest one across the window
MIDDLE = 0.9
SIDE_POINTS = tuple(voltage for voltage in oscillator.VCTRL_POINTS if voltage != MIDDLE)

# The band runs read a 2.1 ns window from 2 ns on KLU, as the pump bench's
# Kvco does. The probe trims vctrl from its own frequency, so the band sets
# only the code, the start of the trim and the slope.
BAND_SETTLE = 2e-9
BAND_STOP = BAND_SETTLE + 2.1e-9

# probe run with the pump off, and the open-loop frequency ahead of enable
PROBE_TAIL_NS = 5.0
FREQUENCY_SPAN_NS = 10.0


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
        "vhalf vdd_half 0 {vdd}",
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
        "* half-rate output on from the start, the heavier load",
        "vhalf_en half_en_set 0 {vdd}",
        "rhalf_en half_en_set half_en 2k",
        "",
        "* IP, with the coil outside",
        "xtop ref_in out_p out_n out_half_p out_half_n tank_p tank_n coarse0 coarse1 coarse2",
        f"+ {fine}",
        f"+ force_mid pump_en half_en above below in_window clk_logic clk_count vdd vdd_half 0 {instance_tail}",
        coil,
        "",
        "* both converters' clock inputs and the logic inputs",
        f"cout_p out_p 0 {OUTPUT_LOAD_FF:.0f}f",
        f"cout_n out_n 0 {OUTPUT_LOAD_FF:.0f}f",
        f"cout_half_p out_half_p 0 {OUTPUT_LOAD_FF:.0f}f",
        f"cout_half_n out_half_n 0 {OUTPUT_LOAD_FF:.0f}f",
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

def band_points(bands, coarse):
    points = sorted((voltage, frequency) for (code, voltage), frequency in bands.items() if code == coarse)
    if len(points) < 3:
        raise measure.MeasureError(f"band {coarse} has {len(points)} points, not three or more")
    return np.array([voltage for voltage, _ in points]), np.array([frequency for _, frequency in points])


def slope_at(bands, coarse, vctrl):
    voltages, frequencies = band_points(bands, coarse)
    return float(np.interp(vctrl, voltages, np.gradient(frequencies, voltages)))


def preset_band(header, netlist, folder, target_hz=TARGET_HZ):
    """Bisection over the codes at mid-window picks the band, which is then measured across the window, in one
    ngspice process."""
    return oscillator.preset_band_runs(
        header, netlist, folder, target_hz, SIDE_POINTS, MIDDLE, BAND_SETTLE, BAND_STOP, solver="klu", fine=PRESET_FINE
    )


# Edge timing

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


# Phase error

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


# Lock figures

def supply_powers(table, vdd, start, stop):
    """Power of both supplies over [start, stop], that less halfbuf's own, and halfbuf's own, in W."""
    for column in ("i(vdd)", HALF_SUPPLY):
        if column not in table:
            raise measure.MeasureError(f"the run has no {column}")
    rest = measure.supply_power(table["time"], table["i(vdd)"], vdd, start, stop)
    half = measure.supply_power(table["time"], table[HALF_SUPPLY], vdd, start, stop)
    return rest + half, rest, half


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
    power, half_off, half = supply_powers(table, vdd, start, stop)
    figures = {
        "initial_error_ps": record[0] * 1e12,
        "static_offset_ps": np.mean(last) * 1e12,
        "vctrl_final_v": measure.mean_over(time, table["v(xtop.vctrl)"], start, stop),
        "in_window_final": int(table["v(in_window)"][-1] > vdd / 2),
        "lock_error_ps": measure.peak_magnitude(last) * 1e12,
        "lock_error_before_ps": error_trend(record)[1] * 1e12,
        "lock_drift_ps": error_drift(record) * 1e12,
        "power_mw": power * 1e3,
        "power_half_off_mw": half_off * 1e3,
        "power_half_mw": half * 1e3,
    }
    return figures, ref, record
