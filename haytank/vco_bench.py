"""Oscillator bench: start-up, bands, swing, gain, bank steps, fine-unit transition and load on vctrl."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from haytank import measure, spice
from haytank.measure import MeasureError
from haytank.oscillator import (
    FINE_UNIT, GATE, GATE_POINTS, KICK, SAVED, SETTLE, START_CODES, START_KICK, STEP, VCTRL_POINTS,
    WINDOW, circuit, codes, join_slew, oscillation, oscillator_deck, preset, read_run, slew_deck, startup, stress,
    unit_transitions, vector, window_options,
)

# Band and fine runs measure over 2.1 ns after settling, and window_options()
# scales their envelope and edge checks so that they fail at the same decay
# rate and frequency as the full 4.5 ns window. With a tank loss swept across
# the edge of oscillation, band 7 at 0.45 V failed at the same loss with either
# window (typical, -40 and 125 C), so the bottom of vctrl gets no longer run.
RUN_STOP = SETTLE + 2.1e-9
RUN_WINDOW = window_options(RUN_STOP - SETTLE)

# At -40 C the plain Newton attempt at each operating point fails before gmin
# stepping converges, so noopiter starts with gmin stepping.
SOLVER = "klu noopiter"

# The unit's 10 and 90 % points lie between 0.35 and 0.65 V and above 1.1 V of
# gate at every corner and both temperature ends, so the fine runs skip 0.75
# and 0.9 V, which moved no transition by more than 0.05 %. A 10 or 90 % point
# that falls where they were fails the bench instead.
FINE_GATES = (0.35, 0.45, 0.55, 0.65, 1.1, 1.4)
SKIPPED_GATES = tuple(gate for gate in GATE_POINTS if gate not in FINE_GATES and gate > 0)

# The slowest start, the slow corner at 125 C, grows to within 0.1 % of its
# 16 ns swing by 11 ns, so the start-up run stops at 12 ns. Its last two
# nanoseconds must still agree within 1 %, or the run fails.
START_RUN_STOP = 12e-9

# supply pushing at the operating point
PRESET_FINE = 8
SUPPLY_SHARE = 0.05


def solver(deck):
    """The deck with KLU and noopiter ahead of its one control block."""
    marker = "\n.control\n"
    if deck.count(marker) != 1:
        raise MeasureError("deck has no single control block for the solver options")
    return deck.replace(marker, f"\n.options {SOLVER}" + marker)


def run_oscillation(table):
    return oscillation(table, **RUN_WINDOW)


def band_plan():
    """Runs over every coarse code and window point at fine 8."""
    return [
        (f"band_{coarse}_{index}", coarse, PRESET_FINE, vctrl, None)
        for coarse in range(8)
        for index, vctrl in enumerate(VCTRL_POINTS)
    ]


def band_deck(header, netlist, vdd, start_up=True):
    """Every band run, and the start-up run after them, in one ngspice process that sets the devices up once."""
    lines = ["* vco bands and start-up", circuit(header, netlist, vdd, stop=RUN_STOP)]
    lines.append("* start-up kick")
    lines.append(f"Ikick tank_n tank_p pulse(0 {KICK:g} 0 20p 20p 100p 1)")
    lines += [f".options method=trap {SOLVER}", f".save {SAVED}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, coarse, fine, vctrl, _ in band_plan():
        lines += codes(vdd, coarse, fine)
        lines.append(f"alter vctrl dc = {vctrl}")
        lines.append(f"tran {STEP} {RUN_STOP} {SETTLE} {STEP}")
        lines.append(f"wrdata {name}.txt {SAVED}")
        lines.append("destroy all")

    # start-up: vctrl held at the bottom of the window, small kick
    if start_up:
        coarse, fine = START_CODES
        lines.append(f"alter @vramp[pwl] = {vector([0, 0, START_RUN_STOP, 0])}")
        lines.append(f"alter @ikick[pulse] = {vector([0, START_KICK, 0, 20e-12, 20e-12, 100e-12, 1])}")
        lines += codes(vdd, coarse, fine)
        lines.append(f"alter vctrl dc = {WINDOW[0]}")
        lines.append(f"tran {STEP} {START_RUN_STOP} 0 {STEP}")
        lines.append(f"wrdata startup.txt {SAVED}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def band_results(folder):
    """Frequency table and each run's figures over every coarse code and window point."""
    table, details = {}, {}
    for name, coarse, _, vctrl, _ in band_plan():
        run = read_run(folder, name)
        result = run_oscillation(run)
        result["stress"] = stress(run)
        table[(coarse, vctrl)] = result["frequency"]
        details[(coarse, vctrl)] = result
    return table, details


