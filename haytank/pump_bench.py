"""Detector, pump and loop filter bench."""

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from haytank import measure, spice, oscillator

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
WINDOW_LOW = 0.45
WINDOW_HIGH = 1.35
WINDOW_STEP = 0.05
MID_WINDOW = 0.9
SETTLE_CYCLES = 30
RIPPLE_CYCLES = 50
ALIGN_CYCLES = 30
ENABLE_CYCLES = 20
REFERENCE_DELAY = 2e-9
MAX_STEP = 10e-12
RESISTOR_PROBE_HZ = 100e6

# Stand-in for the oscillator's varactor load on vctrl. Together with the
# drawn C2 it makes up the 1.0 pF on vctrl, so it moves with the C2 line of
# the loop filter.
VARACTOR_LOAD = "w=17.2 l=17.2"

LOADS = """
* consumer diodes on the unused bias outputs
Xvco_diode ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcml_diode ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbuf_diode ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""


class BenchError(RuntimeError):
    pass


def mismatch_pct(up, down):
    """Largest |up - down| as a share of their mean, in percent."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise measure.MeasureError("up and down currents must be equal, non-empty arrays")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise measure.MeasureError("a current is not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("pump currents must be positive")
    return float(np.max(np.abs(up - down) / (0.5 * (up + down))) * 100)


def pulse_widths(time, value, level, start=0.0):
    """Width of each whole high pulse that starts after start."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise measure.MeasureError(f"no whole pulse after {start:g} s")
    return np.array(widths)


def uniform(time, value, start, stop, points):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(value)):
        raise measure.MeasureError("waveform holds a non-finite value")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def periodic_part(time, value, frequency, start, cycles):
    """Samples over whole cycles less the drift from the first cycle's mean to the last one's."""
    if cycles < 2:
        raise measure.MeasureError("at least two whole cycles are needed")
    points = 64 * cycles
    grid, samples = uniform(time, value, start, start + cycles / frequency, points)
    first = samples[:64].mean()
    last = samples[-64:].mean()
    slope = (last - first) * frequency / (cycles - 1)
    return grid, samples - slope * (grid - start)


def ripple_peak_to_peak(time, value, frequency, start, cycles):
    """Peak-to-peak over whole cycles, drift taken out."""
    _, residue = periodic_part(time, value, frequency, start, cycles)
    return float(residue.max() - residue.min())


def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the tone at frequency over whole cycles, drift taken out."""
    grid, residue = periodic_part(time, value, frequency, start, cycles)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.mean(residue * phasor)))


def reference_spur_dbc(kvco_hz_per_volt, amplitude_volt, reference_hz=REFERENCE_HZ):
    """Narrowband FM sideband of a sinusoidal vctrl ripple at the reference frequency."""
    if kvco_hz_per_volt <= 0 or amplitude_volt <= 0 or reference_hz <= 0:
        raise measure.MeasureError("gain, ripple and reference must be positive")
    return 20 * math.log10(kvco_hz_per_volt * amplitude_volt / (2 * reference_hz))


def preamble(header, netlist, title):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def static_deck(header, netlist, folder, vdd):
    return preamble(header, netlist, "pump bench: mismatch and filter resistance") + f"""
Vdd vdd 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf vdd 0 bias
{LOADS}
* pump with one direction held on, vctrl from the bench
Vup up 0 {vdd}
Vup_b up_b 0 0
Vdn dn 0 0
Vdn_b dn_b 0 {vdd}
Vforce force_mid 0 0
Venable pump_en 0 {vdd}
Vctrl vctrl 0 {MID_WINDOW}
Xpump up up_b dn dn_b vctrl ibias_pump force_mid pump_en vdd 0 pump

* filter probe
Vprobe probe 0 dc {MID_WINDOW} ac 1
Xfilter probe 0 loop_filter

.control
set wr_singlescale
set wr_vecnames
dc Vctrl {WINDOW_LOW} {WINDOW_HIGH} {WINDOW_STEP}
let current = i(Vctrl)
wrdata {folder}/up.txt v(vctrl) current
alter Vup dc = 0
alter Vup_b dc = {vdd}
alter Vdn dc = {vdd}
alter Vdn_b dc = 0
dc Vctrl {WINDOW_LOW} {WINDOW_HIGH} {WINDOW_STEP}
let current = i(Vctrl)
wrdata {folder}/down.txt v(vctrl) current
ac lin 1 {RESISTOR_PROBE_HZ:g} {RESISTOR_PROBE_HZ:g}
let conductance = real(-i(Vprobe))
print conductance
.endc
.end
"""


