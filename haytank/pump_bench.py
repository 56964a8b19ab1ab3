"""Detector, pump and loop filter bench."""

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from haytank import measure, spice, oscillator
from haytank.blocks import LOADS, compliance
from haytank.measure import reference_spur_dbc, ripple_peak_to_peak, tone_amplitude

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
WINDOW_LOW = 0.45
WINDOW_HIGH = 1.35
WINDOW_STEP = 0.05
COMPLIANCE_STEP = 0.05
MID_WINDOW = 0.9
TARGET_HZ = 4.0e9
SETTLE_CYCLES = 30
# the 250 MHz tone over 12 cycles is within 1 % of its value over 30
RIPPLE_CYCLES = 12
ALIGN_CYCLES = 30
ENABLE_CYCLES = 20
REFERENCE_DELAY = 2e-9
# Alignment and lock runs at 20 ps, 200 steps a cycle. Against 10 ps the
# aligned edges moved about 1.7 ps and the spur at most 1.7 dB (Design
# failures, Pump bench over its CPU budget again).
MAX_STEP = 20e-12
RESISTOR_PROBE_HZ = 100e6

# vctrl moves across the window with the detector running, counted in reference cycles.
# Odd hold and span counts start each judged span on an even cycle, which
# falls between two UP and DN pairs whichever cycles carry the UP pulses.
MOVE_ENABLE_CYCLES = 5
MOVE_HOLD_CYCLES = 7
MOVE_RAMP_CYCLES = 25
MOVE_SETTLE_CYCLES = 50
MOVE_SPAN_CYCLES = 5
MOVE_SKEW = 1e-9
# fb is high for 1.2 ns only, since its edges come 2 ns apart after a late cycle
FB_HIGH = 1.2e-9
EDGE = 100e-12
# 100 steps a cycle; at 80 ps the mismatch read 0.5 points higher
MOVE_STEP = 40e-12

# Kvco runs need only frequencies. After 2 ns of settling, a 2.1 ns window
# gives the gain of the full window within 0.5 %.
GAIN_SETTLE = 2e-9
GAIN_STOP = GAIN_SETTLE + 2.1e-9

# Stand-in for the oscillator's varactor load on vctrl. Together with the
# drawn C2 it makes up the 1.0 pF on vctrl, so it moves with the C2 line of
# the loop filter.
VARACTOR_LOAD = "w=17.2 l=17.2"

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


def pulses(time, value, level):
    """(rise, fall) of every whole high pulse."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0]))
    if not found:
        raise measure.MeasureError("no whole pulse")
    return np.array(found)


def lone_spans(edges, other_edges, least):
    """(start, end) over which each pulse is high alone, up to the other output's next rise.

    The detector raises both outputs every cycle, so the leading one is alone
    only until the lagging one rises. Spans shorter than least are dropped.
    """
    other_rises = np.sort(np.asarray(other_edges, dtype=float).reshape(-1, 2)[:, 0])
    spans = []
    for rise, fall in np.asarray(edges, dtype=float).reshape(-1, 2):
        later = other_rises[(other_rises > rise) & (other_rises < fall)]
        end = later[0] if later.size else fall
        if end - rise >= least:
            spans.append((rise, end))
    return np.array(spans).reshape(-1, 2)


def pulse_currents(time, current, edges, quiet=0.5e-9, guard=0.25e-9, window=(0.5, 0.9)):
    """Mean current over a window of each pulse, less its mean over a quiet span just before the pulse.

    The default window is the second half of the pulse less its last tenth,
    after the switch has settled and before the other output rises.
    """
    time, current = measure.waveform(time, current)
    values = []
    for rise, fall in np.asarray(edges, dtype=float).reshape(-1, 2):
        width = fall - rise
        if width <= 0:
            raise measure.MeasureError(f"pulse at {rise:.4g} s has no width")
        inside = measure.mean_over(time, current, rise + window[0] * width, rise + window[1] * width)
        before = measure.mean_over(time, current, rise - guard - quiet, rise - guard)
        values.append(inside - before)
    return np.array(values)


def pair_mismatch_pct(up_edges, up_currents, down_edges, down_currents):
    """Mismatch of each UP pulse with the nearest DN pulse, as (time, percent) rows.

    up_currents are positive into vctrl and down_currents negative, as the
    vctrl source reads them. An UP pulse with no DN pulse within one
    reference period gives no row.
    """
    up_edges = np.asarray(up_edges, dtype=float).reshape(-1, 2)
    down_edges = np.asarray(down_edges, dtype=float).reshape(-1, 2)
    up_currents = np.asarray(up_currents, dtype=float)
    down_currents = np.asarray(down_currents, dtype=float)
    if up_edges.shape[0] != up_currents.size or down_edges.shape[0] != down_currents.size:
        raise measure.MeasureError("each pulse needs one current")
    if up_currents.size == 0 or down_currents.size == 0:
        raise measure.MeasureError("no UP or no DN pulse")
    rows = []
    for (rise, _), up in zip(up_edges, up_currents):
        nearest = int(np.argmin(np.abs(down_edges[:, 0] - rise)))
        if abs(down_edges[nearest, 0] - rise) > PERIOD:
            continue
        rows.append((rise, mismatch_pct([up], [-down_currents[nearest]])))
    return np.array(rows).reshape(-1, 2)


def worst_in_span(rows, start, stop, least=1):
    """Largest value of the (time, value) rows that fall within [start, stop]."""
    rows = np.asarray(rows, dtype=float).reshape(-1, 2)
    inside = rows[(rows[:, 0] >= start) & (rows[:, 0] <= stop)]
    if inside.shape[0] < least:
        raise measure.MeasureError(f"{inside.shape[0]} values between {start:.4g} and {stop:.4g} s, {least} needed")
    return float(inside[:, 1].max())


def quiet_offset(time, node, reference, edges, start, stop, guard=0.5e-9):
    """Largest |node - reference| within [start, stop] outside every pulse and guard after it."""
    time, node = measure.waveform(time, node)
    _, reference = measure.waveform(time, reference)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"span {start:g} to {stop:g} s lies outside the run")
    keep = (time >= start) & (time <= stop)
    for rise, fall in np.asarray(edges, dtype=float).reshape(-1, 2):
        keep &= (time < rise) | (time > fall + guard)
    if np.count_nonzero(keep) < 10:
        raise measure.MeasureError("too few samples between pulses")
    return float(np.max(np.abs(node[keep] - reference[keep])))


def preamble(header, netlist, title):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def static_deck(header, netlist, folder, vdd):
    return preamble(header, netlist, "pump bench: mismatch and filter resistance") + f"""
