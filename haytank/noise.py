"""Random jitter estimate of the loop from impulse sensitivity and .noise runs."""

import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from haytank import measure, spice
from haytank.blocks import Runner
from haytank.oscillator import half_rate_load
from haytank.measure import MeasureError

BAND = (1e4, 100e6)
POINTS_PER_DECADE = 10
BLOCK_POINTS_PER_DECADE = 5
FINE = 8
NOISE_TOP = 1e10
WHITE_HZ = 1e9

# Oscillator transients, trap at 200 steps a cycle of 4 GHz. The kicks start
# at 1 ns, while the swing still grows, and each shift is scaled by the swing
# at its kick. Against a start at 2.5 ns the oscillator's jitter moved by 1 %
# and the total by 0.1 % at fast and slow. The unkicked run ends a cycle past
# the kicked one's tail, near 14 ns, so the feedback chain's edges are read on
# the fb edge near 12 ns.
STEP = 1.25e-12
NOMINAL_PERIOD = 250e-12
SETTLE = 1e-9
SPACING_CYCLES = 3
FULL_PHASES = 12
HALF_PHASES = 4
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
TAIL_CYCLES = 3
FOURIER_ORDER = 5
LINEARITY_TOLERANCE = 0.1
BIAS_POINTS = 8
CROSSING_SHARE = 0.01

# the feedback chain's edges are read after its TSPC stages have settled
CHAIN_START = 10e-9

# .noise decks of the edge stages
STAGES_PER_DECK = 4

# Detector transient for the reference-side edges and the PFD pulse, which are
# read on the reference edge at 5 ns. The run stops half a period after it.
DETECTOR_STEP = 5e-12
DETECTOR_EDGE = 100e-12
DETECTOR_CYCLES = 1.5

BUDGET_PS = {
    "oscillator": 0.5,
    "pump_pfd": 0.4,
    "divider_refbuf": 0.3,
    "filter_resistor": 0.2,
    "output_buffer": 0.2,
    "bias_comparators": 0.1,
}
# half-rate output
HALF_GROUP = "half_buffer"
HALF_GROUPS = tuple(BUDGET_PS) + (HALF_GROUP,)
# outbuf's stages that also carry halfbuf's retiming clock, and halfbuf's own clock stage
HALF_CLOCK_PARTS = (("output_buffer", "buffer 1"), ("output_buffer", "buffer 2"), (HALF_GROUP, "half clock follower"))
LOOP_KEYS = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_v", "divide", "reference_hz")

# ngspice noise vectors that split one device's noise into parts
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")

# devices whose noise reaches the tank through the commutating pair
TAIL = re.compile(r"^\w\.(xdut\.(xm3|xm4|xr3)\.|xbias\.)")


def frequency_grid():
    decades = math.log10(BAND[1] / BAND[0])
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), int(round(decades * POINTS_PER_DECADE)) + 1)


# Loop transfer functions

def check_loop(loop):
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise MeasureError(f"loop lacks {', '.join(missing)}")
    for key in LOOP_KEYS:
        value = loop[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"loop value {key} = {value!r} is not a positive number")


def open_loop(frequency, loop):
    """Open-loop gain icp Z kvco / (N s), with half a reference period of delay."""
    check_loop(loop)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = filter_impedance(s, loop["r_ohm"], loop["c1_f"], loop["c2_f"])
    delay = loop.get("delay_s", 0.5 / loop["reference_hz"])
    return loop["icp_a"] * loop["kvco_hz_v"] * impedance / (loop["divide"] * s) * np.exp(-s * delay)


def filter_impedance(s, resistance, c1, c2):
    """R in series with C1, all in parallel with C2."""
    return (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))


def low_pass(frequency, loop):
    gain = open_loop(frequency, loop)
    return gain / (1 + gain)


def high_pass(frequency, loop):
    return 1 / (1 + open_loop(frequency, loop))


# Integration

def segment_areas(frequency, spectrum):
    """Area of each segment between grid points, taken as a power law where both ends are positive."""
    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = spectrum[:-1], spectrum[1:]
    areas = 0.5 * (s1 + s2) * (f2 - f1)
    positive = (s1 > 0) & (s2 > 0)
    ratio = np.log(f2[positive] / f1[positive])
    slope = np.log(s2[positive] / s1[positive]) / ratio
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    power = np.where(flat, ratio, (np.exp(exponent * ratio) - 1) / np.where(flat, 1, exponent))
    areas[positive] = s1[positive] * f1[positive] * power
    return areas


def rms_jitter(frequency, phase_spectrum, carrier_hz, band=BAND):
    """rms jitter in seconds of a one-sided phase spectrum (rad^2/Hz) over band."""
    frequency = np.asarray(frequency, dtype=float)
    phase_spectrum = np.asarray(phase_spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_spectrum.shape or frequency.size < 2:
        raise MeasureError("frequency and spectrum must be equal arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_spectrum))):
        raise MeasureError("spectrum holds a non-finite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(phase_spectrum < 0):
        raise MeasureError("a noise spectrum cannot be negative")
    if not carrier_hz > 0:
        raise MeasureError(f"carrier {carrier_hz!r} Hz is not positive")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    ends = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(np.maximum(phase_spectrum, 1e-300))))
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([ends[0]], phase_spectrum[inside], [ends[1]]))
    values[values < 1e-290] = 0.0
    return math.sqrt(float(np.sum(segment_areas(grid, values)))) / (2 * math.pi * carrier_hz)


def integrated_jitter(frequency, phase_noise_dbc_hz, carrier_hz, band=BAND):
    """rms jitter in seconds of a single-sideband phase noise L(f) in dBc/Hz over band."""
    level = np.asarray(phase_noise_dbc_hz, dtype=float)
    if not np.all(np.isfinite(level)):
        raise MeasureError("phase noise holds a non-finite value")
    return rms_jitter(frequency, 2 * 10 ** (level / 10), carrier_hz, band)


def dbc_hz(phase_spectrum):
    """L(f) = S_phi / 2, in dBc/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_spectrum, dtype=float), 1e-300) / 2)


# Impulse sensitivity from kicks

@dataclass
class Kick:
    time: float
    charge: float


def differential_edges(table):
    for name in ("time", "v(tank_p)", "v(tank_n)"):
        if name not in table:
            raise MeasureError(f"oscillator record has no {name}")
    difference = table["v(tank_p)"] - table["v(tank_n)"]
    return (measure.crossings(table["time"], difference, 0.0, "rise"),
            measure.crossings(table["time"], difference, 0.0, "fall"))


def kick_cycles(count):
    """Rising crossings after SETTLE that count kicks and the kicked run's tail take, the last kick's cycle included."""
    return (count - 1) * SPACING_CYCLES + TAIL_CYCLES + 3


def kick_schedule(reference):
    """Kick times placed on the reference run's own cycles, so every phase is hit as planned.

    Full-charge kicks take their phases in a scrambled order, so that the
    slow settling of the swing does not follow the phase. Every fourth kick
    carries half the charge, for the linearity check.
    """
    rises, _ = differential_edges(reference)
    rises = rises[rises >= SETTLE]
    count = FULL_PHASES + HALF_PHASES
    if rises.size < kick_cycles(count):
        raise MeasureError(f"reference run holds {rises.size} cycles after {SETTLE:g} s, too few for the kicks")
    full = iter((index * 5) % FULL_PHASES for index in range(FULL_PHASES))
    half = iter((index * 3) % HALF_PHASES for index in range(HALF_PHASES))
    kicks = []
    for slot in range(count):
        if slot % 4 == 3:
            fraction, charge = (next(half) + 0.5) / HALF_PHASES, KICK_CHARGE / 2
        else:
            fraction, charge = (next(full) + 0.5) / FULL_PHASES, KICK_CHARGE
        start = rises[slot * SPACING_CYCLES]
        period = rises[slot * SPACING_CYCLES + 1] - start
        kicks.append(Kick(float(start + fraction * period), charge))
    return kicks


def amplitude_near(time, difference, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"too few samples between {start:.4g} and {stop:.4g} s")
    return 0.5 * (difference[inside].max() - difference[inside].min())


def kick_responses(reference, kicked, kicks):
    """Phase (rad after the rising zero crossing), phase shift (rad, advance positive) and swing of each kick."""
    if len(kicks) < FULL_PHASES + HALF_PHASES:
        raise MeasureError(f"{len(kicks)} kicks, at least {FULL_PHASES + HALF_PHASES} needed")
    ref_rises, ref_falls = differential_edges(reference)
    kick_rises, kick_falls = differential_edges(kicked)
    rises = min(ref_rises.size, kick_rises.size)
    falls = min(ref_falls.size, kick_falls.size)
    if rises < 10 or falls < 10:
        raise MeasureError("the oscillator records hold too few cycles")
    ref_rises, kick_rises = ref_rises[:rises], kick_rises[:rises]
    ref_falls, kick_falls = ref_falls[:falls], kick_falls[:falls]
    period = float(np.median(np.diff(ref_rises)))
    offset_rise = kick_rises - ref_rises
    offset_fall = kick_falls - ref_falls
    if np.max(np.abs(offset_rise)) > period / 4 or np.max(np.abs(offset_fall)) > period / 4:
        raise MeasureError("kicked and unkicked runs lost step; the kicks are too large")

    # A crossing inside the next kick's pulse already carries part of its shift, so those are skipped.
    def settled(before, after):
        """Timing offset at the last rising and falling crossings before a kick, at least 1.5 cycles after the previous one."""
        rise = ref_rises < before - KICK_WIDTH
        fall = ref_falls < before - KICK_WIDTH
        if not rise.any() or not fall.any():
            raise MeasureError(f"no crossing before {before:.4g} s")
        if min(ref_rises[rise][-1], ref_falls[fall][-1]) < after + 1.5 * period:
            raise MeasureError(f"the kick at {after:.4g} s has not settled before the next one")
        return 0.5 * (offset_rise[rise][-1] + offset_fall[fall][-1])

    times = [kick.time for kick in kicks]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("kick times must rise")
    ends = times[1:] + [ref_rises[-1] + period / 8]
    previous = settled(times[0], -np.inf)
    time, difference = reference["time"], reference["v(tank_p)"] - reference["v(tank_n)"]
    phases, shifts, swings = [], [], []
    for kick, end in zip(kicks, ends):
        after = settled(end, kick.time)
        earlier = ref_rises[ref_rises <= kick.time]
        later = ref_rises[ref_rises > kick.time]
        if earlier.size == 0 or later.size == 0:
            raise MeasureError(f"kick at {kick.time:.4g} s lies outside the recorded cycles")
        local = later[0] - earlier[-1]
        phases.append(2 * math.pi * (kick.time - earlier[-1]) / local)
        shifts.append(-2 * math.pi * (after - previous) / local)
        swings.append(amplitude_near(time, difference, earlier[-1], later[0]))
        previous = after
    return np.array(phases), np.array(shifts), np.array(swings)


def fourier_fit(phases, values, order=FOURIER_ORDER):
    """Coefficients (mean, cos 1, sin 1, ...) of a least-squares Fourier series."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * order + 2:
        raise MeasureError(f"{phases.size} points are too few for a Fourier fit of order {order}")
    return np.linalg.lstsq(fourier_basis(phases, order), values, rcond=None)[0]


