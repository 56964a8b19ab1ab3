"""CML divider pair: sensitivity, band edges, self-oscillation, supply currents and margin on the tank's swing."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from haytank import measure, oscillator, spice

SOURCE_OHMS = 200
SETTLE = 6e-9
OUTPUT_CYCLES = 10
LEAST_SWING = 0.1
PHASE_TOLERANCE = 0.03

SENSITIVITY_HZ = 4.1e9
BAND_EDGES_HZ = (3.5e9, 4.6e9)
FREQUENCIES_HZ = (SENSITIVITY_HZ,) + BAND_EDGES_HZ
CURRENT_MV = 800

# Amplitudes in two passes over one grid: a coarse subset, then the grid
# points from the highest failure up to the next coarse point. A failing gap
# narrower than one coarse step above that failure would go unseen.
GRID_MV = tuple(range(10, 201, 10)) + (250, 300, 400, 600, 800, 1000)
COARSE_MV = (10, 40, 80, 160, 300, 600, 800, 1000)

# swing that the search can present: every code at both window ends, preset fine code
SWING_VCTRL = oscillator.WINDOW
SWING_FINE = 8

SUPPLIES = {
    "first_stage_ma": "vfirst",
    "second_stage_ma": "vsecond",
    "bias_ma": "vbias",
    "converter_ma": "vconverter",
}

CIRCUIT = """\
.param amplitude=0.1 frequency=4.1e9 kick=0
.options method=trap

* supplies, one for each block
vdd vdd 0 {{vdd}}
vss vss 0 0
vfirst vdd_first 0 {{vdd}}
vsecond vdd_second 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vconverter vdd_converter 0 {{vdd}}

* tank stand-in, amplitude is the differential peak
vtank_p tank_p 0 sin({{vdd}} {{amplitude/2}} {{frequency}})
vtank_n tank_n 0 sin({{vdd}} {{-amplitude/2}} {{frequency}})
vkick kick_p tank_p pulse(0 {{kick}} 0.1n 20p 20p 100p 1)
rtank_p kick_p clk_p {ohms}
rtank_n tank_n clk_n {ohms}

* 25 uA reference, as the bias block will feed it
xreference vdd ibias vss sky130_fd_pr__res_high_po w=0.35 l=39

xbias ibias nbias1 nbias2 vdd_bias vss cml_bias
xfirst clk_p clk_n first_p first_n nbias1 vdd_first vss div_cml
xsecond first_p first_n second_p second_n nbias2 vdd_second vss div_cml
xconverter second_p second_n converted vdd_converter vss cml2cmos

* div_tspc clock gates (two 0.84 um PMOS, two 0.84 um NMOS) and its wire
xload_n vss converted vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xload_p vdd converted vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload converted vss 5f

