"""Oscillator bench: start-up, bands, swing, gain, bank steps, fine-unit transition and load on vctrl."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from haytank import measure, spice
from haytank.measure import MeasureError
from haytank.oscillator import (
    FINE_UNIT, GATE_POINTS, SETTLE, VCTRL_POINTS, WINDOW, oscillation, oscillator_deck, preset, read_run, slew_deck,
    startup, startup_deck, stress, unit_transitions, window_options,
)

# Every band keeps the full run at the bottom of vctrl, where its swing is least
# and a band that cannot sustain shows first. The other window points and the
# fine runs stop 3 ns after settling, and window_options() scales their
# envelope and edge checks so that they fail at the same decay and frequency.
SHORT_STOP = SETTLE + 3e-9
SHORT_WINDOW = window_options(SHORT_STOP - SETTLE)

# supply pushing at the operating point
PRESET_FINE = 8
SUPPLY_SHARE = 0.05


def klu(deck):
    """The deck with ngspice's KLU solver, which gives the same waveforms here for about 15 % less CPU."""
    marker = "\n.control\n"
    if deck.count(marker) != 1:
        raise MeasureError("deck has no single control block for the solver option")
    return deck.replace(marker, "\n.options klu" + marker)


def short_deck(header, netlist, vdd, runs, hold=False):
    return oscillator_deck(header, netlist, vdd, runs, hold=hold, stop=SHORT_STOP)


def short_oscillation(table):
    return oscillation(table, **SHORT_WINDOW)


def band_plan():
    """(full runs, short runs) over every coarse code and window point at fine 8, the bottom of vctrl full."""
    full, short = [], []
    for coarse in range(8):
        for index, vctrl in enumerate(VCTRL_POINTS):
            run = (f"band_{coarse}_{index}", coarse, PRESET_FINE, vctrl, None)
            (full if vctrl == min(VCTRL_POINTS) else short).append(run)
    return full, short


def band_decks(header, netlist, vdd):
    """(deck, name) of the short and the full band runs, the longer deck first."""
    full, short = band_plan()
    return [
        (short_deck(header, netlist, vdd, short), "vco_bands_short"),
        (oscillator_deck(header, netlist, vdd, full), "vco_bands"),
    ]


def band_results(folder):
    """Frequency table and each run's figures over every coarse code and window point."""
    full, short = band_plan()
    table, details = {}, {}
    for runs, reader in ((full, oscillation), (short, short_oscillation)):
        for name, coarse, _, vctrl, _ in runs:
            run = read_run(folder, name)
            result = reader(run)
            result["stress"] = stress(run)
            table[(coarse, vctrl)] = result["frequency"]
            details[(coarse, vctrl)] = result
    return table, details


def run_all(decks, folder):
    """Run (deck, name) pairs, two ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, klu(deck), folder, name) for deck, name in decks]
        for job in jobs:
            job.result()


def band_limits(table):
    """Lowest and highest frequency of each coarse band over the window."""
    bands = {}
    for (coarse, vctrl), frequency in table.items():
        if WINDOW[0] - 1e-9 <= vctrl <= WINDOW[1] + 1e-9:
            bands.setdefault(coarse, []).append(frequency)
    if not bands or any(len(values) < 2 for values in bands.values()):
        raise MeasureError("every band needs two or more window points")
    return {coarse: (min(values), max(values)) for coarse, values in sorted(bands.items())}


def band_overlap(limits):
    """Least overlap of adjacent coarse codes, as a share of the narrower band."""
    codes_found = sorted(limits)
    if len(codes_found) < 2:
        raise MeasureError("overlap needs two or more bands")
    shares = []
    for lower, upper in zip(codes_found[:-1], codes_found[1:]):
        (low_a, high_a), (low_b, high_b) = limits[lower], limits[upper]
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError(f"band {lower} or {upper} has no width")
        shares.append((min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return min(shares)


def gains(table):
    """Slope df/dvctrl of every band between adjacent window points."""
    slopes = []
    for coarse in sorted({coarse for coarse, _ in table}):
        points = sorted((vctrl, frequency) for (code, vctrl), frequency in table.items() if code == coarse)
        for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
            slopes.append((f1 - f0) / (v1 - v0))
    if not slopes:
        raise MeasureError("no band has two points")
    return np.array(slopes)


def coarse_steps(table, vctrl=0.9):
    """Frequency change from each coarse code to the next at one vctrl."""
    points = {coarse: frequency for (coarse, voltage), frequency in table.items() if abs(voltage - vctrl) < 1e-9}
    codes_found = sorted(points)
    if len(codes_found) < 2 or codes_found != list(range(codes_found[0], codes_found[-1] + 1)):
        raise MeasureError(f"coarse codes at {vctrl} V are missing or not consecutive")
    return np.diff([points[code] for code in codes_found])


def fine_runs(header, netlist, folder, coarse, vctrl, vdd):
    """Fine codes 7, 8 and 9 through the pins, then the unit's gate held at each gate point."""
    runs = [(f"fine_{fine}", coarse, fine, vctrl, None) for fine in (7, 8, 9)]
    inner = [gate for gate in GATE_POINTS if 0 < gate < vdd]
    runs += [(f"gate_{index}", coarse, FINE_UNIT, vctrl, gate) for index, gate in enumerate(inner)]
    spice.run(klu(short_deck(header, netlist, vdd, runs, hold=True)), folder, "vco_fine")
    pins = {fine: short_oscillation(read_run(folder, f"fine_{fine}")) for fine in (7, 8, 9)}

    # the unit's gate at 0 V and at vdd are the runs of codes 8 and 9, so those two are not run again
    curve = [short_oscillation(read_run(folder, f"gate_{index}"))["frequency"] for index in range(len(inner))]
    gates = [0.0] + inner + [vdd]
    curve = [pins[FINE_UNIT]["frequency"]] + curve + [pins[FINE_UNIT + 1]["frequency"]]
    return pins, np.array(gates), np.array(curve)