def fourier_basis(phases, order):
    columns = [np.ones_like(phases)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(harmonic * phases), np.sin(harmonic * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    order = (len(coefficients) - 1) // 2
    return fourier_basis(np.asarray(phases, dtype=float), order) @ coefficients


def largest_gap(phases):
    ordered = np.sort(np.mod(phases, 2 * math.pi))
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 2 * math.pi])))))


def impulse_sensitivity(reference, kicked, kicks):
    """Fourier coefficients of the phase shift per unit charge (rad/C) at the final swing, and the linearity ratio.

    Each shift is scaled by the swing at its kick over the final swing,
    because the sensitivity goes as 1/q_max and the early kicks land while
    the swing is still settling.
    """
    phases, shifts, swings = kick_responses(reference, kicked, kicks)
    charges = np.array([kick.charge for kick in kicks])
    if np.any(charges <= 0):
        raise MeasureError("kick charges must be positive")
    final = amplitude_near(reference["time"], reference["v(tank_p)"] - reference["v(tank_n)"],
                           reference["time"][-1] - 2 * NOMINAL_PERIOD, reference["time"][-1])
    sensitivity = shifts / charges * swings / final
    full = charges == charges.max()
    if np.count_nonzero(~full) < 4:
        raise MeasureError("fewer than four reduced-charge kicks for the linearity check")
    if largest_gap(phases[full]) > 2 * math.pi / 8:
        raise MeasureError("the full-charge kicks leave a gap of more than an eighth of a cycle")
    predicted = fourier_value(fourier_fit(phases[full], sensitivity[full]), phases[~full])
    ratio = float(np.sum(sensitivity[~full] * predicted) / np.sum(predicted ** 2))
    if abs(ratio - 1) > LINEARITY_TOLERANCE:
        raise MeasureError(f"halving the kick moved the phase by {ratio / 2:.3f} of the full kick's shift, not 0.5")
    return {
        "coefficients": fourier_fit(phases, sensitivity),
        "phases": phases,
        "sensitivity": sensitivity,
        "linearity": ratio,
        "swing": final,
        "period": float(np.median(np.diff(differential_edges(reference)[0]))),
    }


# Linear time-variant combination
#
# After Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
# Oscillators", its sections on the impulse sensitivity function and on
# cyclostationary noise sources. With h(x) = Gamma(x) / q_max
# the phase shift per unit charge of a kick at phase x, and i(x, f) the noise
# current density that a source injects at the bias point of phase x, the
# effective sensitivity is h(x) i(x, f) and one source gives
#
#   S_phi(f) = [ mean_x(h i(x, f))^2 + var_x(h i(x, f0)) ] / (2 pi f)^2,   L(f) = S_phi(f) / 2.
#
# The variance term is Gamma_rms^2 i^2 / (q_max^2 2 (2 pi f)^2) for white noise
# near the carrier and its harmonics (the 1/f^2 region). The mean term is the
# c0 coefficient, which turns low-frequency noise, flicker included, into the
# 1/f^3 region. A source behind the commutating pair (the tail, its mirror and
# the bias block) reaches the tank with the sign of the differential voltage,
# so its density is signed before the mean is taken.

def commutation_signs(difference, crossing_share=CROSSING_SHARE):
    """Sign of the differential tank voltage at each bias point, 0 at a zero crossing.

    At a crossing the pair splits the tail current evenly, so a tail source
    reaches the tank with neither sign. A point taken at the crossing holds a
    difference of a few microvolts, whose sign is noise.
    """
    difference = np.asarray(difference, dtype=float)
    if difference.size == 0 or not np.all(np.isfinite(difference)):
        raise MeasureError("bias points hold no finite tank voltages")
    crossing = np.abs(difference) <= crossing_share * np.max(np.abs(difference))
    return np.where(crossing, 0.0, np.sign(difference))


def oscillator_spectrum(frequency, isf, signs, low_density, carrier_density):
    """Free-running phase spectrum (rad^2/Hz) of one noise source.

    isf, signs and carrier_density hold one value per bias point over a
    cycle, low_density one row per bias point over frequency.
    """
    isf = np.asarray(isf, dtype=float)
    weight = isf * np.asarray(signs, dtype=float)
    low = np.asarray(low_density, dtype=float)
    high = weight * np.asarray(carrier_density, dtype=float)
    if low.shape != (isf.size, np.size(frequency)):
        raise MeasureError("noise densities must hold one row per bias point")
    average = (weight[:, None] * low).mean(axis=0)
    variance = float(np.mean(high ** 2) - np.mean(high) ** 2)
    return (average ** 2 + variance) / (2 * math.pi * np.asarray(frequency, dtype=float)) ** 2


# Edge jitter of dividers, buffers and the detector

def held_edge_spectrum(density, white_density, current, tau, rate):
    """Timing spectrum (s^2/Hz) of an edge from the noise current at its crossing.

    The noise current is integrated on the node over the time tau from the
    start of the edge to its crossing, which gives the output noise voltage,
    and divided by the slew (current over node capacitance). Flicker moves
    every edge alike, while white noise is fresh on each edge and folds into
    the band up to half the edge rate.
    """
    if not current > 0 or not tau > 0 or not rate > 0:
        raise MeasureError("edge current, time and rate must be positive")
    density = np.asarray(density, dtype=float) ** 2
    white = float(white_density) ** 2
    return (tau / current) ** 2 * np.maximum(density - white, 0) + white * tau / (current ** 2 * rate)


def input_edge_spectrum(frequency, density, slew, rate):
    """Timing spectrum (s^2/Hz) from the noise voltage at a slewing input node, with everything above half the rate folded in."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if not slew > 0 or not rate > 0:
        raise MeasureError("slew and rate must be positive")
    above = frequency >= rate / 2
    folded = float(np.sum(segment_areas(frequency[above], power[above]))) * 2 / rate if above.sum() > 1 else 0.0
    return (power + folded) / slew ** 2


# Decks

def code_sources(vdd, coarse, fine=FINE):
    lines = [f"Vcoarse{bit} coarse{bit} 0 dc {vdd if coarse >> bit & 1 else 0}" for bit in range(3)]
    lines += [f"Vfine{index} fine{index} 0 dc {vdd if index < fine else 0}" for index in range(16)]
    return "\n".join(lines)


# The TSPC stages and the detector flop reach the tank only back through
# cml2cmos and both CML stages. Without them an unkicked run's tank crossings
# moved by under 0.05 fs over 16 ns, against some 400 fs for a kick, and at DC
# their dynamic nodes float, which sent every held operating point through gmin
# stepping. They stay in the run whose edges the chain's noise is read from.
LOGIC_CHAIN = """\
Xdiv8 div4 div8 vdd_load 0 div_tspc
Xdiv16 div8 fb vdd_load 0 div_tspc
Xcount2 fb count2 vdd_load 0 div_tspc
Xfb_flop fb vdd_load vdd_load 0 0 vdd_load vdd_load fb_q sky130_fd_sc_hd__dfrtp_1
Cw_div8 div8 0 5f
Cw_fb fb 0 15f
Cw_count2 count2 0 3f"""


def oscillator_circuit(header, netlist, vdd, coarse, vctrl, coil=True, chain=True):
    """Oscillator with its coil, bias block, the feedback divider and both output buffers as its loads, as in pll_top."""
    fines = " ".join(f"fine{index}" for index in range(16))
    coil_line = "Xcoil tank_p tank_n vdd 0 coil" if coil else "* the coil is left out, the tank nodes are held"
    logic = LOGIC_CHAIN if chain else "* the TSPC stages and the detector flop on fb are left out"
    return f"""\