Vdd vdd 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd 0 bias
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
dc Vctrl {COMPLIANCE_STEP} {vdd - COMPLIANCE_STEP:.4g} {COMPLIANCE_STEP}
let current = i(Vctrl)
wrdata {folder}/up_wide.txt v(vctrl) current
alter Vup dc = 0
alter Vup_b dc = {vdd}
alter Vdn dc = {vdd}
alter Vdn_b dc = 0
dc Vctrl {COMPLIANCE_STEP} {vdd - COMPLIANCE_STEP:.4g} {COMPLIANCE_STEP}
let current = i(Vctrl)
wrdata {folder}/down_wide.txt v(vctrl) current
ac lin 1 {RESISTOR_PROBE_HZ:g} {RESISTOR_PROBE_HZ:g}
let conductance = real(-i(Vprobe))
print conductance
.endc
.end
"""


def clock_sources(vdd, fb_delay, fb_wave=None):
    half = PERIOD / 2 - 100e-12
    if fb_wave is None:
        fb_wave = f"pulse({vdd} 0 {fb_delay:.6g} 100p 100p {half:g} {PERIOD:g})"
    return f"""
* reference through 50 ohm with 100 ps edges
Vref ref_source 0 pulse(0 {vdd} {REFERENCE_DELAY:g} 100p 100p {half:g} {PERIOD:g})
Rref ref_source ref_in 50
Xrefbuf ref_in ref vdd_refbuf 0 refbuf
* TSPC clock input on ref, two 0.84 um gates of each type
Xref_load_n ref_load ref 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xref_load_p ref_load ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* fb from the TSPC output inverter, driven through 500 ohm
Vfb fb_source 0 {fb_wave}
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
tran 5p {ALIGN_CYCLES * PERIOD:g} 0 {MAX_STEP:g}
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
Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd_bias 0 bias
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
.options klu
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


def window_points(table):
    """Rows of a compliance sweep at every window point, 0.45 to 1.35 V in 50 mV steps."""
    targets = WINDOW_LOW + WINDOW_STEP * np.arange(round((WINDOW_HIGH - WINDOW_LOW) / WINDOW_STEP) + 1)
    voltage = np.asarray(table["v(vctrl)"], dtype=float)
    rows = []
    for target in targets:
        found = np.flatnonzero(np.abs(voltage - target) < 1e-6)
        if found.size != 1:
            raise BenchError(f"the compliance sweep holds {found.size} points at {target:.2f} V, not one")
        rows.append(found[0])
    return {name: np.asarray(values)[rows] for name, values in table.items()}


