import numpy as np
import pytest

from haytank import oscillator, vco_bench
from haytank.measure import MeasureError


def linear_table(start_hz, gain_hz_v, step_hz, bands=3, points=(0.45, 0.9, 1.35)):
    return {
        (coarse, vctrl): start_hz - coarse * step_hz + gain_hz_v * (vctrl - 0.45)
        for coarse in range(bands)
        for vctrl in points
    }


def run_table(frequency=4.0e9, amplitude=0.4, current=-3e-3, ramp_current=-2e-6, length=5e-9):
    time = np.arange(0, length, 1e-12)
    swing = amplitude * np.sin(2 * np.pi * frequency * time)
    return {
        "time": time,
        "v(tank_p)": 1.8 + swing / 2,
        "v(tank_n)": 1.8 - swing / 2,
        "i(vdd_source)": np.full_like(time, current),
        "i(vramp)": np.full_like(time, ramp_current),
    }


def test_oscillation_reads_frequency_swing_current_and_load():
    result = oscillator.oscillation(run_table())
    assert result["frequency"] == pytest.approx(4.0e9, rel=1e-4)
    assert result["amplitude"] == pytest.approx(0.4, rel=1e-3)
    assert result["current"] == pytest.approx(3e-3)
    assert result["vctrl_cap"] == pytest.approx(2e-6 / oscillator.SLOPE)


def test_oscillation_fails_without_oscillation():
    table = run_table(amplitude=0.0)
    with pytest.raises(MeasureError):
        oscillator.oscillation(table)


def test_ramp_capacitance_sign_and_size():
    time = np.linspace(0, 1e-8, 101)
    assert oscillator.ramp_capacitance(time, np.full(101, -3e-6), 3e6, 0, 1e-8) == pytest.approx(1e-12)
    assert oscillator.ramp_capacitance(time, np.full(101, 3e-6), 3e6, 0, 1e-8) == pytest.approx(-1e-12)
    with pytest.raises(MeasureError):
        oscillator.ramp_capacitance(time, np.full(101, -3e-6), 0.0, 0, 1e-8)


def test_stress_takes_the_worst_terminal_pair():
    time = np.linspace(0, 1e-9, 11)
    table = {
        "v(tank_p)": np.full(11, 2.2),
        "v(tank_n)": np.full(11, 1.4),
        "v(xdut.source_p)": np.full(11, 0.5),
        "v(xdut.source_n)": np.full(11, 0.9),
        "v(xdut.tail)": np.full(11, 0.6),
        "v(xdut.tail_gate)": np.full(11, 0.8),
        "time": time,
    }
    assert oscillator.stress(table) == pytest.approx(1.7)
    table["v(xdut.source_n)"] = np.full(11, 0.1)
    assert oscillator.stress(table) == pytest.approx(2.1)
    del table["v(xdut.tail)"]
    with pytest.raises(MeasureError):
        oscillator.stress(table)


def test_band_limits_and_overlap():
    table = linear_table(4.2e9, 200e6, 100e6)
    limits = vco_bench.band_limits(table)
    assert limits[0] == pytest.approx((4.2e9, 4.38e9))
    assert vco_bench.band_overlap(limits) == pytest.approx(80 / 180)


def test_band_overlap_picks_the_least_in_either_order():
    worst_first = {0: (4.10e9, 4.30e9), 1: (4.05e9, 4.15e9), 2: (3.95e9, 4.13e9)}
    worst_last = {0: (3.95e9, 4.13e9), 1: (4.05e9, 4.15e9), 2: (4.10e9, 4.30e9)}
    assert vco_bench.band_overlap(worst_first) == pytest.approx(0.5)
    assert vco_bench.band_overlap(worst_last) == pytest.approx(0.5)
    worst_last[2] = (4.12e9, 4.30e9)
    assert vco_bench.band_overlap(worst_last) == pytest.approx(0.3)


def test_band_overlap_is_negative_for_a_gap():
    assert vco_bench.band_overlap({0: (4.0e9, 4.2e9), 1: (3.7e9, 3.9e9)}) == pytest.approx(-0.5)


def test_band_checks_fail_on_missing_points():
    with pytest.raises(MeasureError):
        vco_bench.band_limits({(0, 0.9): 4e9})
    with pytest.raises(MeasureError):
        vco_bench.band_overlap({0: (4.0e9, 4.2e9)})


def test_gains_and_coarse_steps_keep_their_sign():
    table = linear_table(4.2e9, 220e6, 90e6, points=(0.45, 0.9, 1.35))
    assert vco_bench.gains(table) == pytest.approx(np.full(6, 220e6))
    assert vco_bench.coarse_steps(table) == pytest.approx([-90e6, -90e6])
    table[(2, 0.9)] -= 30e6
    steps = vco_bench.coarse_steps(table)
    assert steps.min() == pytest.approx(-120e6) and steps.max() == pytest.approx(-90e6)
    del table[(1, 0.9)]
    with pytest.raises(MeasureError):
        vco_bench.coarse_steps(table)