.include "{header}"
.include "{netlist}"

* supplies and bias
Vdd_source vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Xbias ibias ibias_cml ibias_pump ibias_buffer ibias_half vdd_load 0 bias
XRpump_load ibias_pump 0 0 sky130_fd_pr__res_high_po w=0.35 l=20

* control voltage and codes
Vctrl vctrl 0 dc {vctrl}
Vforce force_mid 0 dc 0
{code_sources(vdd, coarse)}

{coil_line}
Xdut tank_p tank_n vctrl coarse0 coarse1 coarse2 {fines} force_mid ibias vdd 0 vco

* feedback divider down to fb, with the detector flop and count divider on fb
Xcml_bias ibias_cml nbias1 nbias2 vdd_load 0 cml_bias
Xdivider1 tank_p tank_n divide2_p divide2_n nbias1 vdd_load 0 div_cml
Xdivider2 divide2_p divide2_n divide4_p divide4_n nbias2 vdd_load 0 div_cml
Xcml2cmos divide4_p divide4_n div4 vdd_load 0 cml2cmos
Cw_divide2_p divide2_p 0 8f
Cw_divide2_n divide2_n 0 8f
Cw_divide4_p divide4_p 0 10f
Cw_divide4_n divide4_n 0 10f
Cw_div4 div4 0 5f
{logic}

* output buffer into the converter
Xbuffer tank_p tank_n out_p out_n half_clock_p half_clock_n ibias_buffer vdd_load 0 outbuf
Cout_p out_p 0 150f
Cout_n out_n 0 150f

{half_rate_load(vdd)}\
"""


OSCILLATOR_SAVED = ["v(tank_p)", "v(tank_n)", "v(xdut.source_p)", "v(xdut.source_n)", "v(xdut.tail)"]
CHAIN_SAVED = [
    "v(nbias1)", "v(nbias2)", "v(ibias_buffer)",
    "v(xdivider1.clock_p)", "v(xdivider1.clock_n)", "v(xdivider1.master_p)", "v(xdivider1.master_n)",
    "v(divide2_p)", "v(divide2_n)",
    "v(xdivider2.clock_p)", "v(xdivider2.clock_n)", "v(xdivider2.master_p)", "v(xdivider2.master_n)",
    "v(divide4_p)", "v(divide4_n)", "v(xcml2cmos.gate_p)", "v(xcml2cmos.amp_p)", "v(div4)",
    "v(xdiv8.second)", "v(xdiv8.state_b)", "v(div8)", "v(xdiv16.second)", "v(xdiv16.state_b)", "v(fb)",
    "v(xbuffer.first_p)", "v(xbuffer.first_n)", "v(half_clock_p)", "v(half_clock_n)", "v(out_p)", "v(out_n)",
    "v(ibias_half)", "v(xhalf.follow_gate_p)", "v(xhalf.follow_gate_n)", "v(xhalf.clock_p)", "v(xhalf.clock_n)",
    "v(xhalf.master_p)", "v(xhalf.master_n)",
    "v(xhalf.slave_p)", "v(xhalf.slave_n)", "v(out_half_p)", "v(out_half_n)",
]


def kick_source(kicks):
    points = ["0 0"]
    for kick in kicks:
        peak = 2 * kick.charge / KICK_WIDTH
        points += [f"{kick.time - KICK_WIDTH / 2:.6e} 0", f"{kick.time:.6e} {peak:.6e}", f"{kick.time + KICK_WIDTH / 2:.6e} 0"]
    return "Ikick tank_n tank_p pwl(" + " ".join(points) + ")"


def transient_deck(header, netlist, vdd, coarse, vctrl, stop, saved, name, kicks=None):
    """Oscillator started by a large kick, with the small kicks and without the logic chain when given kicks."""
    kick = kick_source(kicks) if kicks else "* no small kicks in this run"
    names = " ".join(saved)
    return f"""* oscillator transient: {name}
{oscillator_circuit(header, netlist, vdd, coarse, vctrl, chain=not kicks)}
* start-up kick
Istart tank_n tank_p pulse(0 4m 0 20p 20p 100p 1)
{kick}