def static_figures(header, netlist, folder, vdd):
    log = spice.run(static_deck(header, netlist, folder, vdd), folder, "pump_static")
    found = spice.figures(log)
    if "conductance" not in found:
        raise BenchError("filter probe missing from the static run")
    up_wide = measure.read_table(folder / "up_wide.txt", ["v(vctrl)", "current"])
    down_wide = measure.read_table(folder / "down_wide.txt", ["v(vctrl)", "current"])
    up, down = window_points(up_wide), window_points(down_wide)

    # vctrl source absorbs the up current and delivers the down current
    up_current = up["current"]
    down_current = -down["current"]
    middle = int(np.argmin(np.abs(up["v(vctrl)"] - MID_WINDOW)))
    icp = 0.5 * (up_current[middle] + down_current[middle])
    if found["conductance"] <= 0:
        raise BenchError("filter probe gave no real current")
    resistance = 1 / found["conductance"]

    if up_wide["v(vctrl)"].shape != down_wide["v(vctrl)"].shape:
        raise BenchError("compliance sweeps differ in length")
    low, high = compliance(up_wide["v(vctrl)"], up_wide["current"], -down_wide["current"])
    return {
        "mismatch_pct": mismatch_pct(up_current, down_current),
        "icp_ua": icp * 1e6,
        "filter_r_kohm": resistance / 1e3,
        "icp_r_v": icp * resistance,
        "compliance_low_v": low,
        "compliance_high_v": high,
    }


def aligned_fb_delay(header, netlist, folder, vdd):
    """Delay of the fb source that brings fb to the detector with the reference."""
    log = spice.run(align_deck(header, netlist, vdd), folder, "pump_align")
    found = spice.figures(log)
    if "ref_edge" not in found or "fb_edge" not in found:
        raise BenchError("alignment run found no edges")
    fb_delay = REFERENCE_DELAY + found["ref_edge"] - found["fb_edge"]
    while fb_delay < 0.5e-9:
        fb_delay += PERIOD
    return fb_delay


def lock_figures(header, netlist, folder, vdd, fb_delay):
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


def move_schedule():
    """Start and end of the rising and the falling move, in seconds."""
    rise_start = REFERENCE_DELAY + MOVE_HOLD_CYCLES * PERIOD
    rise_end = rise_start + MOVE_RAMP_CYCLES * PERIOD
    fall_start = rise_end + (MOVE_SETTLE_CYCLES + MOVE_SPAN_CYCLES) * PERIOD
    fall_end = fall_start + MOVE_RAMP_CYCLES * PERIOD
    stop = fall_end + (MOVE_SETTLE_CYCLES + MOVE_SPAN_CYCLES + 2) * PERIOD
    return rise_start, rise_end, fall_start, fall_end, stop


def skewed_fb(vdd, fb_delay, cycles):
    """PWL of the fb driver: fb lags the reference on even cycles and leads it on odd ones."""
    points = [(0.0, vdd)]
    for cycle in range(cycles):
        edge = fb_delay + cycle * PERIOD + (MOVE_SKEW if cycle % 2 == 0 else -MOVE_SKEW)
        points += [(edge, vdd), (edge + EDGE, 0.0), (edge + EDGE + FB_HIGH, 0.0), (edge + 2 * EDGE + FB_HIGH, vdd)]
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def move_deck(header, netlist, folder, vdd, fb_delay):
    rise_start, rise_end, fall_start, fall_end, stop = move_schedule()
    cycles = int(round((stop - REFERENCE_DELAY) / PERIOD))
    ramp = (
        f"pwl(0 {WINDOW_LOW} {rise_start:.6g} {WINDOW_LOW} {rise_end:.6g} {WINDOW_HIGH} "
        f"{fall_start:.6g} {WINDOW_HIGH} {fall_end:.6g} {WINDOW_LOW})"
    )
    return preamble(header, netlist, "pump bench: vctrl moves across the window") + f"""
Vdd vdd 0 {vdd}
Vdd_refbuf vdd_refbuf 0 {vdd}
Vdd_pfd vdd_pfd 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd 0 bias
{LOADS}
{clock_sources(vdd, fb_delay, skewed_fb(vdd, fb_delay, cycles))}
Vforce force_mid 0 0
Venable pump_en 0 pwl(0 0 {MOVE_ENABLE_CYCLES * PERIOD:g} 0 {MOVE_ENABLE_CYCLES * PERIOD + 100e-12:g} {vdd})
Xpump up up_b dn dn_b vctrl ibias_pump force_mid pump_en vdd 0 pump
* The source holds vctrl in place of the filter, so its current is the pump's.
Vctrl vctrl 0 {ramp}

.options method=trap
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:g} 0 {MOVE_STEP:g}
let current = i(Vctrl)
wrdata {folder}/move.txt v(up) v(dn) v(vctrl) v(xpump.dump) current
.endc
.end
"""


