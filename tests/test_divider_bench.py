from pathlib import Path

import numpy as np
import pytest

from haytank.divider_bench import (
    GRID_MV, ROUNDS, SETTLE, START_MV, STEP_STOP, STEP_TOGGLES, TOGGLE_EDGES, TOGGLE_SETTLE, TOGGLE_VECTORS,
    band_margin, chain_delays, clock_loads, compares_schematic, delay_change, divides, frequency_step,
    free_running_commands, input_capacitance, least_amplitude, least_amplitudes, least_swing, load_deck, off_current,
    oscillator_deck, point_commands, replace_subcircuits, schematic_netlist, search_grid, step_commands, step_run,
    stop_time, supply_currents, sweep_deck, toggle_commands, toggle_delays, window_frequencies,
)
from haytank.measure import MeasureError

INPUT_HZ = 4.1e9
TIME = np.arange(0, SETTLE + 40 / INPUT_HZ, 1e-12)


def square(frequency, swing=0.3, phase=0.1):
    return swing * np.tanh(5 * np.sin(2 * np.pi * (frequency * TIME + phase)))


def test_clean_division_passes():
    assert divides(TIME, square(INPUT_HZ / 2), square(INPUT_HZ / 4), INPUT_HZ, SETTLE)


def test_wrong_or_swapped_ratio_fails():
    assert not divides(TIME, square(INPUT_HZ / 4), square(INPUT_HZ / 2), INPUT_HZ, SETTLE)
    assert not divides(TIME, square(INPUT_HZ / 2), square(INPUT_HZ / 8), INPUT_HZ, SETTLE)
    assert not divides(TIME, square(INPUT_HZ), square(INPUT_HZ / 2), INPUT_HZ, SETTLE)


def test_free_running_output_fails():
    # 1% off the divided frequency drifts 0.1 cycle over the window
    assert not divides(TIME, square(INPUT_HZ / 2), square(1.01 * INPUT_HZ / 4), INPUT_HZ, SETTLE)


def test_stuck_output_fails():
    assert not divides(TIME, square(INPUT_HZ / 2), square(INPUT_HZ / 4, swing=0.01), INPUT_HZ, SETTLE)