* KLU for this transient, never for the .noise decks, which it breaks
.options method=trap klu
.save {names}
.control
tran {STEP:g} {stop:g} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {names}
.endc
.end
"""


def bias_points(reference, count=BIAS_POINTS):
    """Node voltages at count phases over the last whole cycle, phase 0 at the rising zero crossing."""
    rises, _ = differential_edges(reference)
    if rises.size < 3:
        raise MeasureError("reference run holds no whole cycle")
    start, stop = rises[-2], rises[-1]
    phases = 2 * math.pi * np.arange(count) / count
    times = start + (stop - start) * phases / (2 * math.pi)
    values = {}
    for name in OSCILLATOR_SAVED:
        if name not in reference:
            raise MeasureError(f"reference run has no {name}")
        values[name] = np.interp(times, reference["time"], reference[name])
    return phases, values


def held_deck(header, netlist, vdd, coarse, vctrl, points, currents=None):
    """Oscillator without its coil at frozen points of the cycle.

    Without currents every node of the pair and tail is held, and the deck
    prints what the source and tail holds deliver, which is the current the
    capacitors carry at that instant. With currents those holds become DC
    current sources, so each point keeps its bias while the degeneration and
    tail see their own impedance, and the deck runs .noise on the
    differential tank current.
    """
    count = len(points["v(tank_p)"])
    noise = currents is not None
    inner = "I" if noise else "V"
    lines = [f"* oscillator held at {count} points of its cycle",
             oscillator_circuit(header, netlist, vdd, coarse, vctrl, coil=False, chain=False),
             "* With the tank held, the divider latches sit balanced at DC, and at the slow corner",
             "* the operating point of the extracted stages fails gmin and source stepping and",
             "* falls back to a transient op that can run for many minutes. A 1 Tohm shunt on",
             "* every node settles it at once; its noise is many decades below the devices'.",
             "* At fast the held points still fail plain Newton, and source stepping then takes",
             "* half the iterations of gmin stepping for the same operating point.",
             ".options rshunt=1e12 gminsteps=0",
             "* holds",
             f"Vh_p tank_p 0 dc 0{' ac 1' if noise else ''}",
             "Vh_n tank_n 0 dc 0",
             f"{inner}h_sp xdut.source_p 0 dc 0",
             f"{inner}h_sn xdut.source_n 0 dc 0",
             f"{inner}h_tail xdut.tail 0 dc 0"]
    if noise:
        lines += [
            "* differential tank current, half of p less n",
            "Hsense_p sense_half 0 Vh_p 0.5",
            "Hsense sense sense_half Vh_n -0.5",
            "* the coil on its own, for its stationary noise",
            "Xcoil_alone coil_p coil_n coil_tap 0 coil",
            f"Vcoil_p coil_p 0 dc {vdd} ac 1",
            f"Vcoil_n coil_n 0 dc {vdd}",
            f"Vcoil_tap coil_tap 0 dc {vdd}",
            "Hcoil_p coil_half 0 Vcoil_p 0.5",
            "Hcoil coil_sense coil_half Vcoil_n -0.5",
        ]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    # One sweep runs from the band up past the carrier, and the carrier is read off by interpolation.
    sweep = f"dec {BLOCK_POINTS_PER_DECADE} {BAND[0]:g} {NOISE_TOP:g} 1"
    if noise:
        lines += [f"noise v(coil_sense) vcoil_p {sweep}", "setplot noise1", "wrdata coil.txt onoise_spectrum"]
    analysis = 1
    for index in range(count):
        lines += [f"alter vh_p dc = {points['v(tank_p)'][index]:.6f}",
                  f"alter vh_n dc = {points['v(tank_n)'][index]:.6f}"]
        if noise:
            lines += [f"alter ih_sp dc = {currents['sp'][index]:.6e}",
                      f"alter ih_sn dc = {currents['sn'][index]:.6e}",
                      f"alter ih_tail dc = {currents['tail'][index]:.6e}",
                      "op",
                      f"let bias_sp_{index} = v(xdut.source_p)",
                      f"let bias_sn_{index} = v(xdut.source_n)",
                      f"let bias_tail_{index} = v(xdut.tail)",
                      f"print bias_sp_{index} bias_sn_{index} bias_tail_{index}"]
            lines += [f"noise v(sense) vh_p {sweep}", f"setplot noise{2 * analysis + 1}", f"wrdata point{index}.txt all"]
            analysis += 1
        else:
            lines += [f"alter vh_sp dc = {points['v(xdut.source_p)'][index]:.6f}",
                      f"alter vh_sn dc = {points['v(xdut.source_n)'][index]:.6f}",
                      f"alter vh_tail dc = {points['v(xdut.tail)'][index]:.6f}",
                      "op",
                      f"let hold_sp_{index} = i(vh_sp)",
                      f"let hold_sn_{index} = i(vh_sn)",
                      f"let hold_tail_{index} = i(vh_tail)",
                      f"print hold_sp_{index} hold_sn_{index} hold_tail_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Edge stages

@dataclass
class Stage:
    name: str
    group: str
    cell: str
    outputs: tuple
    holds: dict = field(default_factory=dict)
    kind: str = "held"
    timing: str = ""
    rate: str = "reference"


def node_map(prefix, ports):
    """Map from the transient's node names to a copy's, for one instance."""
    def convert(name):
        if name.startswith(prefix + "."):
            return "x{tag}" + name[len(prefix):]
        if name in ports:
            return "{tag}_" + ports[name]
        raise MeasureError(f"node {name} is not part of {prefix}")
    return convert


def stage(name, group, cell, prefix, ports, outputs, inputs=(), **options):
    convert = node_map(prefix, ports)
    holds = {node: convert(node) for node in tuple(outputs) + tuple(inputs)}
    return Stage(name, group, cell, tuple(outputs), holds, **options)


DIVIDER_CELL = """X{tag} {tag}_clk_p {tag}_clk_n {tag}_out_p {tag}_out_n {tag}_nbias vdd 0 div_cml
V{tag}_clk_p {tag}_clk_p 0 dc {vdd}
V{tag}_clk_n {tag}_clk_n 0 dc {vdd}"""
CML2CMOS_CELL = """X{tag} {tag}_in_p {tag}_in_n {tag}_out vdd 0 cml2cmos
V{tag}_in_p {tag}_in_p 0 dc {vdd} ac 1
V{tag}_in_n {tag}_in_n 0 dc {vdd}"""
TSPC_CELL = """X{tag} {tag}_clk {tag}_out vdd 0 div_tspc
V{tag}_clk {tag}_clk 0 dc 0"""
BUFFER_CELL = """X{tag} {tag}_in_p {tag}_in_n {tag}_out_p {tag}_out_n {tag}_tap_p {tag}_tap_n {tag}_ibias vdd 0 outbuf
V{tag}_in_p {tag}_in_p 0 dc {vdd}
V{tag}_in_n {tag}_in_n 0 dc {vdd}"""
HALFBUF_CELL = """X{tag} {tag}_in_p {tag}_in_n {tag}_clk_p {tag}_clk_n {tag}_out_p {tag}_out_n {tag}_ibias {tag}_half_en vdd 0 halfbuf
V{tag}_in_p {tag}_in_p 0 dc {vdd}
V{tag}_in_n {tag}_in_n 0 dc {vdd}
V{tag}_clk_p {tag}_clk_p 0 dc {vdd}
V{tag}_clk_n {tag}_clk_n 0 dc {vdd}
V{tag}_half_en {tag}_half_en 0 dc {vdd}"""
REFBUF_CELL = """X{tag} {tag}_in {tag}_ref vdd 0 refbuf
* off-chip source impedance
R{tag} {tag}_source {tag}_in 50
V{tag}_source {tag}_source 0 dc 0 ac 1"""
PFD_CELL = """X{tag} {tag}_ref {tag}_fb {tag}_up {tag}_up_b {tag}_dn {tag}_dn_b vdd 0 pfd
V{tag}_ref {tag}_ref 0 dc 0
V{tag}_fb {tag}_fb 0 dc 0"""
PUMP_CELL = """X{tag} {tag}_up {tag}_up_b {tag}_dn {tag}_dn_b {tag}_vctrl {tag}_ibias {tag}_force {tag}_enable vdd 0 pump
V{tag}_up {tag}_up 0 dc 0
V{tag}_up_b {tag}_up_b 0 dc {vdd}
V{tag}_dn {tag}_dn 0 dc 0
V{tag}_dn_b {tag}_dn_b 0 dc {vdd}
V{tag}_vctrl {tag}_vctrl 0 dc {vctrl}
V{tag}_force {tag}_force 0 dc 0
V{tag}_enable {tag}_enable 0 dc {vdd}"""


def feedback_stages():
    """Stages from the tank to fb, named as in the oscillator transient, from fb upstream."""
    divider = {"divide2_p": "out_p", "divide2_n": "out_n", "nbias1": "nbias"}
    second = {"divide4_p": "out_p", "divide4_n": "out_n", "nbias2": "nbias"}
    group = "divider_refbuf"
    return [
        stage("tspc 2 output", group, TSPC_CELL, "xdiv16", {"fb": "out"}, ["fb"], ["xdiv16.state_b"]),
        stage("tspc 2 latch", group, TSPC_CELL, "xdiv16", {"div8": "clk"}, ["xdiv16.state_b"], ["div8", "xdiv16.second"]),
        stage("tspc 1 output", group, TSPC_CELL, "xdiv8", {"div8": "out"}, ["div8"], ["xdiv8.state_b"]),
        stage("tspc 1 latch", group, TSPC_CELL, "xdiv8", {"div4": "clk"}, ["xdiv8.state_b"], ["div4", "xdiv8.second"]),
        stage("cml2cmos output", group, CML2CMOS_CELL, "xcml2cmos", {"div4": "out"}, ["div4"], ["xcml2cmos.amp_p"]),
        stage("cml2cmos amplifier", group, CML2CMOS_CELL, "xcml2cmos", {}, ["xcml2cmos.amp_p"], ["xcml2cmos.gate_p"]),
        stage("cml2cmos input", group, CML2CMOS_CELL, "xcml2cmos", {}, ["xcml2cmos.gate_p"],
              kind="input", timing="xcml2cmos.amp_p"),
        stage("divider 2", group, DIVIDER_CELL, "xdivider2", second, ["divide4_p", "divide4_n"],
              ["xdivider2.clock_p", "xdivider2.clock_n", "xdivider2.master_p", "xdivider2.master_n", "nbias2"]),
        stage("divider 1", group, DIVIDER_CELL, "xdivider1", divider, ["divide2_p", "divide2_n"],
              ["xdivider1.clock_p", "xdivider1.clock_n", "xdivider1.master_p", "xdivider1.master_n", "nbias1"]),
    ]


def buffer_stages():
    ports = {"tank_p": "in_p", "tank_n": "in_n", "out_p": "out_p", "out_n": "out_n", "half_clock_p": "tap_p",
             "half_clock_n": "tap_n", "ibias_buffer": "ibias"}
    group = "output_buffer"
    first = ["xbuffer.first_p", "xbuffer.first_n"]
    second = ["half_clock_p", "half_clock_n"]
    return [
        stage("buffer 3", group, BUFFER_CELL, "xbuffer", ports, ["out_p", "out_n"], second + ["ibias_buffer"], rate="carrier"),
        stage("buffer 2", group, BUFFER_CELL, "xbuffer", ports, second, first + ["ibias_buffer"], rate="carrier"),
        stage("buffer 1", group, BUFFER_CELL, "xbuffer", ports, first, ["tank_p", "tank_n", "ibias_buffer"], rate="carrier"),
    ]


def half_stages():
    """halfbuf's output stage, flop slave and clock followers, whose edges reach out_half directly."""
    ports = {"divide2_p": "in_p", "divide2_n": "in_n", "half_clock_p": "clk_p", "half_clock_n": "clk_n",
             "out_half_p": "out_p", "out_half_n": "out_n", "ibias_half": "ibias"}
    slave = ["xhalf.slave_p", "xhalf.slave_n"]
    master = ["xhalf.master_p", "xhalf.master_n"]
    clock = ["xhalf.clock_p", "xhalf.clock_n"]
    return [
        stage("half buffer output", HALF_GROUP, HALFBUF_CELL, "xhalf", ports, ["out_half_p", "out_half_n"],
              slave + ["ibias_half"], rate="half"),
        stage("half flop slave", HALF_GROUP, HALFBUF_CELL, "xhalf", ports, slave, master + clock + ["ibias_half"],
              rate="half"),
        # The followers' gates are held, not the clock pins. Through the coupling
        # capacitors a held pin would leave both gates at vdd and the outputs
        # balanced, with no current to charge them. The gates' 19 kOhm bias
        # noise, about 0.04 ps, is left out with them.
        stage("half clock follower", HALF_GROUP, HALFBUF_CELL, "xhalf", ports, clock,
              ["xhalf.follow_gate_p", "xhalf.follow_gate_n", "ibias_half"], rate="carrier"),
    ]