def run_all(decks, folder):
    """Run (deck, name) pairs, two ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, deck, folder, name) for deck, name in decks]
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
    inner = [gate for gate in FINE_GATES if 0 < gate < vdd]
    runs += [(f"gate_{index}", coarse, FINE_UNIT, vctrl, gate) for index, gate in enumerate(inner)]
    deck = oscillator_deck(header, netlist, vdd, runs, hold=True, stop=RUN_STOP)
    spice.run(solver(deck), folder, "vco_fine")
    pins = {fine: run_oscillation(read_run(folder, f"fine_{fine}")) for fine in (7, 8, 9)}

    # the unit's gate at 0 V and at vdd are the runs of codes 8 and 9, so those two are not run again
    curve = [run_oscillation(read_run(folder, f"gate_{index}"))["frequency"] for index in range(len(inner))]
    gates = [0.0] + inner + [vdd]
    curve = [pins[FINE_UNIT]["frequency"]] + curve + [pins[FINE_UNIT + 1]["frequency"]]
    return pins, np.array(gates), np.array(curve)


def check_gate_gaps(gates, curve, skipped=SKIPPED_GATES):
    """Fail when the 10 or 90 % point of the unit's step falls in a gap left by a skipped gate point."""
    gates = np.asarray(gates, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if gates.ndim != 1 or gates.shape != curve.shape or gates.size < 2 or not np.all(np.isfinite(curve)):
        raise MeasureError("the gate curve needs two or more matching, finite points")
    order = np.argsort(gates)
    gates, curve = gates[order], curve[order]
    if curve[-1] == curve[0]:
        raise MeasureError("the unit's frequency does not move with its gate")
    share = (curve - curve[0]) / (curve[-1] - curve[0])
    for level in (0.1, 0.9):
        index = int(np.argmax(share >= level))
        low, high = gates[max(index - 1, 0)], gates[index]
        if any(low < gate < high for gate in skipped):
            raise MeasureError(f"the unit's {level:.0%} point lies between {low:g} and {high:g} V of gate, "
                               f"where the fine runs skip a gate point")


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
    spice.run(band_deck(header, netlist, vdd, start_up=False), folder, "vco_bands")
    coarse, vctrl = preset(band_results(folder)[0])

    # every supply of the deck moves: oscillator, coil tap, loads, bias and code levels
    supplies = {"low": vdd * (1 - SUPPLY_SHARE), "nominal": vdd, "high": vdd * (1 + SUPPLY_SHARE)}
    decks = []
    for name, supply in supplies.items():
        runs = [(f"push_{name}", coarse, PRESET_FINE, vctrl, None)]
        decks.append((oscillator_deck(header, netlist, supply, runs), f"vco_push_{name}"))
    run_all([(solver(deck), name) for deck, name in decks], folder)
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
    run_all([(band_deck(header, netlist, vdd), "vco_bands"), (slew_deck(header, netlist, vdd), "vco_slew")], folder)
    join_slew(folder)
    table, details = band_results(folder)

    limits = band_limits(table)
    slopes = gains(table)
    steps = coarse_steps(table)
    coarse, vctrl = preset(table)
    pins, gates, curve = fine_runs(header, netlist, folder, coarse, vctrl, vdd)
    check_gate_gaps(gates, curve)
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