* Both latches start resolved, as after power-up. A perfectly balanced start
* can sit on the symmetric solution, which noise would break on silicon.
.ic v(first_p)={{vdd-0.1}} v(first_n)={{vdd-0.4}} v(second_p)={{vdd-0.05}} v(second_n)={{vdd-0.3}}
"""

VECTORS = "v(clk_p) v(clk_n) v(first_p) v(first_n) v(second_p) v(second_n)"


def coarse_points():
    """(frequency, amplitude) of the first pass, in run order."""
    return [(frequency, millivolts / 1000) for frequency in FREQUENCIES_HZ for millivolts in COARSE_MV]


def fill_points(frequency, amplitudes, verdicts):
    """Second-pass points between the highest failing coarse amplitude and the next one up."""
    failing = [round(amplitude * 1000) for amplitude, verdict in zip(amplitudes, verdicts) if not verdict]
    if not failing:
        return []
    low = max(failing)
    above = [millivolts for millivolts in COARSE_MV if millivolts > low]
    if not above:
        return []
    return [(frequency, millivolts / 1000) for millivolts in GRID_MV if low < millivolts < above[0]]


def stop_time(frequency):
    return SETTLE + OUTPUT_CYCLES * 4 / frequency


def deck(header, netlist, points, names, free_running=True):
    lines = [
        "divider bench",
        f".include {header}",
        f".include {netlist}",
        CIRCUIT.format(ohms=SOURCE_OHMS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if free_running:
        lines += [
            "",
            "* free-running first stage",
            "alterparam amplitude=0",
            "alterparam kick=0.3",
            "reset",
            "tran 5p 14n 0 5p",
            "wrdata selfosc v(first_p) v(first_n)",
            "alterparam kick=0",
        ]
    lines += ["", "* amplitude sweeps"]
    supplies = " ".join(f"i({source})" for source in SUPPLIES.values())
    for name, (frequency, amplitude) in zip(names, points):
        step = min(5e-12, 1 / (50 * frequency))
        lines += [
            f"alterparam frequency={frequency:g}",
            f"alterparam amplitude={amplitude:g}",
            "reset",
            f"tran {step:.4g} {stop_time(frequency):.4g} 0 {step:.4g}",
            f"wrdata {name} {VECTORS} {supplies}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def locked(time, value, frequency, start):
    """Whether every rising crossing after start falls on one grid at frequency."""
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[edges >= start]
    expected = (time[-1] - start) * frequency
    if edges.size < 3 or abs(edges.size - expected) > 1.5:
        return False
    offsets = (edges - edges[0]) * frequency
    residuals = offsets - np.round(offsets)
    return bool(np.ptp(residuals) < PHASE_TOLERANCE)


def divides(time, first, second, frequency, start):
    """Whether the first stage runs locked at frequency/2 and the second at frequency/4."""
    time = np.asarray(time, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"nothing simulated after {start:g} s")
    for value in (first, second):
        if measure.peak_magnitude(value[window]) < LEAST_SWING:
            return False
    return locked(time, first, frequency / 2, start) and locked(time, second, frequency / 4, start)


def least_amplitude(amplitudes, verdicts):
    """Least amplitude from which every larger one in the sweep divides."""
    if len(amplitudes) == 0 or len(amplitudes) != len(verdicts):
        raise measure.MeasureError("amplitudes and verdicts must be equal, non-empty lists")
    order = np.argsort(amplitudes)
    amplitudes = np.asarray(amplitudes, dtype=float)[order]
    verdicts = np.asarray(verdicts, dtype=bool)[order]
    if not verdicts[-1]:
        raise measure.MeasureError(f"no division at the largest amplitude, {amplitudes[-1]:g}")
    failing = np.nonzero(~verdicts)[0]
    return float(amplitudes[failing[-1] + 1] if failing.size else amplitudes[0])


def sweep_point(folder, name, frequency):
    names = ["time"] + VECTORS.split() + [f"i({source})" for source in SUPPLIES.values()]
    table = measure.read_table(folder / name, names)
    time = table["time"]
    first = table["v(first_p)"] - table["v(first_n)"]
    second = table["v(second_p)"] - table["v(second_n)"]
    verdict = divides(time, first, second, frequency, SETTLE)
    window = time >= SETTLE
    pin = measure.peak_magnitude((table["v(clk_p)"] - table["v(clk_n)"])[window])
    return verdict, pin, table


def sweep(header, netlist, folder, points, label, free_running=False):
    """Run the points in one ngspice process; {(frequency, amplitude): (verdict, pin, table)}."""
    names = [f"{label}{index}" for index in range(len(points))]
    spice.run(deck(header, netlist, points, names, free_running), folder, f"divider_{label}")
    return {point: sweep_point(folder, name, point[0]) for name, point in zip(names, points)}


def least_swing(details, expected):
    """Least settled differential peak of {(coarse, vctrl): figures}, with its (coarse, vctrl)."""
    if len(details) != expected:
        raise measure.MeasureError(f"swing runs cover {len(details)} points, not {expected}")
    amplitudes = {point: figures["amplitude"] for point, figures in details.items()}
    if not all(np.isfinite(value) and value >= 0 for value in amplitudes.values()):
        raise measure.MeasureError("a swing is negative or not finite")
    point = min(sorted(amplitudes), key=amplitudes.get)
    return amplitudes[point], point


def band_margin(swing, least):
    """Tank swing over the largest input that the divider needs at any of its frequencies."""
    if not least or swing < 0 or min(least.values()) <= 0:
        raise measure.MeasureError("margin needs a swing and positive least inputs")
    return swing / max(least.values())


def tank_swing(header, netlist, folder):
    _, details = oscillator.band_runs(header, netlist, folder, SWING_VCTRL, fine=SWING_FINE)
    return least_swing(details, 8 * len(SWING_VCTRL))


def main(with_oscillator=False):
    header, netlist, folder = spice.signoff_inputs()

    # Coarse pass, and the oscillator's swing beside it
    with ThreadPoolExecutor(max_workers=2) as pool:
        swing = pool.submit(tank_swing, header, netlist, folder / "swing") if with_oscillator else None
        results = sweep(header, netlist, folder, coarse_points(), "coarse", free_running=True)

        # Fill pass above each highest failure
        filling = []
        for frequency in FREQUENCIES_HZ:
            rows = [(amplitude, verdict) for (point_hz, amplitude), (verdict, _, _) in results.items()
                    if point_hz == frequency]
            filling += fill_points(frequency, *zip(*rows))
        if filling:
            results.update(sweep(header, netlist, folder, filling, "fill"))
        swing = swing.result() if swing else None

    selfosc = measure.read_table(folder / "selfosc", ["time", "v(first_p)", "v(first_n)"])
    self_frequency = measure.frequency(
        selfosc["time"], selfosc["v(first_p)"] - selfosc["v(first_n)"], 0.0, start=SETTLE, least_cycles=8
    )

    key = (SENSITIVITY_HZ, CURRENT_MV / 1000)
    if key not in results:
        raise measure.MeasureError(f"no sweep point at {CURRENT_MV} mV for the supply currents")
    table = results[key][2]
    time = table["time"]
    currents = {
        name: -1e3 * measure.mean_over(time, table[f"i({source})"], SETTLE, time[-1])
        for name, source in SUPPLIES.items()
    }

    least = {}
    pins = {}
    for frequency in FREQUENCIES_HZ:
        rows = sorted((amplitude, verdict, pin) for (point_hz, amplitude), (verdict, pin, _) in results.items()
                      if point_hz == frequency)
        amplitudes, verdicts, measured = zip(*rows)
        least[frequency] = least_amplitude(amplitudes, verdicts)
        pins[frequency] = measured[amplitudes.index(least[frequency])]
    sensitivity = least[SENSITIVITY_HZ]

    print(f"sensitivity_mv = {sensitivity * 1000:.0f}")
    print(f"sensitivity_pin_mv = {pins[SENSITIVITY_HZ] * 1000:.0f}")
    print(f"self_osc_ghz = {self_frequency / 1e9:.3f}")
    for frequency in BAND_EDGES_HZ:
        label = f"{frequency / 1e9:.1f}".replace(".", "p")
        print(f"least_{label}_ghz_mv = {least[frequency] * 1000:.0f}")
        print(f"divides_{label}_ghz = {int(least[frequency] <= 2 * sensitivity)}")
    if swing:
        amplitude, (coarse, vctrl) = swing
        print(f"tank_swing_mv = {amplitude * 1000:.0f}")
        print(f"tank_swing_coarse = {coarse}")
        print(f"tank_swing_vctrl_v = {vctrl:.2f}")
        print(f"band_margin = {band_margin(amplitude, least):.2f}")
    for name, value in currents.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


def entry(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m haytank.divider_bench")
    parser.add_argument("--with-oscillator", action="store_true",
                        help="also run the oscillator at this corner and print band_margin on its least swing")
    options = parser.parse_args(arguments)
    try:
        return main(options.with_oscillator)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