def reference_stages():
    group = "divider_refbuf"
    ports = {"ref": "ref"}
    return [
        stage("refbuf output", group, REFBUF_CELL, "xrefbuf", ports, ["ref"], ["xrefbuf.stage3"]),
        stage("refbuf 3", group, REFBUF_CELL, "xrefbuf", ports, ["xrefbuf.stage3"], ["xrefbuf.stage2"]),
        stage("refbuf 2", group, REFBUF_CELL, "xrefbuf", ports, ["xrefbuf.stage2"], ["xrefbuf.stage1"]),
        stage("refbuf input", group, REFBUF_CELL, "xrefbuf", ports, ["xrefbuf.in_ac"], kind="input", timing="xrefbuf.stage1"),
    ]


def detector_stages(side):
    """UP or DN path from the detector's clock input to the pump switch gate, from the switch upstream."""
    flop = f"xpfd.x{side}_flop"
    pfd_ports = {"ref": "ref", "fb": "fb", "up": "up", "up_b": "up_b", "dn": "dn", "dn_b": "dn_b"}
    clock = "ref" if side == "up" else "fb"
    group = "pump_pfd"

    # Every copy also holds reset_b at its value on the edge, which spares the operating point a search
    # through the detector's reset loop.
    def pfd_stage(name, outputs, inputs=()):
        inputs = tuple(inputs) + (() if "xpfd.reset_b" in inputs else ("xpfd.reset_b",))
        return stage(f"{side} {name}", group, PFD_CELL, "xpfd", pfd_ports, outputs, inputs)

    flop_stages = [
        pfd_stage("flop output", [f"xpfd.{side}_q"], [f"{flop}.a_1283_21#"]),
        pfd_stage("flop slave", [f"{flop}.a_1283_21#"], [f"{flop}.a_1108_47#", "xpfd.reset_b"]),
        pfd_stage("flop transfer", [f"{flop}.a_1108_47#"], [f"{flop}.a_761_289#", f"{flop}.a_193_47#", f"{flop}.a_27_47#"]),
        pfd_stage("flop clock", [f"{flop}.a_193_47#"], [f"{flop}.a_27_47#"]),
        pfd_stage("flop clock input", [f"{flop}.a_27_47#"], [clock]),
    ]
    pump_ports = {"up": "up", "dn_b": "dn_b", "ibias_pump": "ibias"}
    if side == "up":
        # up_b follows up and dn stays low, as at the start of an UP pulse
        gate = PUMP_CELL.replace("{tag}_up_b 0 dc {vdd}", "{tag}_up_b 0 dc 0")
        return [
            stage("up pump gate", group, gate, "xpump", pump_ports, ["xpump.up_on_b"], ["up", "ibias_pump"]),
            pfd_stage("driver", ["up"], ["xpfd.up_n"]),
            pfd_stage("inverter", ["xpfd.up_n"], ["xpfd.up_q"]),
        ] + flop_stages
    gate = PUMP_CELL.replace("{tag}_dn 0 dc 0", "{tag}_dn 0 dc {vdd}")
    return [
        stage("dn pump gate", group, gate, "xpump", pump_ports, ["xpump.dn_on"], ["dn_b", "ibias_pump"]),
        pfd_stage("driver", ["dn_b"], ["xpfd.dn_t"]),
        pfd_stage("pass gate", ["xpfd.dn_t"], ["xpfd.dn_q"]),
    ] + flop_stages


def signal(table, outputs):
    for name in outputs:
        if f"v({name})" not in table:
            raise MeasureError(f"transient has no v({name})")
    value = table[f"v({outputs[0]})"]
    return value - table[f"v({outputs[1]})"] if len(outputs) == 2 else value


def last_crossing(time, value, level, before, edge=None):
    edges = []
    for direction in ("rise", "fall") if edge is None else (edge,):
        found = measure.crossings(time, value, level, direction)
        edges += [(moment, direction) for moment in found[found < before]]
    if not edges:
        raise MeasureError(f"no crossing of {level:g} before {before:.4g} s")
    return max(edges)


def slope_at(time, value, moment):
    return float(np.interp(moment, time, np.gradient(value, time)))


def edge_points(table, stages, vdd, start, first_edge="rise"):
    """Hold values, slew and edge time of each stage, from the first stage's last edge upstream."""
    time = table["time"]
    limit, points = time[-1], []
    for index, item in enumerate(stages):
        timing = (item.timing,) if item.kind == "input" else item.outputs
        value = signal(table, timing)
        level = 0.0 if len(timing) == 2 else vdd / 2
        moment, direction = last_crossing(time, value, level, limit, first_edge if index == 0 else None)
        if moment < start:
            raise MeasureError(f"{item.name}: no edge after {start:.4g} s")
        if item.kind == "input":
            node = signal(table, item.outputs)
            points.append({"time": moment, "edge": direction, "slew": abs(slope_at(time, node, moment))})
        else:
            window = (time >= moment - 1e-9) & (time <= moment + 1e-9)
            slew = abs(slope_at(time, value, moment))
            half_swing = 0.5 * (value[window].max() - value[window].min())
            holds = {copy: float(np.interp(moment, time, signal(table, (node,)))) for node, copy in item.holds.items()}
            points.append({"time": moment, "edge": direction, "slew": slew, "tau": half_swing / slew, "holds": holds})
        if not points[-1]["slew"] > 0:
            raise MeasureError(f"{item.name}: the edge has no slew")
        limit = moment
    return points


BIAS_LOADS = """* consumer diodes on the bias outputs that no block here takes
Xvco_diode ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcml_diode ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbuf_diode ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhalf_diode ibias_half ibias_half 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"""

DETECTOR_SAVED = ["v(ibias_pump)", "v(up)", "v(dn)", "v(up_b)", "v(dn_b)", "v(ref)", "v(fb)",
                  "v(xrefbuf.in_ac)", "v(xrefbuf.stage1)", "v(xrefbuf.stage2)", "v(xrefbuf.stage3)",
                  "v(xpfd.reset_b)", "v(xpfd.up_q)", "v(xpfd.up_n)", "v(xpfd.dn_q)", "v(xpfd.dn_t)",
                  "v(xpump.up_on_b)", "v(xpump.dn_on)"] + [
    f"v(xpfd.x{side}_flop.{node})" for side in ("up", "dn")
    for node in ("a_27_47#", "a_193_47#", "a_761_289#", "a_1108_47#", "a_1283_21#")]


def detector_deck(header, netlist, vdd, vctrl, reference_hz):
    """Reference buffer, detector and pump with aligned edges, as in lock."""
    period = 1 / reference_hz
    half = period / 2 - DETECTOR_EDGE
    names = " ".join(DETECTOR_SAVED)
    return f"""* detector edges in lock
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd 0 bias
{BIAS_LOADS}

* reference through 50 ohm with 100 ps edges
Vref ref_source 0 pulse(0 {vdd} 1n {DETECTOR_EDGE:g} {DETECTOR_EDGE:g} {half:g} {period:g})
Rref ref_source ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
* fb from a second buffer on the same source, so the detector sees the aligned edges of lock
Xrefbuf_fb ref_in fb vdd 0 refbuf
Xlogic2 ref logic2 vdd 0 div_tspc
Xcount2 fb count2 vdd 0 div_tspc
Cw_ref ref 0 15f
Cw_fb fb 0 15f
Cw_logic2 logic2 0 3f
Cw_count2 count2 0 3f

Xpfd ref fb up up_b dn dn_b vdd 0 pfd
Xlock ref up dn in_window vdd 0 lock_flop
Xpump up up_b dn dn_b vctrl ibias_pump force_mid pump_en vdd 0 pump
Cw_up up 0 5f
Cw_up_b up_b 0 5f
Cw_dn dn 0 5f
Cw_dn_b dn_b 0 5f
* vctrl held where the loop holds it
Vctrl vctrl 0 dc {vctrl}
Vpump_en pump_en 0 dc {vdd}
Vforce force_mid 0 dc 0

* The detector's flops have two DC states, and at fast the operating point
* landed on either with the lock flop's arbiter beside them, so the first UP
* pulse moved ahead of the judged window. The nodeset starts them reset.
.nodeset v(up)=0 v(dn)=0 v(up_b)={vdd} v(dn_b)={vdd}

* KLU for this transient, never for the .noise decks, which it breaks
.options method=trap klu
.save {names}
.control
tran {DETECTOR_STEP:g} {1e-9 + DETECTOR_CYCLES * period:g} 0 {DETECTOR_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata detector.txt {names}
.endc
.end
"""


def copy_text(item, tag, point, vdd, vctrl):
    """One stage's own copy of its cell, with its holds and its sensed current."""
    cell = item.cell.format(tag=tag, vdd=vdd, vctrl=vctrl)
    lines = [f"* {item.name}"]
    if item.kind == "input":
        return "\n".join(lines + [cell]), None
    holds = {copy.format(tag=tag): value for copy, value in point["holds"].items()}
    for line in cell.splitlines():
        words = line.split()
        if line.startswith("V") and len(words) > 1 and words[1] in holds:
            continue
        lines.append(line)
    outputs = [item.holds[node].format(tag=tag) for node in item.outputs]
    names = {}
    for index, (node, value) in enumerate(holds.items()):
        source = f"V{tag}_h{index}"
        names[node] = source
        lines.append(f"{source} {node} 0 dc {value:.6f}{' ac 1' if node == outputs[0] else ''}")
    if len(outputs) == 2:
        lines += [f"H{tag}_half {tag}_half 0 {names[outputs[0]]} 1", f"H{tag} {tag}_sense {tag}_half {names[outputs[1]]} -1"]
        current = f"i({names[outputs[0]]}) - i({names[outputs[1]]})"
    else:
        lines.append(f"H{tag} {tag}_sense 0 {names[outputs[0]]} 1")
        current = f"i({names[outputs[0]]})"
    return "\n".join(lines), (names[outputs[0]], current)