def move_results(table, vdd):
    """Mismatch and dump offset over the judged span after each move, and from each move's start to that span."""
    time = table["time"]
    up_edges = pulses(time, table["v(up)"], vdd / 2)
    down_edges = pulses(time, table["v(dn)"], vdd / 2)
    up_edges = up_edges[up_edges[:, 0] > MOVE_ENABLE_CYCLES * PERIOD]
    down_edges = down_edges[down_edges[:, 0] > MOVE_ENABLE_CYCLES * PERIOD]
    up_spans = lone_spans(up_edges, down_edges, MOVE_SKEW / 2)
    down_spans = lone_spans(down_edges, up_edges, MOVE_SKEW / 2)
    up_currents = pulse_currents(time, table["current"], up_spans)
    down_currents = pulse_currents(time, table["current"], down_spans)
    rows = pair_mismatch_pct(up_spans, up_currents, down_spans, down_currents)
    all_pulses = np.vstack([up_edges, down_edges])
    dump = table["v(xpump.dump)"]
    vctrl = table["v(vctrl)"]

    rise_start, rise_end, fall_start, fall_end, _ = move_schedule()
    settle = MOVE_SETTLE_CYCLES * PERIOD
    span = MOVE_SPAN_CYCLES * PERIOD
    pairs = MOVE_SPAN_CYCLES // 2
    after, during, dump_after, dump_during = [], [], [], []
    for start, end in ((rise_start, rise_end), (fall_start, fall_end)):
        judged = end + settle
        after.append(worst_in_span(rows, judged, judged + span, pairs))
        during.append(worst_in_span(rows, start, judged, pairs))
        dump_after.append(quiet_offset(time, dump, vctrl, all_pulses, judged, judged + span))
        dump_during.append(quiet_offset(time, dump, vctrl, all_pulses, start, judged))
    return {
        "move_mismatch_pct": max(after),
        "move_dump_mv": max(dump_after) * 1e3,
        "move_mismatch_during_pct": max(during),
        "move_dump_during_mv": max(dump_during) * 1e3,
    }


def move_figures(header, netlist, folder, vdd, fb_delay):
    spice.run(move_deck(header, netlist, folder, vdd, fb_delay), folder, "pump_move")
    names = ["time", "v(up)", "v(dn)", "v(vctrl)", "v(xpump.dump)", "current"]
    return move_results(measure.read_table(folder / "move.txt", names), vdd)


def gain_at(table, coarse, vctrl):
    """Slope of one band's frequency against vctrl, interpolated at vctrl."""
    points = sorted((voltage, frequency) for (code, voltage), frequency in table.items() if code == coarse)
    if len(points) < 2:
        raise BenchError(f"band {coarse} has fewer than two points")
    voltages = np.array([voltage for voltage, _ in points])
    frequencies = np.array([frequency for _, frequency in points])
    return float(np.interp(vctrl, voltages, np.gradient(frequencies, voltages)))


def oscillator_gain(header, netlist, folder):
    """Kvco of the preset band at its preset vctrl, from the band nearest 4.0 GHz at mid-window across the window."""
    others = [vctrl for vctrl in oscillator.VCTRL_POINTS if vctrl != MID_WINDOW]
    table, _ = oscillator.preset_band_runs(
        header, netlist, folder / "bands", TARGET_HZ, others, MID_WINDOW, GAIN_SETTLE, GAIN_STOP, solver="klu"
    )
    coarse, vctrl = oscillator.preset(table, TARGET_HZ)
    return gain_at(table, coarse, vctrl)


def main():
    try:
        header, netlist, folder = spice.signoff_inputs()
        _, vdd, _ = spice.corner()
        with ThreadPoolExecutor(max_workers=1) as pool:
            gain = pool.submit(oscillator_gain, header, netlist, folder)
            figures = static_figures(header, netlist, folder, vdd)
            fb_delay = aligned_fb_delay(header, netlist, folder, vdd)
            figures.update(lock_figures(header, netlist, folder, vdd, fb_delay))
            figures.update(move_figures(header, netlist, folder, vdd, fb_delay))
            figures["kvco_mhz_v"] = gain.result() / 1e6
        figures["spur_dbc"] = reference_spur_dbc(figures["kvco_mhz_v"] * 1e6, figures["ripple_250_mv"] * 1e-3)
    except (spice.SimulationError, measure.MeasureError, BenchError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"pump bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