def clock_sources(vdd, fb_delay):
    half = PERIOD / 2 - 100e-12
    return f"""
* reference through 50 ohm with 100 ps edges
Vref ref_source 0 pulse(0 {vdd} {REFERENCE_DELAY:g} 100p 100p {half:g} {PERIOD:g})
Rref ref_source ref_in 50
Xrefbuf ref_in ref vdd_refbuf 0 refbuf
* TSPC clock input on ref, two 0.84 um gates of each type
Xref_load_n ref_load ref 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xref_load_p ref_load ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* fb from the TSPC output inverter, driven through 500 ohm
Vfb fb_source 0 pulse({vdd} 0 {fb_delay:.6g} 100p 100p {half:g} {PERIOD:g})
Rfb fb_source fb_gate 500
Xfb_n fb fb_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xfb_p fb fb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* output wire, as estimated in the divider
Cfb fb 0 4f

Xpfd ref fb up up_b dn dn_b vdd_pfd 0 pfd
* lock flop inputs, inverter stand-ins
Xup_load_n up_load up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_load_p up_load up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_load_n dn_load dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_load_p dn_load dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
"""


def align_deck(header, netlist, vdd):
    # The reference buffer's self-bias takes about 100 ns to settle, so the
    # edges are compared late in the run. The pump loads only the detector's
    # outputs and is left out here.
    last = ALIGN_CYCLES - 2
    return preamble(header, netlist, "pump bench: edge alignment") + f"""
Vdd vdd 0 {vdd}
Vdd_refbuf vdd_refbuf 0 {vdd}
Vdd_pfd vdd_pfd 0 {vdd}
{clock_sources(vdd, REFERENCE_DELAY)}
.options method=trap
.control
tran 5p {ALIGN_CYCLES * PERIOD:g} 0 10p
meas tran ref_edge when v(ref)={vdd / 2} rise={last}
meas tran fb_edge when v(fb)={vdd / 2} rise={last}
print ref_edge fb_edge
.endc
.end
"""


def lock_deck(header, netlist, folder, vdd, fb_delay):
    stop = (SETTLE_CYCLES + RIPPLE_CYCLES + 2) * PERIOD
    return preamble(header, netlist, "pump bench: lock-like run") + f"""
Vdd vdd 0 {vdd}
Vdd_refbuf vdd_refbuf 0 {vdd}
Vdd_pfd vdd_pfd 0 {vdd}
Vdd_pump vdd_pump 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf vdd_bias 0 bias
{LOADS}
{clock_sources(vdd, fb_delay)}
Vforce force_mid 0 0
* pump held off while the reference buffer's self-bias settles
Venable pump_en 0 pwl(0 0 {ENABLE_CYCLES * PERIOD:g} 0 {ENABLE_CYCLES * PERIOD + 100e-12:g} {vdd})
Xpump up up_b dn dn_b vctrl ibias_pump force_mid pump_en vdd_pump 0 pump
Xloop vctrl 0 loop_filter
Xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 {VARACTOR_LOAD}
.ic v(vctrl)={MID_WINDOW} v(xloop.c1_top)={MID_WINDOW}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:g} 0 {MAX_STEP:g}
let i_refbuf = i(Vdd_refbuf)
let i_pfd = i(Vdd_pfd)
let i_pump = i(Vdd_pump)
let i_bias = i(Vdd_bias)
wrdata {folder}/lock.txt v(ref) v(fb) v(up) v(dn) v(vctrl) i_refbuf i_pfd i_pump i_bias
.endc
.end
"""


def static_figures(header, netlist, folder, vdd):
    log = spice.run(static_deck(header, netlist, folder, vdd), folder, "pump_static")
    found = spice.figures(log)
    if "conductance" not in found:
        raise BenchError("filter probe missing from the static run")
    up = measure.read_table(folder / "up.txt", ["v(vctrl)", "current"])
    down = measure.read_table(folder / "down.txt", ["v(vctrl)", "current"])
    points = round((WINDOW_HIGH - WINDOW_LOW) / WINDOW_STEP) + 1
    for table in (up, down):
        if table["v(vctrl)"].size != points:
            raise BenchError(f"sweep holds {table['v(vctrl)'].size} points, not {points}")
        if abs(table["v(vctrl)"][0] - WINDOW_LOW) > 1e-6 or abs(table["v(vctrl)"][-1] - WINDOW_HIGH) > 1e-6:
            raise BenchError("sweep does not span the window")

    # vctrl source absorbs the up current and delivers the down current
    up_current = up["current"]
    down_current = -down["current"]
    middle = int(np.argmin(np.abs(up["v(vctrl)"] - MID_WINDOW)))
    icp = 0.5 * (up_current[middle] + down_current[middle])
    if found["conductance"] <= 0:
        raise BenchError("filter probe gave no real current")
    resistance = 1 / found["conductance"]
    return {
        "mismatch_pct": mismatch_pct(up_current, down_current),
        "icp_ua": icp * 1e6,
        "filter_r_kohm": resistance / 1e3,
        "icp_r_v": icp * resistance,
    }