def test_garbled_waveform_raises():
    second = square(INPUT_HZ / 4)
    second[len(second) // 2] = np.nan
    with pytest.raises(MeasureError):
        divides(TIME, square(INPUT_HZ / 2), second, INPUT_HZ, SETTLE)
    with pytest.raises(MeasureError):
        divides(TIME[:10], square(INPUT_HZ / 2)[:10], second[:10], INPUT_HZ, SETTLE)


def test_least_amplitude_takes_the_last_failure():
    amplitudes = [0.01, 0.02, 0.03, 0.04, 0.05]
    assert least_amplitude(amplitudes, [False, True, False, True, True]) == pytest.approx(0.04)
    assert least_amplitude(amplitudes[::-1], [True, True, False, True, False]) == pytest.approx(0.04)
    assert least_amplitude(amplitudes, [True] * 5) == pytest.approx(0.01)


def test_least_amplitude_rejects_bad_sweeps():
    with pytest.raises(MeasureError):
        least_amplitude([0.01, 0.02], [True, False])
    with pytest.raises(MeasureError):
        least_amplitude([], [])
    with pytest.raises(MeasureError):
        least_amplitude([0.01, 0.02], [True])


class Divider:
    """Stand-in for the sweep runs: divides at or above a threshold for each frequency."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.rounds = []

    def __call__(self, points, label):
        self.rounds.append((label, list(points)))
        return {(frequency, amplitude): (amplitude >= self.thresholds[frequency] - 1e-9, amplitude, None)
                for frequency, amplitude in points}

    def trials(self, frequency):
        return [point for _, points in self.rounds for point in points if point[0] == frequency]


def test_search_finds_each_threshold_on_the_grid():
    thresholds = {4.1e9: 0.04, 3.5e9: 0.17, 4.6e9: 0.6}
    divider = Divider(thresholds)
    results = search_grid(divider, list(thresholds), extra=[(4.1e9, 0.8)])
    least, pins = least_amplitudes(results, list(thresholds))
    assert least == pytest.approx(thresholds)
    assert pins == pytest.approx(thresholds)

    # every frequency in one batch a round, the extra point in the first
    assert (4.1e9, 0.8) in divider.rounds[0][1]
    assert len(divider.rounds) <= ROUNDS
    assert len({label for label, _ in divider.rounds}) == len(divider.rounds)
    for frequency in thresholds:
        trials = [point for point in divider.trials(frequency) if point != (4.1e9, 0.8)]
        assert len(trials) == len(set(trials))
        assert trials[0] == (frequency, START_MV / 1000)
        if (frequency, GRID_MV[-1] / 1000) in trials:
            top = trials.index((frequency, GRID_MV[-1] / 1000))
            assert all(amplitude < thresholds[frequency] for _, amplitude in trials[:top])


def test_search_reaches_every_grid_point_and_steps_near_the_start():
    for threshold in GRID_MV:
        divider = Divider({4.1e9: threshold / 1000})
        least, _ = least_amplitudes(search_grid(divider, [4.1e9]), [4.1e9])
        assert least[4.1e9] == pytest.approx(threshold / 1000)
        assert len(divider.rounds) <= ROUNDS

    # a threshold at the start, or one step either side, takes two or four runs
    start = GRID_MV.index(START_MV)
    for offset, runs in ((0, 2), (1, 2), (-1, 4), (2, 4), (-2, 4)):
        divider = Divider({4.1e9: GRID_MV[start + offset] / 1000})
        search_grid(divider, [4.1e9])
        assert len(divider.trials(4.1e9)) == runs


def test_search_from_another_start():
    divider = Divider({4.1e9: 0.03})
    least, _ = least_amplitudes(search_grid(divider, [4.1e9], start=30), [4.1e9])
    assert least[4.1e9] == pytest.approx(0.03)
    assert divider.trials(4.1e9) == [(4.1e9, 0.03), (4.1e9, 0.02)]
    with pytest.raises(ValueError):
        search_grid(Divider({4.1e9: 0.03}), [4.1e9], start=35)


def test_search_grid_ends():
    # the top runs in a last round once everything under it has failed
    ends = {4.1e9: GRID_MV[0] / 1000, 3.5e9: GRID_MV[-1] / 1000}
    divider = Divider(ends)
    least, _ = least_amplitudes(search_grid(divider, list(ends)), list(ends))
    assert least == pytest.approx(ends)
    top = divider.trials(3.5e9).index((3.5e9, GRID_MV[-1] / 1000))
    assert all(amplitude < ends[3.5e9] for _, amplitude in divider.trials(3.5e9)[:top])
    assert divider.trials(4.1e9)[-1] == (4.1e9, GRID_MV[0] / 1000)


def test_search_fails_when_the_top_does_not_divide():
    with pytest.raises(MeasureError, match="no division"):
        search_grid(Divider({4.1e9: 0.04, 3.5e9: 2.0}), [4.1e9, 3.5e9])


def test_search_fails_when_its_rounds_run_out_or_a_point_is_lost():
    with pytest.raises(MeasureError, match="open"):
        search_grid(Divider({4.1e9: 0.2}), [4.1e9], rounds=3)

    def losing(points, label):
        return dict(list(Divider({4.1e9: 0.07})(points, label).items())[:-1])

    with pytest.raises(MeasureError, match="without a verdict"):
        search_grid(losing, [4.1e9])


def test_sweep_commands():
    deck = sweep_deck("header.spice", "cells.spice")
    assert ".control" not in deck
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]

    # 50 points an input period, never over 5 ps, to ten output cycles after the settle
    for frequency, step in ((3.5e9, "5e-12"), (4.6e9, "4.348e-12")):
        commands = point_commands("round0_1", frequency, 0.05)
        assert f"alterparam amplitude=0.05" in commands
        assert f"tran {step} {stop_time(frequency):.4g} 0 {step}" in commands
        assert commands[-2].startswith("wrdata round0_1 ")
        assert commands[-1] == "destroy all"
    assert stop_time(4e9) == pytest.approx(SETTLE + 10e-9)

    free = free_running_commands()
    assert free[:2] == ["alterparam amplitude=0", "alterparam kick=0.3"]
    assert free[-1] == "alterparam kick=0"

    toggle = toggle_commands()
    writes = [line.split()[1] for line in toggle if line.startswith("wrdata")]
    assert writes == ["enabled", "disabled"]
    enables = [line for line in toggle if line.startswith("alterparam half_enable")]
    assert enables == ["alterparam half_enable=1", "alterparam half_enable=0", "alterparam half_enable=1"]


def test_supply_currents_after_the_settle():
    time = np.linspace(0, 2 * SETTLE, 201)
    table = {"time": time}
    for index, source in enumerate(("vfirst", "vsecond", "vbias", "vconverter", "vhalf")):
        # a start-up surge before the settle that the mean must leave out
        table[f"i({source})"] = np.where(time < SETTLE, -0.05, -1e-3 * (index + 1))
    key = (4.1e9, 0.8)
    currents = supply_currents({key: (True, 0.8, table)}, key)
    assert currents == pytest.approx({"first_stage_ma": 1.0, "second_stage_ma": 2.0, "bias_ma": 3.0,
                                      "converter_ma": 4.0, "halfbuf_ma": 5.0}, rel=0.02)
    with pytest.raises(MeasureError, match="800 mV"):
        supply_currents({(4.1e9, 0.05): (True, 0.05, table)}, key)
    del table["i(vhalf)"]
    with pytest.raises(KeyError):
        supply_currents({key: (True, 0.8, table)}, key)


def test_least_swing_in_both_orders():
    details = {(coarse, vctrl): {"amplitude": 0.6 + 0.01 * coarse + vctrl / 10} for coarse in range(8)
               for vctrl in (0.45, 1.35)}
    details[(7, 0.45)]["amplitude"] = 0.31
    assert least_swing(details, 16) == (0.31, (7, 0.45))
    details[(7, 0.45)]["amplitude"] = 0.9
    details[(0, 1.35)]["amplitude"] = 0.29
    assert least_swing(details, 16) == (0.29, (0, 1.35))


def test_least_swing_rejects_missing_or_garbled_runs():
    details = {(coarse, vctrl): {"amplitude": 0.6} for coarse in range(8) for vctrl in (0.45, 1.35)}
    with pytest.raises(MeasureError):
        least_swing({key: value for key, value in details.items() if key != (3, 0.45)}, 16)
    details[(3, 0.45)] = {"amplitude": float("nan")}
    with pytest.raises(MeasureError):
        least_swing(details, 16)


def test_band_margin_uses_the_hardest_frequency():
    assert band_margin(0.5, {4.1e9: 0.06, 3.5e9: 0.1, 4.6e9: 0.04}) == pytest.approx(5.0)
    assert band_margin(0.5, {4.6e9: 0.04, 3.5e9: 0.25, 4.1e9: 0.06}) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        band_margin(0.5, {})
    with pytest.raises(MeasureError):
        band_margin(0.5, {4.1e9: 0.0})


EXTRACTED = """\
* The cells of bench divider
* div_cml
.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss
X0 out_n out_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
C0 out_p vss 7.1f
.ends

* cml_bias
.SUBCKT cml_bias ibias nbias1 nbias2 vdd vss
C0 nbias1 vss 3.2f
.ends cml_bias

* cml2cmos
.subckt cml2cmos in_p in_n out vdd vss
CWO out vss 3f
.ends cml2cmos
"""

DIVIDER_SCHEMATIC = """\
* CML master-slave divide-by-2
.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss
* schematic body
XSHN out_p out_n slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
.ends div_cml
"""

BIAS_SCHEMATIC = """\
.subckt cml_bias ibias nbias1 nbias2 vdd vss
XD1 nbias1 nbias1 vss vss sky130_fd_pr__nfet_01v8 w=3.05 l=0.5
.ends cml_bias
"""


def test_schematic_cells_replace_the_extracted_ones():
    text = replace_subcircuits(EXTRACTED, {"div_cml": DIVIDER_SCHEMATIC, "cml_bias": BIAS_SCHEMATIC})
    assert text == (
        "* The cells of bench divider\n* div_cml\n"
        + DIVIDER_SCHEMATIC.split("\n", 1)[1]
        + "\n* cml_bias\n"
        + BIAS_SCHEMATIC
        + "\n* cml2cmos\n.subckt cml2cmos in_p in_n out vdd vss\nCWO out vss 3f\n.ends cml2cmos\n"
    )
    # the other way round gives the same netlist
    swapped = replace_subcircuits(EXTRACTED, {"cml_bias": BIAS_SCHEMATIC, "div_cml": DIVIDER_SCHEMATIC})
    assert swapped == text
    assert "7.1f" not in text and "3.2f" not in text


def test_missing_or_doubled_subcircuit_fails():
    without_bias = EXTRACTED.replace(".SUBCKT cml_bias", ".subckt other_bias")
    with pytest.raises(MeasureError):
        replace_subcircuits(without_bias, {"div_cml": DIVIDER_SCHEMATIC, "cml_bias": BIAS_SCHEMATIC})
    with pytest.raises(MeasureError):
        replace_subcircuits(EXTRACTED + EXTRACTED, {"div_cml": DIVIDER_SCHEMATIC})
    with pytest.raises(MeasureError):
        replace_subcircuits(EXTRACTED, {"div_cml": BIAS_SCHEMATIC})
    with pytest.raises(MeasureError):
        replace_subcircuits(EXTRACTED.replace(".ends\n", "", 1), {"div_cml": DIVIDER_SCHEMATIC})


def test_schematic_netlist_uses_the_cell_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    path = schematic_netlist(netlist, tmp_path)
    text = path.read_text()
    assert path == tmp_path.resolve() / "schematic.spice"
    assert "7.1f" not in text and "3.2f" not in text
    for name in ("div_cml", "cml_bias"):
        cell = Path(f"cells/{name}.spice").read_text()
        body = cell[cell.index(f".subckt {name}"):cell.index(f".ends {name}")]
        assert text.count(body) == 1


def test_comparison_runs_at_the_slow_corner_only(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert compares_schematic(True)
    assert not compares_schematic(False)
    for corner in ("typical", "fast"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert not compares_schematic(True)
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert not compares_schematic(True)


# fb delay step when half_en toggles

TOGGLE_HZ = 4.0e9
TOGGLE_TIME = np.arange(0, TOGGLE_SETTLE + 8e-9, 0.5e-12)
LEVEL = 0.9


def tank(time=TOGGLE_TIME):
    return 0.8 * np.sin(2 * np.pi * TOGGLE_HZ * time)


def converted(delay, ratio=4, time=TOGGLE_TIME):
    """Rail-to-rail square at TOGGLE_HZ / ratio whose rising edges sit delay after a tank rising crossing."""
    return LEVEL + LEVEL * np.tanh(20 * np.sin(2 * np.pi * TOGGLE_HZ / ratio * (time - delay)))


def test_chain_delays_read_the_known_delay():
    delays, period = chain_delays(TOGGLE_TIME, tank(), converted(165e-12), LEVEL, TOGGLE_SETTLE)
    assert delays.size == TOGGLE_EDGES
    assert period == pytest.approx(250e-12, rel=1e-6)
    assert delays == pytest.approx(165e-12, abs=0.01e-12)
    # past a whole input period the delay counts from the later crossing
    delays, _ = chain_delays(TOGGLE_TIME, tank(), converted(415e-12), LEVEL, TOGGLE_SETTLE)
    assert delays == pytest.approx(165e-12, abs=0.01e-12)


def test_known_shift_gives_that_change_with_its_sign():
    enabled, period = chain_delays(TOGGLE_TIME, tank(), converted(165.0e-12), LEVEL, TOGGLE_SETTLE)
    disabled, _ = chain_delays(TOGGLE_TIME, tank(), converted(163.6e-12), LEVEL, TOGGLE_SETTLE)
    assert delay_change(enabled, disabled, period) == pytest.approx(-1.4e-12, abs=0.02e-12)
    assert delay_change(disabled, enabled, period) == pytest.approx(1.4e-12, abs=0.02e-12)


def test_change_across_a_whole_input_period():
    enabled, period = chain_delays(TOGGLE_TIME, tank(), converted(249.2e-12), LEVEL, TOGGLE_SETTLE)
    disabled, _ = chain_delays(TOGGLE_TIME, tank(), converted(251.7e-12), LEVEL, TOGGLE_SETTLE)
    assert disabled == pytest.approx(1.7e-12, abs=0.01e-12)
    assert delay_change(enabled, disabled, period) == pytest.approx(2.5e-12, abs=0.02e-12)
    assert delay_change(disabled, enabled, period) == pytest.approx(-2.5e-12, abs=0.02e-12)


def test_unsettled_change_fails():
    enabled = np.full(TOGGLE_EDGES, 165e-12)
    drifting = 163e-12 + 0.05e-12 * np.arange(TOGGLE_EDGES)
    with pytest.raises(MeasureError, match="not settled"):
        delay_change(enabled, drifting, 250e-12)
    assert delay_change(enabled, drifting, 250e-12, spread=0.3e-12) == pytest.approx(-1.875e-12)


def test_wrong_division_or_missing_edges_fail():
    with pytest.raises(MeasureError, match="not 4"):
        chain_delays(TOGGLE_TIME, tank(), converted(165e-12, ratio=2), LEVEL, TOGGLE_SETTLE)
    with pytest.raises(MeasureError, match="output edges"):
        chain_delays(TOGGLE_TIME, tank(), np.full(TOGGLE_TIME.size, 1.8), LEVEL, TOGGLE_SETTLE)
    with pytest.raises(MeasureError, match="output edges"):
        chain_delays(TOGGLE_TIME, tank(), converted(165e-12), LEVEL, TOGGLE_TIME[-1] - 2e-9)
    stuck = tank()
    stuck[TOGGLE_TIME > 1e-9] = -0.1
    with pytest.raises(MeasureError, match="no input edge"):
        chain_delays(TOGGLE_TIME, stuck, converted(165e-12), LEVEL, TOGGLE_SETTLE)


def test_garbled_or_unequal_delays_fail():
    delays = np.full(TOGGLE_EDGES, 165e-12)
    with pytest.raises(MeasureError):
        delay_change(delays, delays[:-1], 250e-12)
    with pytest.raises(MeasureError):
        delay_change([], [], 250e-12)
    broken = delays.copy()
    broken[2] = np.nan
    with pytest.raises(MeasureError):
        delay_change(delays, broken, 250e-12)
    with pytest.raises(MeasureError):
        delay_change(delays, delays, float("nan"))
    garbled = converted(165e-12)
    garbled[garbled.size // 2] = np.inf
    with pytest.raises(MeasureError):
        chain_delays(TOGGLE_TIME, tank(), garbled, LEVEL, TOGGLE_SETTLE)


def write_toggle_run(path, delay, first_p=1.6, first_n=1.2):
    time = TOGGLE_TIME[::4]
    columns = [time, 1.8 + tank(time) / 2, 1.8 - tank(time) / 2, converted(delay, time=time),
               np.full(time.size, first_p), np.full(time.size, first_n)]
    names = ["time"] + TOGGLE_VECTORS.split()
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_toggle_run_files(tmp_path):
    write_toggle_run(tmp_path / "enabled", 165.0e-12)
    write_toggle_run(tmp_path / "disabled", 166.2e-12)
    enabled, period, common = toggle_delays(tmp_path, "enabled", LEVEL)
    disabled, _, _ = toggle_delays(tmp_path, "disabled", LEVEL)
    assert common == pytest.approx(1.4)
    assert delay_change(enabled, disabled, period) == pytest.approx(1.2e-12, abs=0.05e-12)


def test_missing_or_garbled_toggle_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        toggle_delays(tmp_path, "enabled", LEVEL)
    write_toggle_run(tmp_path / "enabled", 165e-12)
    lines = (tmp_path / "enabled").read_text().splitlines()
    (tmp_path / "short").write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="v\\(first_n\\)"):
        toggle_delays(tmp_path, "short", LEVEL)
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (tmp_path / "garbled").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        toggle_delays(tmp_path, "garbled", LEVEL)


def test_input_capacitance_from_the_susceptances():
    # 10 and 12 fF at 2 GHz
    log = "No. of Data Rows : 1\nsusceptance_p = 1.2566370614e-04\nsusceptance_n = 1.5079644737e-04\n"
    assert input_capacitance(log) == pytest.approx(11e-15, rel=1e-6)
    assert input_capacitance(log, frequency=1e9) == pytest.approx(22e-15, rel=1e-6)


def test_input_capacitance_missing_or_negative_fails():
    with pytest.raises(MeasureError, match="susceptance_n"):
        input_capacitance("susceptance_p = 1.2566370614e-04\n")
    with pytest.raises(MeasureError, match="not positive"):
        input_capacitance("susceptance_p = 1.2566370614e-04\nsusceptance_n = -1.2566370614e-04\n")


def test_off_current_read_from_the_log():
    log = "susceptance_p = 1.2566370614e-04\noff_current = 4.3e-11\n"
    assert off_current(log) == pytest.approx(43e-12, rel=1e-9)


def test_off_current_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="off_current"):
        off_current("susceptance_p = 1.2566370614e-04\n")
    with pytest.raises(MeasureError, match="off_current"):
        off_current("off_current = nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        off_current("off_current = 1e999\n")


def test_clock_loads_take_the_larger_side():
    # 6 and 7 fF with half_en high, 7.5 and 7 fF low, at 4 GHz
    omega = 2 * np.pi * 4e9
    log = (f"clock_on_p = {6e-15 * omega:.10e}\nclock_on_n = {7e-15 * omega:.10e}\n"
           f"clock_off_p = {7.5e-15 * omega:.10e}\nclock_off_n = {7e-15 * omega:.10e}\n")
    loads = clock_loads(log)
    assert loads["on"] == pytest.approx(7e-15, rel=1e-6)
    assert loads["off"] == pytest.approx(7.5e-15, rel=1e-6)
    assert clock_loads(log, frequency=2e9)["on"] == pytest.approx(14e-15, rel=1e-6)


def test_clock_loads_missing_or_negative_fail():
    with pytest.raises(MeasureError, match="clock_off_n"):
        clock_loads("clock_on_p = 1e-4\nclock_on_n = 1e-4\nclock_off_p = 1e-4\n")
    with pytest.raises(MeasureError, match="not positive"):
        clock_loads("clock_on_p = 1e-4\nclock_on_n = -1e-4\nclock_off_p = 1e-4\nclock_off_n = 1e-4\n")


def test_load_deck_drives_the_clock_pins_with_half_en_high_and_low():
    lines = load_deck("h.spice", "n.spice", 1.42, 1.56).splitlines()
    assert "vclock_p half_clock_p 0 dc 1.56 ac 0" in lines and "vinput_n first_n 0 dc 1.42 ac 0.5 180" in lines
    off = lines.index("alterparam half_enable=0")
    for part in (lines[:off], lines[off:]):
        assert "alter @vinput_p[acmag] = 0" in part and "alter @vclock_n[acmag] = 0.5" in part
        assert "ac lin 1 4e+09 4e+09" in part
    assert "print clock_on_p clock_on_n" in lines[:off] and "print clock_off_p clock_off_n" in lines[off:]


STEP_HZ = 4.0e9
STEP_TIME = np.arange(0, STEP_STOP + 0.5e-9, 1e-12)


def tank_with_step(change, toggles=STEP_TOGGLES, time=STEP_TIME):
    """Differential tank at STEP_HZ whose frequency moves by each of change over its interval between toggles."""
    frequency = np.full(time.size, STEP_HZ)
    bounds = (*toggles, np.inf)
    for delta, start, stop in zip(change, bounds[:-1], bounds[1:]):
        frequency[(time >= start) & (time < stop)] += delta
    phase = np.concatenate([[0], np.cumsum(frequency[:-1] * np.diff(time))])
    return time, 0.8 * np.sin(2 * np.pi * phase)


def test_frequency_step_reads_the_known_step_with_its_sign():
    steady = tank_with_step((0, 0))
    assert frequency_step(steady, tank_with_step((0.3e6, 0))) == pytest.approx(0.3e6, abs=0.02e6)
    assert frequency_step(tank_with_step((0.3e6, 0)), steady) == pytest.approx(-0.3e6, abs=0.02e6)
    assert frequency_step(steady, tank_with_step((0.1e6, -0.15e6))) == pytest.approx(-0.15e6, abs=0.02e6)
    assert frequency_step(steady, steady) == 0
    frequencies = window_frequencies(*steady, STEP_TOGGLES[0], STEP_STOP)
    assert frequencies.size == 12 and frequencies == pytest.approx(STEP_HZ, rel=1e-6)


def test_frequency_step_of_short_garbled_or_stopped_runs_fails():
    steady = tank_with_step((0, 0))
    time, swing = tank_with_step((0.3e6, 0))
    with pytest.raises(MeasureError, match="no whole window"):
        frequency_step(steady, (time[time < STEP_STOP - 1e-9], swing[time < STEP_STOP - 1e-9]))
    garbled = swing.copy()
    garbled[garbled.size // 2] = np.nan
    with pytest.raises(MeasureError):
        frequency_step(steady, (time, garbled))
    stopped = np.where(time < 10e-9, swing, 0.01)
    with pytest.raises(MeasureError, match="rising edges"):
        frequency_step(steady, (time, stopped))


def write_step_run(path, time, swing):
    rows = ["time v(tank_p) v(tank_n)"] + [f"{moment:.12e} {1.8 + value / 2:.12e} {1.8 - value / 2:.12e}"
                                           for moment, value in zip(time[::2], swing[::2])]
    path.write_text("\n".join(rows) + "\n")


def test_step_run_files(tmp_path):
    write_step_run(tmp_path / "step_steady.txt", *tank_with_step((0, 0)))
    write_step_run(tmp_path / "step_toggled.txt", *tank_with_step((0, 0.25e6)))
    found = frequency_step(step_run(tmp_path, "steady"), step_run(tmp_path, "toggled"))
    assert found == pytest.approx(0.25e6, abs=0.02e6)
    with pytest.raises(MeasureError, match="missing"):
        step_run(tmp_path, "other")
    lines = (tmp_path / "step_toggled.txt").read_text().splitlines()
    (tmp_path / "step_short.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="v\\(tank_n\\)"):
        step_run(tmp_path, "short")


def test_oscillator_deck_holds_half_en_high():
    deck = oscillator_deck("h.spice", "n.spice", 1.8)
    lines = deck.splitlines()
    assert ".control" not in deck
    assert f"Vhalf_en half_en_set 0 pwl(0 1.8 {STEP_STOP:.10g} 1.8)" in lines
    assert any(line.startswith("Vramp vctrl vctrl_base pwl(") for line in lines)
    assert ".options method=trap klu" in lines


def test_step_commands_hold_vctrl_and_half_en_then_toggle_it():
    lines = step_commands(1.8, 3, 0.8)
    alters = [line for line in lines if line.startswith("alter @vhalf_en[pwl]")]
    assert alters[0] == f"alter @vhalf_en[pwl] = [ 0 1.8 {STEP_STOP:.10g} 1.8 ]"
    assert alters[1] == "alter @vhalf_en[pwl] = [ 0 1.8 4e-09 1.8 4.1e-09 0 1.6e-08 0 1.61e-08 1.8 ]"
    assert f"alter @vramp[pwl] = [ 0 0 {STEP_STOP:.10g} 0 ]" in lines
    assert "alter vctrl dc = 0.8" in lines and "alter vcoarse0 dc = 1.8" in lines and "alter vcoarse2 dc = 0" in lines
    assert lines.index("alter vctrl dc = 0.8") < lines.index(alters[0])
    assert [line for line in lines if line.startswith("wrdata")] == ["wrdata step_steady.txt v(tank_p) v(tank_n)",
                                                                    "wrdata step_toggled.txt v(tank_p) v(tank_n)"]
    assert [line for line in lines if line.startswith("tran")] == [f"tran 5e-12 {STEP_STOP:g} 0 5e-12"] * 2
