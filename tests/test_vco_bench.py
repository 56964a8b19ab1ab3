import numpy as np
import pytest

from haytank import measure, oscillator, vco_bench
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


def test_band_deck_runs_every_band_then_the_gentle_start_up():
    deck = vco_bench.band_deck("header.spice", "cells.spice", 1.8)
    lines = deck.splitlines()
    band_run = f"tran {oscillator.STEP} 5.1e-09 3e-09 {oscillator.STEP}"
    assert lines.count(band_run) == 40
    assert "pwl(0 -0.01 3e-09 -0.01 5.1e-09 0.01)" in deck
    assert f"{oscillator.STOP}" not in deck
    assert deck.count(".control") == 1 and ".options method=trap klu noopiter" in lines

    # the start-up run comes last, with vctrl held and a kick of at most 50 uA
    start = lines.index(f"tran {oscillator.STEP} 1.2e-08 0 {oscillator.STEP}")
    assert start > max(index for index, line in enumerate(lines) if line == band_run)
    assert lines[start + 1].startswith("wrdata startup.txt")
    assert "alter @vramp[pwl] = [ 0 0 1.2e-08 0 ]" in lines[:start]
    kick = next(line for line in lines if line.startswith("alter @ikick[pulse]"))
    assert float(kick.split()[4]) <= 50e-6
    assert "alter vctrl dc = 0.45" in lines[start - 3:start]
    assert "alter vcoarse0 dc = 1.8" in lines[start - 21:start] and "alter vfine8 dc = 0" in lines[start - 21:start]

    without = vco_bench.band_deck("header.spice", "cells.spice", 1.8, start_up=False)
    assert "startup.txt" not in without and without.count(band_run) == 40


def test_band_deck_carries_halfbuf_and_every_supply_follows_the_pushed_one():
    lines = vco_bench.band_deck("header.spice", "cells.spice", 1.89).splitlines()
    assert ("Xhalf divide2_p divide2_n half_clock_p half_clock_n out_half_p out_half_n ibias_half half_en vdd_half 0 "
            "halfbuf") in lines
    for source in ("Vdd_source vdd 0", "Vload vdd_load 0", "Vhalf vdd_half 0", "Vhalf_en half_en_set 0"):
        assert f"{source} 1.89" in lines


def test_run_oscillation_reads_load_and_frequency_over_the_short_window():
    result = vco_bench.run_oscillation(run_table(length=2.1e-9))
    assert result["vctrl_cap"] == pytest.approx(2e-6 * 2.1e-9 / oscillator.RAMP)
    assert result["vctrl_cap"] == pytest.approx(0.21e-12)
    assert result["frequency"] == pytest.approx(4.0e9, rel=1e-3)
    with pytest.raises(MeasureError):
        vco_bench.run_oscillation(run_table(frequency=1.5e9, length=2.1e-9))
    with pytest.raises(MeasureError):
        vco_bench.run_oscillation(run_table(amplitude=0.0, length=2.1e-9))


def test_run_oscillation_fails_a_decay_that_the_full_window_limit_would_pass():
    table = run_table(length=2.1e-9)
    time = table["time"]
    decay = np.exp(-0.005 * (time - time[0]) / 1e-9)
    for name in ("v(tank_p)", "v(tank_n)"):
        table[name] = 1.8 + (table[name] - 1.8) * decay
    oscillator.settled_swing(time, table["v(tank_p)"] - table["v(tank_n)"])
    with pytest.raises(MeasureError, match="not sustained"):
        vco_bench.run_oscillation(table)


def test_band_plan_covers_every_band_and_window_point():
    runs = vco_bench.band_plan()
    assert len(runs) == 40
    assert {(coarse, vctrl) for _, coarse, _, vctrl, _ in runs} == {
        (coarse, vctrl) for coarse in range(8) for vctrl in oscillator.VCTRL_POINTS
    }
    assert len({name for name, _, _, _, _ in runs}) == 40