def test_crossing_voltage_interpolates_and_rejects_outside():
    points = [(0.45, 3.9e9), (0.9, 4.0e9), (1.35, 4.2e9)]
    assert oscillator.crossing_voltage(points, 4.1e9) == pytest.approx(1.125)
    assert oscillator.crossing_voltage(points, 3.95e9) == pytest.approx(0.675)
    assert oscillator.crossing_voltage(points, 4.3e9) is None


def test_preset_takes_the_crossing_nearest_the_centre():
    table = linear_table(4.0e9, 200e6, 100e6)
    # band 0 meets 4.0 GHz at 0.45 V, band 1 at 0.95 V, band 2 never
    coarse, vctrl = oscillator.preset(table)
    assert coarse == 1
    assert vctrl == pytest.approx(0.95)
    assert oscillator.preset(table, target_hz=4.05e9) == (0, pytest.approx(0.7))


def test_preset_raises_when_no_band_holds_the_target():
    with pytest.raises(MeasureError):
        oscillator.preset(linear_table(4.5e9, 200e6, 50e6))


def test_supply_pushing_keeps_size_and_sign():
    assert vco_bench.supply_pushing((1.71, 4.000e9), (1.89, 4.018e9)) == pytest.approx(100e6)
    assert vco_bench.supply_pushing((1.71, 4.018e9), (1.89, 4.000e9)) == pytest.approx(-100e6)
    assert vco_bench.supply_pushing((1.62, 3.99e9), (1.98, 4.026e9)) == pytest.approx(100e6)


def test_supply_pushing_fails_on_swapped_missing_or_garbled_points():
    with pytest.raises(MeasureError):
        vco_bench.supply_pushing((1.89, 4.018e9), (1.71, 4.000e9))
    with pytest.raises(MeasureError):
        vco_bench.supply_pushing((1.71, 4.0e9), (1.71, 4.1e9))
    with pytest.raises(MeasureError):
        vco_bench.supply_pushing((1.71, None), (1.89, 4.0e9))
    with pytest.raises(MeasureError):
        vco_bench.supply_pushing((1.71, float("nan")), (1.89, 4.0e9))
    with pytest.raises(MeasureError):
        vco_bench.supply_pushing((1.71, "4 GHz"), (1.89, 4.0e9))
    with pytest.raises(MeasureError):
        vco_bench.supply_pushing((1.71,), (1.89, 4.0e9))


def test_short_deck_measures_three_nanoseconds_after_settling():
    runs = [("band_1_2", 1, 8, 0.9, None), ("band_1_3", 1, 8, 1.125, None)]
    deck = vco_bench.short_deck("header.spice", "cells.spice", 1.8, runs)
    assert deck.count(f"tran {oscillator.STEP} 6e-09 3e-09 {oscillator.STEP}") == 2
    assert "pwl(0 -0.01 3e-09 -0.01 6e-09 0.01)" in deck
    assert f"{oscillator.STOP}" not in deck


def test_short_oscillation_reads_load_and_frequency_over_three_nanoseconds():
    result = vco_bench.short_oscillation(run_table(length=3e-9))
    assert result["vctrl_cap"] == pytest.approx(2e-6 * 3e-9 / oscillator.RAMP)
    assert result["vctrl_cap"] == pytest.approx(0.3e-12)
    assert result["frequency"] == pytest.approx(4.0e9, rel=1e-3)
    with pytest.raises(MeasureError):
        vco_bench.short_oscillation(run_table(frequency=1.5e9, length=3e-9))
    with pytest.raises(MeasureError):
        vco_bench.short_oscillation(run_table(amplitude=0.0, length=3e-9))


def test_band_plan_keeps_one_full_run_a_band_at_the_bottom_of_vctrl():
    full, short = vco_bench.band_plan()
    assert sorted(coarse for _, coarse, _, _, _ in full) == list(range(8))
    assert {vctrl for _, _, _, vctrl, _ in full} == {0.45}
    assert len(short) == 32 and 0.45 not in {vctrl for _, _, _, vctrl, _ in short}
    names = [name for name, _, _, _, _ in full + short]
    assert len(set(names)) == 40


def test_klu_goes_ahead_of_the_one_control_block():
    deck = "* title\nR1 a 0 1k\n.options method=trap\n.control\ntran 1n 2n\n.endc\n.end\n"
    lines = vco_bench.klu(deck).splitlines()
    assert lines.index(".options klu") == lines.index(".control") - 1
    with pytest.raises(MeasureError):
        vco_bench.klu("* title\nR1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        vco_bench.klu(deck + deck)