def lock_figures(header, netlist, folder, vdd):
    log = spice.run(align_deck(header, netlist, vdd), folder, "pump_align")
    found = spice.figures(log)
    if "ref_edge" not in found or "fb_edge" not in found:
        raise BenchError("alignment run found no edges")
    fb_delay = REFERENCE_DELAY + found["ref_edge"] - found["fb_edge"]
    while fb_delay < 0.5e-9:
        fb_delay += PERIOD

    spice.run(lock_deck(header, netlist, folder, vdd, fb_delay), folder, "pump_lock")
    names = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)"]
    supplies = ["i_refbuf", "i_pfd", "i_pump", "i_bias"]
    table = measure.read_table(folder / "lock.txt", names + supplies)
    time = table["time"]
    start = time[-1] - (RIPPLE_CYCLES + 1) * PERIOD
    stop = start + RIPPLE_CYCLES * PERIOD
    if start < SETTLE_CYCLES * PERIOD:
        raise BenchError("run too short to settle")

    ref_edges = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    skew = measure.phase_errors(ref_edges, fb_edges)
    up_width = pulse_widths(time, table["v(up)"], vdd / 2, start)
    down_width = pulse_widths(time, table["v(dn)"], vdd / 2, start)
    if up_width.size < RIPPLE_CYCLES or down_width.size < RIPPLE_CYCLES:
        raise BenchError("detector missed pulses in the ripple window")

    vctrl = table["v(vctrl)"]
    figures = {
        "pfd_pulse_ns": max(up_width.mean(), down_width.mean()) * 1e9,
        "pfd_skew_ps": float(np.mean(skew)) * 1e12,
        "ripple_mv": ripple_peak_to_peak(time, vctrl, REFERENCE_HZ, start, RIPPLE_CYCLES) * 1e3,
        "ripple_250_mv": tone_amplitude(time, vctrl, REFERENCE_HZ, start, RIPPLE_CYCLES) * 1e3,
        "vctrl_drift_mv": (np.interp(stop, time, vctrl) - np.interp(start, time, vctrl)) * 1e3,
    }
    for name in supplies:
        block = name[2:]
        current = -measure.mean_over(time, table[name], start, stop)
        figures[f"{block}_ua"] = current * 1e6
    return figures


def gain_at(table, coarse, vctrl):
    """Slope of one band's frequency against vctrl, interpolated at vctrl."""
    points = sorted((voltage, frequency) for (code, voltage), frequency in table.items() if code == coarse)
    if len(points) < 2:
        raise BenchError(f"band {coarse} has fewer than two points")
    voltages = np.array([voltage for voltage, _ in points])
    frequencies = np.array([frequency for _, frequency in points])
    return float(np.interp(vctrl, voltages, np.gradient(frequencies, voltages)))


def main():
    try:
        header, netlist, folder = spice.signoff_inputs()
        _, vdd, _ = spice.corner()
        # oscillator gain at this corner, beside the pump runs
        with ThreadPoolExecutor(max_workers=2) as pool:
            bands = pool.submit(oscillator.measure_bands, header, netlist, folder / "bands", oscillator.VCTRL_POINTS)
            figures = static_figures(header, netlist, folder, vdd)
            figures.update(lock_figures(header, netlist, folder, vdd))
            table = bands.result()
        coarse, vctrl = oscillator.preset(table)
        figures["kvco_mhz_v"] = gain_at(table, coarse, vctrl) / 1e6
        figures["spur_dbc"] = reference_spur_dbc(figures["kvco_mhz_v"] * 1e6, figures["ripple_250_mv"] * 1e-3)
    except (spice.SimulationError, measure.MeasureError, BenchError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"pump bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