def test_solver_goes_ahead_of_the_one_control_block():
    deck = "* title\nR1 a 0 1k\n.options method=trap\n.control\ntran 1n 2n\n.endc\n.end\n"
    lines = vco_bench.solver(deck).splitlines()
    assert lines.index(".options klu noopiter") == lines.index(".control") - 1
    with pytest.raises(MeasureError):
        vco_bench.solver("* title\nR1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        vco_bench.solver(deck + deck)


def test_slew_deck_runs_the_forced_steps_apart_at_a_finer_step():
    lines = vco_bench.slew_deck("header.spice", "cells.spice", 1.8).splitlines()
    assert "tran 10n 6e-05 0 1e-07" in lines and "tran 10n 6e-06 0 2e-08" in lines
    assert lines.index("tran 10n 6e-05 0 1e-07") < lines.index("tran 10n 6e-06 0 2e-08")
    assert "Vunit unit_step 0 pwl(0 0 1e-06 0 1.0001e-06 1.8 3.1e-05 1.8 3.10001e-05 0)" in lines
    assert "alter @vunit[pwl] = [ 0 0 2e-06 0 2.0001e-06 1.8 4e-06 1.8 4.0001e-06 0 ]" in lines
    assert "alter @vforcestep[pwl] = [ 0 0 1e-06 0 1.0001e-06 1.8 ]" in lines


def write_gate(path, time, gate):
    rows = [f"time {vco_bench.GATE} v(fine8) v(force_mid)"]
    rows += [f"{moment:.12e} {value:.12e} 0 0" for moment, value in zip(time, gate)]
    path.write_text("\n".join(rows) + "\n")


def slew_runs(folder, on=10e-6, off=12e-6, forced_on=0.5e-6, forced_off=0.25e-6, slow_stop=60e-6, forced_stop=6e-6):
    """Gate ramps of known length: slow run from 0 and forced run from its own 0 (60 us in the joined table)."""
    time = np.linspace(0, slow_stop, 6001)
    gate = np.interp(time, [0, 1e-6, 1e-6 + on, 31e-6, 31e-6 + off, 60e-6], [0, 0, 1.8, 1.8, 0, 0])
    write_gate(folder / "slew_slow.txt", time, gate)
    time = np.linspace(0, forced_stop, 6001)
    gate = np.interp(time, [0, 2e-6, 2e-6 + forced_on, 4e-6, 4e-6 + forced_off, 6e-6], [0, 0, 1.8, 1.8, 0, 0])
    write_gate(folder / "slew_forced.txt", time, gate)


def test_joined_slew_gives_each_transition_its_own_length(tmp_path):
    slew_runs(tmp_path)
    vco_bench.join_slew(tmp_path)
    table = measure.read_table(tmp_path / "slew.txt", ["time", vco_bench.GATE])
    assert np.all(np.diff(table["time"]) > 0)
    assert table["time"][-1] == pytest.approx(oscillator.SLEW_STOP)

    # frequency linear in the gate, so 10 to 90 % takes 0.8 of each ramp
    gates = np.array([0.0, 0.9, 1.8])
    curve = np.array([4.0e9, 3.992e9, 3.984e9])
    times = oscillator.unit_transitions(tmp_path, gates, curve, 1.8)
    assert times["on"] == pytest.approx(8e-6, rel=1e-3)
    assert times["off"] == pytest.approx(9.6e-6, rel=1e-3)
    assert times["forced_on"] == pytest.approx(0.4e-6, rel=1e-2)
    assert times["forced_off"] == pytest.approx(0.2e-6, rel=1e-2)


def test_joined_slew_keeps_the_order_of_unequal_transitions(tmp_path):
    slew_runs(tmp_path, on=12e-6, off=10e-6, forced_on=0.25e-6, forced_off=0.5e-6)
    vco_bench.join_slew(tmp_path)
    times = oscillator.unit_transitions(tmp_path, np.array([0.0, 1.8]), np.array([4.0e9, 3.984e9]), 1.8)
    assert times["on"] == pytest.approx(9.6e-6, rel=1e-3)
    assert times["off"] == pytest.approx(8e-6, rel=1e-3)
    assert times["forced_on"] == pytest.approx(0.2e-6, rel=1e-2)
    assert times["forced_off"] == pytest.approx(0.4e-6, rel=1e-2)


def test_join_slew_fails_on_short_missing_or_garbled_runs(tmp_path):
    slew_runs(tmp_path, slow_stop=59e-6)
    with pytest.raises(MeasureError, match="slow slew run ends"):
        vco_bench.join_slew(tmp_path)
    slew_runs(tmp_path, forced_stop=5e-6)
    with pytest.raises(MeasureError, match="forced slew run ends"):
        vco_bench.join_slew(tmp_path)
    slew_runs(tmp_path)
    (tmp_path / "slew_forced.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        vco_bench.join_slew(tmp_path)
    slew_runs(tmp_path)
    (tmp_path / "slew_slow.txt").write_text(f"time {vco_bench.GATE}\n0 0\n1e-6 x\n2e-6 0\n")
    with pytest.raises(MeasureError):
        vco_bench.join_slew(tmp_path)


def test_vector_writes_an_alter_value():
    assert vco_bench.vector([0, 5e-05, 2e-11, 1]) == "[ 0 5e-05 2e-11 1 ]"


GATES = np.array([0.0, 0.35, 0.45, 0.55, 0.65, 1.1, 1.4, 1.8])


def unit_curve(shares, step=-16e6):
    return 4.0e9 + step * np.array(shares)


def test_fine_runs_skip_only_the_middle_gate_points():
    assert vco_bench.SKIPPED_GATES == (0.75, 0.9)
    assert set(vco_bench.FINE_GATES) | set(vco_bench.SKIPPED_GATES) | {0.0} == set(oscillator.GATE_POINTS)


def test_gate_gaps_pass_crossings_among_kept_points_in_either_order():
    shares = [0, 0.03, 0.06, 0.10, 0.16, 0.57, 0.86, 1.0]
    vco_bench.check_gate_gaps(GATES, unit_curve(shares))
    vco_bench.check_gate_gaps(GATES[::-1], unit_curve(shares)[::-1])
    vco_bench.check_gate_gaps(GATES, unit_curve(shares, step=16e6))


def test_gate_gaps_fail_a_crossing_where_points_were_skipped():
    late_start = [0, 0.01, 0.02, 0.03, 0.05, 0.57, 0.86, 1.0]
    with pytest.raises(MeasureError, match="10% point lies between 0.65 and 1.1"):
        vco_bench.check_gate_gaps(GATES, unit_curve(late_start))
    early_end = [0, 0.2, 0.4, 0.6, 0.8, 0.95, 0.98, 1.0]
    with pytest.raises(MeasureError, match="90% point lies between 0.65 and 1.1"):
        vco_bench.check_gate_gaps(GATES, unit_curve(early_end, step=16e6))


def test_gate_gaps_fail_on_flat_short_or_garbled_curves():
    with pytest.raises(MeasureError, match="does not move"):
        vco_bench.check_gate_gaps(GATES, np.full(8, 4e9))
    with pytest.raises(MeasureError):
        vco_bench.check_gate_gaps(GATES, unit_curve([0, 1]))
    with pytest.raises(MeasureError):
        vco_bench.check_gate_gaps(GATES, unit_curve([0, 0.03, np.nan, 0.10, 0.16, 0.57, 0.86, 1.0]))