def least_swing(details):
    """Least settled differential peak over every band run."""
    if not details:
        raise MeasureError("no band runs")
    return min(result["amplitude"] for result in details.values())


def startup_swing(folder):
    """Settled swing of the start-up run, which must grow from the kick and hold."""
    table = measure.read_table(folder / "startup.txt", ["time", "v(tank_p)", "v(tank_n)"])
    return startup(table["time"], table["v(tank_p)"] - table["v(tank_n)"])["settled"]


def supply_pushing(low, high):
    """Frequency change per volt of supply between two (vdd, frequency) points, low supply first."""
    try:
        vdd_low, f_low = (float(value) for value in low)
        vdd_high, f_high = (float(value) for value in high)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"pushing needs two (vdd, frequency) pairs: {error}") from error
    values = np.array([vdd_low, f_low, vdd_high, f_high])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("pushing needs positive, finite supplies and frequencies")
    if vdd_high <= vdd_low:
        raise MeasureError(f"the high supply {vdd_high:g} V is not above the low one {vdd_low:g} V")
    return (f_high - f_low) / (vdd_high - vdd_low)


def pushing(header, netlist, folder, vdd):
    """Operating band and vctrl at the corner's supply, then the frequency there at vdd -5 % and +5 %."""
    run_all(band_decks(header, netlist, vdd), folder)
    coarse, vctrl = preset(band_results(folder)[0])

    # every supply of the deck moves: oscillator, coil tap, loads, bias and code levels
    supplies = {"low": vdd * (1 - SUPPLY_SHARE), "nominal": vdd, "high": vdd * (1 + SUPPLY_SHARE)}
    decks = []
    for name, supply in supplies.items():
        runs = [(f"push_{name}", coarse, PRESET_FINE, vctrl, None)]
        decks.append((oscillator_deck(header, netlist, supply, runs), f"vco_push_{name}"))
    run_all(decks, folder)
    frequency = {name: oscillation(read_run(folder, f"push_{name}"))["frequency"] for name in supplies}

    return {
        "pushing_mhz_v": supply_pushing(
            (supplies["low"], frequency["low"]), (supplies["high"], frequency["high"])
        ) / 1e6,
        "f_vdd_low_ghz": frequency["low"] / 1e9,
        "f_vdd_nominal_ghz": frequency["nominal"] / 1e9,
        "f_vdd_high_ghz": frequency["high"] / 1e9,
        "vdd_low_v": supplies["low"],
        "vdd_high_v": supplies["high"],
        "operating_coarse": coarse,
        "operating_vctrl_v": vctrl,
    }


def bench(header, netlist, folder, vdd):
    decks = band_decks(header, netlist, vdd)
    decks += [(slew_deck(header, netlist, vdd), "vco_slew"), (startup_deck(header, netlist, vdd), "vco_startup")]
    run_all(decks, folder)
    table, details = band_results(folder)

    limits = band_limits(table)
    slopes = gains(table)
    steps = coarse_steps(table)
    coarse, vctrl = preset(table)
    pins, gates, curve = fine_runs(header, netlist, folder, coarse, vctrl, vdd)
    transitions = unit_transitions(folder, gates, curve, vdd)
    capacitances = [result["vctrl_cap"] for result in details.values()]

    return {
        "f_low_ghz": min(low for low, _ in limits.values()) / 1e9,
        "f_high_ghz": max(high for _, high in limits.values()) / 1e9,
        "band_overlap_pct": 100 * band_overlap(limits),
        "kvco_min_mhz_v": slopes.min() / 1e6,
        "kvco_max_mhz_v": slopes.max() / 1e6,
        "coarse_step_min_mhz": steps.min() / 1e6,
        "coarse_step_max_mhz": steps.max() / 1e6,
        "fine_step_mhz": (pins[9]["frequency"] - pins[7]["frequency"]) / 2e6,
        "fine_on_us": transitions["on"] * 1e6,
        "fine_off_us": transitions["off"] * 1e6,
        "fine_forced_us": max(transitions["forced_on"], transitions["forced_off"]) * 1e6,
        "vctrl_cap_min_ff": min(capacitances) * 1e15,
        "vctrl_cap_max_ff": max(capacitances) * 1e15,
        "amplitude_v": pins[8]["amplitude"],
        "swing_min_v": least_swing(details),
        "startup_swing_v": startup_swing(folder),
        "stress_v": max(result["stress"] for result in details.values()),
        "current_ma": pins[8]["current"] * 1e3,
        "preset_coarse": coarse,
        "preset_vctrl_v": vctrl,
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m haytank.vco_bench")
    parser.add_argument("--pushing", action="store_true",
                        help="only the supply pushing at the operating band, vdd 5 %% low and high")
    options = parser.parse_args(arguments)
    try:
        header, netlist, folder = spice.signoff_inputs()
        vdd = spice.corner()[1]
        figures = (pushing if options.pushing else bench)(header, netlist, folder, vdd)
    except (spice.SimulationError, MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