def stage_groups(stages, size=STAGES_PER_DECK):
    """(first, last) index ranges of the stage decks: runs of stages on the same cell, at most size each.

    A pump copy sends every analysis of its deck through gmin stepping, and a
    single deck for all stages took 8 minutes. Every analysis also solves and
    sums every copy in its deck, so the detector's seven copies go in two decks.
    """
    groups, first = [], 0
    while first < len(stages):
        last = first + 1
        while last < len(stages) and stages[last].cell == stages[first].cell and last - first < size:
            last += 1
        groups.append((first, last))
        first = last
    return groups


def stage_deck(header, netlist, vdd, vctrl, stages, points, first):
    """Each edge stage of one chain in its own copy; tags count on from first."""
    lines = [f"* edge stages from {stages[0].name}", f'.include "{header}"', f'.include "{netlist}"', f"Vdd vdd 0 {vdd}", ""]
    sweep = f"dec {BLOCK_POINTS_PER_DECADE} {BAND[0]:g} {NOISE_TOP:g}"
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    analyses = []
    for index, (item, point) in enumerate(zip(stages, points), start=first):
        tag = f"s{index}"
        text, sensed = copy_text(item, tag, point, vdd, vctrl)
        lines += [text, ""]
        if sensed is None:
            source = next(line.split()[0] for line in text.splitlines() if line.endswith("ac 1"))
            node = item.holds[item.outputs[0]].format(tag=tag)
            analyses.append(f"noise v({node}) {source.lower()} {sweep}")
        else:
            control += [f"let current_{tag} = {sensed[1]}", f"print current_{tag}"]
            analyses.append(f"noise v({tag}_sense) {sensed[0].lower()} {sweep}")
    for number, analysis in enumerate(analyses):
        control += [analysis, f"setplot noise{2 * number + 1}", f"wrdata s{first + number}.txt onoise_spectrum"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def loop_deck(header, netlist, vdd, vctrl):
    """The pump with both switches on, the filter and the window comparators, each on a held vctrl."""
    sweep = f"dec {BLOCK_POINTS_PER_DECADE} {BAND[0]:g} {NOISE_TOP:g}"
    return f"""* pump, filter and window comparators on a held vctrl
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {vdd}
Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd 0 bias
{BIAS_LOADS}

* both switches on, as during the detector pulse in lock
Xpump pump_up pump_up_b pump_dn pump_dn_b pump_vctrl ibias_pump pump_force pump_enable vdd 0 pump
Vpump_up pump_up 0 dc {vdd}
Vpump_up_b pump_up_b 0 dc 0
Vpump_dn pump_dn 0 dc {vdd}
Vpump_dn_b pump_dn_b 0 dc 0
Vpump_force pump_force 0 dc 0
Vpump_enable pump_enable 0 dc {vdd}
Vpump_vctrl pump_vctrl 0 dc {vctrl} ac 1
Hpump pump_sense 0 Vpump_vctrl 1

Xfilter filter_vctrl 0 loop_filter
Vfilter_vctrl filter_vctrl 0 dc {vctrl} ac 1
Hfilter filter_sense 0 Vfilter_vctrl 1

Xwindow window_vctrl window_above window_below vdd 0 window_cmp
Vwindow_vctrl window_vctrl 0 dc {vctrl} ac 1
Hwindow window_sense 0 Vwindow_vctrl 1

.control
set wr_singlescale
set wr_vecnames
noise v(pump_sense) vpump_vctrl {sweep} 1
setplot noise1
wrdata pump.txt all
noise v(filter_sense) vfilter_vctrl {sweep}
setplot noise3
wrdata filter.txt onoise_spectrum
noise v(window_sense) vwindow_vctrl {sweep}
setplot noise5
wrdata window.txt onoise_spectrum
.endc
.end
"""


# Reading the noise runs

def device_densities(path):
    """Noise density of every device at the sensed output, one array per device."""
    table = measure.read_table(path, ["frequency", "onoise_spectrum"])
    devices = {}
    for name, values in table.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum" or PART.search(name):
            continue
        devices[name[len("onoise."):]] = values
    if not devices:
        raise MeasureError(f"{path} holds no device noise")
    total = np.sqrt(sum(values ** 2 for values in devices.values()))
    if not np.allclose(total, table["onoise_spectrum"], rtol=0.02, atol=1e-30):
        raise MeasureError(f"{path}: the device noises do not add up to the total")
    return table["frequency"], devices


def total_density(path):
    table = measure.read_table(path, ["frequency", "onoise_spectrum"])
    return table["frequency"], table["onoise_spectrum"]


def on_grid(grid, frequency, values):
    """Log-log interpolation onto grid, which must lie within the swept frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-6) or grid[-1] > frequency[-1] * (1 + 1e-6):
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {grid[0]:g} to {grid[-1]:g} Hz")
    if not np.all(np.isfinite(values)):
        raise MeasureError("noise density holds a non-finite value")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, 1e-300))))


def white_level(frequency, density):
    return float(on_grid(np.array([WHITE_HZ]), frequency, density)[0])


def oscillator_part(device):
    """Group and part of a device in the held runs; an element at the top level (halfbuf's enable resistor) has no dots."""
    parts = device.split(".")
    top = parts[1] if len(parts) > 1 else parts[0]
    name = parts[2] if len(parts) > 2 else ""
    if top == "xbias":
        return "bias_comparators", "bias block (through the tail)"
    if top != "xdut":
        return "oscillator", "tank loads (dividers, buffers)"
    if name in ("xm1", "xm2"):
        return "oscillator", "cross-coupled pair"
    if name in ("xm3", "xm4", "xr3"):
        return "oscillator", "tail and its mirror"
    if name in ("xr1", "xr2"):
        return "oscillator", "degeneration"
    return "oscillator", "varactors and banks"


def oscillator_spectra(folder, grid, isf, signs, carrier_hz):
    """Free-running phase spectrum of each part of the oscillator, from the held points and the coil."""
    carrier = np.array([carrier_hz])
    lows, highs = [], []
    for index in range(isf.size):
        frequency, devices = device_densities(folder / f"point{index}.txt")
        lows.append({name: on_grid(grid, frequency, values) for name, values in devices.items()})
        highs.append({name: float(on_grid(carrier, frequency, values)[0]) for name, values in devices.items()})
    names = set(lows[0])
    if any(set(low) != names for low in lows):
        raise MeasureError("the held points list different devices")
    parts = {}
    for name in sorted(names):
        weight = signs if TAIL.match(name) else np.ones(isf.size)
        spectrum = oscillator_spectrum(grid, isf, weight, np.array([low[name] for low in lows]),
                                       np.array([high[name] for high in highs]))
        key = oscillator_part(name)
        parts[key] = parts.get(key, 0) + spectrum
    frequency, density = total_density(folder / "coil.txt")
    low = np.tile(on_grid(grid, frequency, density), (isf.size, 1))
    high = np.full(isf.size, on_grid(carrier, frequency, density)[0])
    parts[("oscillator", "coil")] = oscillator_spectrum(grid, isf, np.ones(isf.size), low, high)
    return parts


def flicker_corner(grid, spectrum):
    """Offset below which the 1/f^3 part passes the 1/f^2 part, taking the top of the band as pure 1/f^2."""
    excess = spectrum * grid ** 2 / (spectrum[-1] * grid[-1] ** 2) - 1
    above = np.nonzero(excess >= 1)[0]
    if above.size == 0:
        return None
    last = above[-1]
    if last + 1 >= grid.size:
        return float(grid[-1])
    fraction = (excess[last] - 1) / (excess[last] - excess[last + 1])
    return float(np.exp(np.log(grid[last]) + fraction * np.log(grid[last + 1] / grid[last])))


def pulse_share(table, vdd, period):
    """Mean width of the last UP and DN pulses over the reference period."""
    widths = []
    for name in ("v(up)", "v(dn)"):
        if name not in table:
            raise MeasureError(f"detector run has no {name}")
        rises = measure.crossings(table["time"], table[name], vdd / 2, "rise")
        falls = measure.crossings(table["time"], table[name], vdd / 2, "fall")
        if rises.size == 0 or falls[falls > rises[-1]].size == 0:
            raise MeasureError(f"no whole {name} pulse")
        widths.append(falls[falls > rises[-1]][0] - rises[-1])
    share = float(np.mean(widths)) / period
    if not 0 < share < 0.5:
        raise MeasureError(f"detector pulse share {share:.3f} is not that of a loop in lock")
    return share


# Referral to the outputs

def edge_hz(rate, loop):
    """Edge rate in Hz of a stage's rate name: the carrier, half of it or the reference."""
    carrier_hz = loop["divide"] * loop["reference_hz"]
    rates = {"carrier": carrier_hz, "half": carrier_hz / 2, "reference": loop["reference_hz"]}
    if rate not in rates:
        raise MeasureError(f"unknown edge rate {rate!r}")
    return rates[rate]


def edge_timing(item, point, frequency, density, current, grid, rate_hz):
    """Timing spectrum (s^2/Hz) on grid of one stage's edges at rate_hz."""
    if item.kind == "input":
        return on_grid(grid, frequency, input_edge_spectrum(frequency, density, point["slew"], rate_hz))
    if current < 1e-9:
        raise MeasureError(f"{item.name}: no current charges the node at its crossing")
    return held_edge_spectrum(on_grid(grid, frequency, density), white_level(frequency, density),
                              current, point["tau"], rate_hz)


def edge_timings(folder, stages, points, figures, grid, loop):
    """Timing spectrum of every stage at its own rate."""
    timings = []
    for index, (item, point) in enumerate(zip(stages, points)):
        tag = f"s{index}"
        frequency, density = total_density(Path(folder) / f"{tag}.txt")
        current = abs(figures.get(f"current_{tag}", 0.0))
        timings.append(edge_timing(item, point, frequency, density, current, grid, edge_hz(item.rate, loop)))
    return timings


def referred(grid, loop, stages, timings):
    """Output phase spectrum (rad^2/Hz at the carrier) of each stage's timing spectrum.

    A feedback or reference edge reaches the output through the loop's
    low-pass, and an edge on an output path adds directly.
    """
    carrier_hz = loop["divide"] * loop["reference_hz"]
    low2 = np.abs(low_pass(grid, loop)) ** 2
    gain = (2 * math.pi * carrier_hz) ** 2
    return {(item.group, item.name): gain * np.asarray(timing) * (low2 if item.rate == "reference" else 1)
            for item, timing in zip(stages, timings)}


# halfbuf's flop retimes div2 on the 4 GHz clock, which comes from the tank
# through outbuf's first two stages and halfbuf's followers. Everything that
# reaches the main output through the loop reaches out_half unchanged in time,
# outbuf's third stage is left out, and halfbuf's followers, flop slave and
# output stage add directly. div2's own edges no longer reach out_half.
def output_pieces(pieces):
    """Phase pieces (rad^2/Hz at the carrier) at out and at out_half, given every piece."""
    main = {key: spectrum for key, spectrum in pieces.items() if key[0] != HALF_GROUP}
    half = {key: spectrum for key, spectrum in pieces.items() if key[0] != "output_buffer" or key in HALF_CLOCK_PARTS}
    return main, half


def group_spectra(pieces, groups, grid):
    spectra = {group: np.zeros_like(grid) for group in groups}
    for (group, part), spectrum in pieces.items():
        if group not in spectra:
            raise MeasureError(f"{part} belongs to {group}, which is not a source here")
        spectra[group] = spectra[group] + spectrum
    return spectra


def at_carrier(phase_spectrum, from_hz, to_hz):
    """A phase spectrum in radians of one carrier taken to another for the same time jitter."""
    return np.asarray(phase_spectrum, dtype=float) * (to_hz / from_hz) ** 2


# The estimate

def in_parallel(*jobs):
    """Run jobs two at a time, the most that the team allows one bench."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return [future.result() for future in [pool.submit(job) for job in jobs]]


def jitter(header, netlist, folder, loop, coarse, vctrl, vdd):
    """Random jitter by source over 10 kHz to 100 MHz, estimated from kicks and .noise; writes noise.md and phase_noise.txt."""
    check_loop(loop)
    folder = Path(folder)
    runs = folder / "noise_runs"
    run, own = Runner(), clock.thread_time()
    reference_hz, divide = loop["reference_hz"], loop["divide"]
    carrier_hz = divide * reference_hz
    grid = frequency_grid()

    # unkicked run, then the kicked one on its cycles beside the detector run
    stop = SETTLE + (kick_cycles(FULL_PHASES + HALF_PHASES) + 1) * NOMINAL_PERIOD * 1.02
    run(transient_deck(header, netlist, vdd, coarse, vctrl, stop, OSCILLATOR_SAVED + CHAIN_SAVED, "reference"),
              runs / "reference", "reference")
    reference = measure.read_table(runs / "reference" / "reference.txt")
    kicks = kick_schedule(reference)
    period = float(np.median(np.diff(differential_edges(reference)[0])))
    kick_stop = kicks[-1].time + (TAIL_CYCLES + 1) * period
    in_parallel(
        lambda: run(transient_deck(header, netlist, vdd, coarse, vctrl, kick_stop, OSCILLATOR_SAVED[:2], "kicked", kicks),
                          runs / "kicked", "kicked"),
        lambda: run(detector_deck(header, netlist, vdd, vctrl, reference_hz), runs / "detector", "detector"))
    kicked = measure.read_table(runs / "kicked" / "kicked.txt")
    detector = measure.read_table(runs / "detector" / "detector.txt")
    isf = impulse_sensitivity(reference, kicked, kicks)
    oscillator_hz = 1 / isf["period"]

    # edge stages at their crossings
    # The UP pulse starts as up_on_b falls and the DN pulse as dn_on rises.
    chains = [(feedback_stages(), reference, CHAIN_START, "rise"), (buffer_stages(), reference, SETTLE, "rise"),
              (half_stages(), reference, SETTLE, "rise"), (reference_stages(), detector, 2e-9, "rise"),
              (detector_stages("up"), detector, 2e-9, "fall"), (detector_stages("dn"), detector, 2e-9, "rise")]
    stages, points = [], []
    for chain, table, start, edge in chains:
        stages += chain
        points += edge_points(table, chain, vdd, start, edge)
    share = pulse_share(detector, vdd, 1 / reference_hz)

    # held points of the cycle, and the blocks
    phases, values = bias_points(reference)

    def oscillator_noise():
        log = run(held_deck(header, netlist, vdd, coarse, vctrl, values), runs / "held", "held")
        found = spice.figures(log)
        try:
            currents = {part: np.array([found[f"hold_{part}_{index}"] for index in range(phases.size)])
                        for part in ("sp", "sn", "tail")}
        except KeyError as error:
            raise MeasureError(f"held run printed no {error}") from error
        log = run(held_deck(header, netlist, vdd, coarse, vctrl, values, currents),
                        runs / "points", "points")
        found = spice.figures(log)
        for part, node in (("sp", "v(xdut.source_p)"), ("sn", "v(xdut.source_n)"), ("tail", "v(xdut.tail)")):
            for index in range(phases.size):
                name = f"bias_{part}_{index}"
                if name not in found:
                    raise MeasureError(f"noise run printed no {name}")
                if abs(found[name] - values[node][index]) > 0.03:
                    raise MeasureError(f"point {index}: {node} settled at {found[name]:.3f} V, not {values[node][index]:.3f} V")

    jobs = [oscillator_noise, lambda: run(loop_deck(header, netlist, vdd, vctrl), runs / "blocks", "loop")]
    for first, last in stage_groups(stages):
        deck = stage_deck(header, netlist, vdd, vctrl, stages[first:last], points[first:last], first)
        jobs.append(lambda deck=deck, first=first: run(deck, runs / "blocks", f"stages{first}"))
    logs = in_parallel(*jobs)
    block_figures = {}
    for log in logs[2:]:
        block_figures.update(spice.figures(log))

    # referral to the output
    low2 = np.abs(low_pass(grid, loop)) ** 2
    high2 = np.abs(high_pass(grid, loop)) ** 2
    current_gain = (divide * 2 * math.pi / loop["icp_a"]) ** 2 * low2
    pieces = {}

    isf_points = fourier_value(isf["coefficients"], phases)
    signs = commutation_signs(values["v(tank_p)"] - values["v(tank_n)"])
    free = 0
    for key, spectrum in oscillator_spectra(runs / "points", grid, isf_points, signs, oscillator_hz).items():
        pieces[key] = high2 * spectrum
        free = free + spectrum

    timings = edge_timings(runs / "blocks", stages, points, block_figures, grid, loop)
    pieces.update(referred(grid, loop, stages, timings))

    frequency, devices = device_densities(runs / "blocks" / "pump.txt")
    for name, density in devices.items():
        group = "bias_comparators" if name.split(".")[1] == "xbias" else "pump_pfd"
        label = "bias block (through the pump)" if group == "bias_comparators" else "pump current"
        white = white_level(frequency, density) ** 2
        gated = share ** 2 * np.maximum(on_grid(grid, frequency, density) ** 2 - white, 0) + share * white
        pieces[(group, label)] = pieces.get((group, label), 0) + current_gain * gated
    for name, group, label in (("filter", "filter_resistor", "loop filter"), ("window", "bias_comparators", "window comparators")):
        frequency, density = total_density(runs / "blocks" / f"{name}.txt")
        pieces[(group, label)] = current_gain * on_grid(grid, frequency, density) ** 2

    # both outputs, in radians of the main carrier
    pieces, half_pieces = output_pieces(pieces)
    spectra = group_spectra(pieces, BUDGET_PS, grid)
    half_spectra = group_spectra(half_pieces, HALF_GROUPS, grid)
    total = sum(spectra.values())
    half_total = sum(half_spectra.values())
    cpu = run.seconds + clock.thread_time() - own
    result = {
        "total_s": rms_jitter(grid, total, carrier_hz),
        "sources": {group: rms_jitter(grid, spectrum, carrier_hz) for group, spectrum in spectra.items()},
        "half_total_s": rms_jitter(grid, half_total, carrier_hz),
        "half_sources": {group: rms_jitter(grid, spectrum, carrier_hz) for group, spectrum in half_spectra.items()},
        "half_clock_s": rms_jitter(grid, sum(half_pieces[key] for key in HALF_CLOCK_PARTS), carrier_hz),
        "frequency_hz": grid,
        "phase_noise_dbc_hz": {**{group: dbc_hz(spectrum) for group, spectrum in spectra.items()}, "total": dbc_hz(total),
                               "half_total": dbc_hz(at_carrier(half_total, carrier_hz, carrier_hz / 2))},
        "cpu_s": cpu,
    }
    notes = {
        "free_running_1mhz_dbc_hz": float(dbc_hz(np.interp(1e6, grid, free))),
        "flicker_corner_hz": flicker_corner(grid, free),
        "oscillator_hz": oscillator_hz,
        "swing_v": isf["swing"],
        "linearity": isf["linearity"],
        "kicks": len(kicks),
        "share": share,
        "cpu_by_run": ", ".join(f"{name} {seconds:.0f} s" for name, seconds in run.by_run.items()),
    }
    result["figures"] = {name: value for name, value in notes.items() if isinstance(value, (int, float))}
    write_results(folder, result, pieces, half_pieces, notes, grid, free, carrier_hz)
    return result


# Results and figure

def write_results(folder, result, pieces, half_pieces, notes, grid, free, carrier_hz):
    rows = ["| Source | Jitter (ps rms) | Budget (ps rms) |", "|---|---|---|"]
    for group, budget in BUDGET_PS.items():
        rows.append(f"| {group} | {result['sources'][group] * 1e12:.3f} | {budget} |")
    rows.append(f"| total | {result['total_s'] * 1e12:.3f} | {math.sqrt(sum(b * b for b in BUDGET_PS.values())):.2f} |")
    rows += ["", "| Source | Part | Jitter (fs rms) |", "|---|---|---|"]
    for (group, part), spectrum in sorted(pieces.items(), key=lambda item: -rms_jitter(grid, item[1], carrier_hz)):
        rows.append(f"| {group} | {part} | {rms_jitter(grid, spectrum, carrier_hz) * 1e15:.1f} |")
    rows += ["", "| Source at out_half | Jitter (ps rms) |", "|---|---|"]
    for group in HALF_GROUPS:
        rows.append(f"| {group} | {result['half_sources'][group] * 1e12:.3f} |")
    rows.append(f"| retiming clock: outbuf 1 and 2, halfbuf's followers (in output_buffer and {HALF_GROUP}) | "
                f"{result['half_clock_s'] * 1e12:.3f} |")
    rows.append(f"| total at out_half | {result['half_total_s'] * 1e12:.3f} |")
    rows += ["", "| Part at out_half, not at out | Jitter (fs rms) |", "|---|---|"]
    for key, spectrum in half_pieces.items():
        if key not in pieces:
            rows.append(f"| {key[1]} | {rms_jitter(grid, spectrum, carrier_hz) * 1e15:.1f} |")
    corner = notes["flicker_corner_hz"]
    rows += [
        "",
        "Model estimate from ngspice .noise at bias points and the impulse sensitivity of "
        f"{notes['kicks']} charge kicks, integrated from 10 kHz to 100 MHz. The reference source is noiseless.",
        "",
        "The half-rate output (out_half, 2.0 GHz) is div2 retimed by a flop on the 4 GHz clock, which comes from "
        "the tank through outbuf's first two stages and halfbuf's followers, so every source that reaches out "
        "through the loop reaches out_half with the same time jitter. outbuf's third stage is left out there. "
        "halfbuf's followers, flop slave and output stage are held at their crossings in the oscillator "
        "transient and add directly.",
        "",
        "| Figure | Value |", "|---|---|",
        f"| Oscillator frequency (GHz) | {notes['oscillator_hz'] / 1e9:.4f} |",
        f"| Differential swing, peak (V) | {notes['swing_v']:.3f} |",
        f"| Half-charge kick shift over full-charge shift | {notes['linearity'] / 2:.3f} |",
        f"| Free-running phase noise at 1 MHz (dBc/Hz) | {notes['free_running_1mhz_dbc_hz']:.1f} |",
        f"| Free-running flicker corner (kHz) | {'below 10' if corner is None else f'{corner / 1e3:.0f}'} |",
        f"| Detector pulse share of the reference period | {notes['share']:.3f} |",
        f"| CPU time of the estimate (s) | {result['cpu_s']:.0f} |",
        f"| CPU time by ngspice run | {notes['cpu_by_run']} |",
        "",
    ]
    (folder / "noise.md").write_text("\n".join(rows))
    names = list(result["phase_noise_dbc_hz"])
    lines = [" ".join(["frequency", *names, "oscillator_free"])]
    free_dbc = dbc_hz(free)
    for index, frequency in enumerate(grid):
        values = [result["phase_noise_dbc_hz"][name][index] for name in names] + [free_dbc[index]]
        lines.append(" ".join(f"{value:.6e}" for value in [frequency, *values]))
    (folder / "phase_noise.txt").write_text("\n".join(lines) + "\n")


LABELS = {
    "total": "total",
    "half_total": "total at out_half, 2.0 GHz carrier (6.02 dB under 4 GHz for the same jitter)",
    "oscillator": "oscillator, after the loop",
    "pump_pfd": "pump and PFD",
    "divider_refbuf": "dividers and reference buffer",
    "filter_resistor": "filter resistor",
    "output_buffer": "output buffer",
    "bias_comparators": "bias and comparators",
    "oscillator_free": "oscillator, free running",
}


def plot(folder, output):
    """Phase noise by source from a run folder's phase_noise.txt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = measure.read_table(Path(folder) / "phase_noise.txt", ["frequency", *LABELS])
    figure, axes = plt.subplots(figsize=(8, 5))
    for name, label in LABELS.items():
        style = {"total": dict(color="black", linewidth=2.2), "half_total": dict(color="black", linestyle=":", linewidth=2.2),
                 "oscillator_free": dict(color="grey", linestyle="--")}
        axes.semilogx(table["frequency"], table[name], label=label, **style.get(name, {}))
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.set_xlim(BAND)
    axes.set_ylim(-180, max(-60, float(np.max(table["oscillator_free"])) + 5))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title("Phase noise at out by source, and the total at out_half (model estimate from schematic .noise and kicks)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


NOMINAL_LOOP = {"icp_a": 130e-6, "r_ohm": 12.5e3, "c1_f": 15e-12, "c2_f": 1.0e-12, "kvco_hz_v": 220e6,
                "divide": 16, "reference_hz": 250e6}


def nominal(header, netlist, folder):
    """The estimate with the architecture's nominal loop, at the band that holds 4.0 GHz nearest mid-window."""
    from haytank import oscillator

    vdd = spice.corner()[1]
    folder = Path(folder)
    table = oscillator.measure_bands(header, netlist, folder / "bands", oscillator.VCTRL_POINTS)
    coarse, vctrl = oscillator.preset(table)
    result = jitter(header, netlist, folder, NOMINAL_LOOP, coarse, vctrl, vdd)
    print(f"coarse = {coarse}")
    print(f"vctrl_v = {vctrl:.4f}")
    for group, value in result["sources"].items():
        print(f"jitter_{group}_ps = {value * 1e12:.4f}")
    print(f"jitter_ps = {result['total_s'] * 1e12:.4f}")
    print(f"jitter_half_ps = {result['half_total_s'] * 1e12:.4f}")
    print(f"jitter_half_buffer_ps = {result['half_sources'][HALF_GROUP] * 1e12:.4f}")
    print(f"jitter_half_clock_ps = {result['half_clock_s'] * 1e12:.4f}")
    print(f"noise_cpu_min = {result['cpu_s'] / 60:.2f}")
    return result


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "plot":
        plot(arguments[1], arguments[2])
        return 0
    if arguments == ["nominal"]:
        nominal(*spice.signoff_inputs())
        return 0
    if len(arguments) == 4 and arguments[0] == "nominal":
        nominal(Path(arguments[1]).resolve(), Path(arguments[2]).resolve(), arguments[3])
        return 0
    print("usage: python3 -m haytank.noise plot RUN_FOLDER OUTPUT.png\n"
          "       python3 -m haytank.noise nominal [HEADER NETLIST FOLDER], with the corner's SIGNOFF_ variables set",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, spice.SimulationError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
