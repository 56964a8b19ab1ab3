import math

import numpy as np
import pytest

from haytank import closed_loop, model
from haytank.measure import MeasureError

R, C1, C2, ICP, N, T = 12.5e3, 15e-12, 1e-12, 130e-6, 16, 4e-9


def textbook_loop():
    """Kvco that puts the crossover at the filter's peak phase, 1 / sqrt(tz tp), where wc tz = 4."""
    zero = R * C1
    pole = R * C1 * C2 / (C1 + C2)
    omega = 1 / math.sqrt(zero * pole)
    kvco = N * (C1 + C2) * omega ** 2 / (4 * ICP)
    return omega, kvco


def test_crossover_and_margin_match_the_closed_form():
    omega, kvco = textbook_loop()
    assert kvco == pytest.approx(224e6, rel=0.01)
    assert model.crossover_hz(ICP, R, C1, C2, kvco, N, 1 / T) == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    expected = math.degrees(math.atan(4) - math.atan(0.25) - omega * T / 2)
    assert model.phase_margin_deg(ICP, R, C1, C2, kvco, N, 1 / T) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(59.49, abs=0.01)


def test_margin_falls_with_a_quarter_resistor():
    _, kvco = textbook_loop()
    assert model.phase_margin_deg(ICP, R / 4, C1, C2, kvco, N, 1 / T) < 30


def test_bandwidth_matches_the_second_order_loop():
    kvco = 200e6
    natural = math.sqrt(ICP * kvco / (N * C1))
    damping = natural * R * C1 / 2
    spread = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    found = model.bandwidth_hz(ICP, R, C1, 1e-20, kvco, N, math.inf)
    assert found == pytest.approx(expected, rel=1e-4)
    assert model.bandwidth_hz(ICP, R, C1, 1e-20, 2 * kvco, N, math.inf) > 1.5 * found


def test_bandwidth_is_closed_loop_not_crossover():
    _, kvco = textbook_loop()
    ratio = model.bandwidth_hz(ICP, R, C1, C2, kvco, N, 1 / T) / model.crossover_hz(ICP, R, C1, C2, kvco, N, 1 / T)
    assert 1.4 < ratio < 1.9


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, "130u", None])
def test_loop_rejects_garbled_parameters(bad):
    with pytest.raises(MeasureError):
        model.phase_margin_deg(bad, R, C1, C2, 200e6)
    with pytest.raises(MeasureError):
        model.bandwidth_hz(ICP, R, C1, C2, bad)


def test_loop_figures_need_every_parameter():
    with pytest.raises(KeyError):
        model.loop_figures({"icp_a": ICP, "r_ohm": R, "c1_f": C1, "c2_f": C2})


def test_extremes_pick_the_worst_in_either_order():
    first = {"bandwidth_hz": 3.5e6, "phase_margin_deg": 61.0}
    second = {"bandwidth_hz": 5.3e6, "phase_margin_deg": 55.0}
    for points in ([first, second], [second, first]):
        worst = model.extremes(points)
        assert worst["bandwidth_min"] is first
        assert worst["bandwidth_max"] is second
        assert worst["margin_min"] is second
    with pytest.raises(MeasureError):
        model.extremes([])


def admittance(frequency, r, c1, c2):
    omega = 2 * np.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def test_filter_fit_recovers_the_elements():
    frequency = np.geomspace(10e3, 20e6, 34)
    found = model.filter_fit(frequency, admittance(frequency, R, C1, 0.52e-12))
    assert found["r_ohm"] == pytest.approx(R, rel=1e-4)
    assert found["c1_f"] == pytest.approx(C1, rel=1e-4)
    assert found["c2_f"] == pytest.approx(0.52e-12, rel=1e-4)


def test_filter_fit_takes_the_high_frequency_term_of_either_sign():
    frequency = np.geomspace(10e3, 20e6, 34)
    omega = 2 * np.pi * frequency
    for loss in (-1.3e-22, 1.3e-22):
        found = model.filter_fit(frequency, admittance(frequency, R, C1, 0.52e-12) + omega**2 * loss)
        assert found["loss_s_s2"] == pytest.approx(loss, rel=1e-3)
        assert found["r_ohm"] == pytest.approx(R, rel=1e-4)
        assert found["c2_f"] == pytest.approx(0.52e-12, rel=1e-4)


def test_filter_fit_fails_on_other_networks():
    frequency = np.geomspace(10e3, 20e6, 34)
    with pytest.raises(MeasureError):
        model.filter_fit(frequency, 1j * 2 * np.pi * frequency * C1)
    garbled = admittance(frequency, R, C1, C2)
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        model.filter_fit(frequency, garbled)
    with pytest.raises(MeasureError):
        model.filter_fit(frequency[:3], admittance(frequency[:3], R, C1, C2))


def comparator_triangle(upper=1.2, lower=0.6, step=0.015, vdd=1.8):
    vctrl = np.concatenate((np.linspace(0.45, 1.35, 901), np.linspace(1.35, 0.45, 901)[1:]))
    above, below = np.zeros_like(vctrl), np.zeros_like(vctrl)
    is_above, is_below = False, True
    for index, voltage in enumerate(vctrl):
        is_above = voltage > (upper - step if is_above else upper)
        is_below = voltage < (lower + step if is_below else lower)
        above[index], below[index] = vdd * is_above, vdd * is_below
    return vctrl, above, below


def test_window_levels_read_thresholds_and_hysteresis():
    vctrl, above, below = comparator_triangle()
    found = model.window_levels(vctrl, above, below, 1.8)
    assert found["window_v"] == pytest.approx([0.6, 1.2], abs=1.5e-3)
    assert found["hysteresis_v"] == pytest.approx(0.015, abs=1.5e-3)


def test_window_levels_fail_on_swapped_or_flat_outputs():
    vctrl, above, below = comparator_triangle()
    with pytest.raises(MeasureError):
        model.window_levels(vctrl, below, above, 1.8)
    with pytest.raises(MeasureError):
        model.window_levels(vctrl, np.zeros_like(vctrl), below, 1.8)
    with pytest.raises(MeasureError):
        model.window_levels(np.sort(vctrl), above, below, 1.8)


def test_holding_span():
    rising = np.polyfit([0.45, 0.9, 1.35], [3.91e9, 4.0e9, 4.09e9], 2)
    assert model.holding_span(rising) == pytest.approx((0.45, 1.35))
    late = np.polyfit([0.45, 0.9, 1.35], [3.81e9, 3.9e9, 3.99e9], 2)
    assert model.holding_span(late) == pytest.approx((0.9, 1.35))
    early = np.polyfit([0.45, 0.9, 1.35], [4.01e9, 4.1e9, 4.19e9], 2)
    assert model.holding_span(early) == pytest.approx((0.45, 0.9))
    assert model.holding_span(np.polyfit([0.45, 0.9, 1.35], [3.6e9, 3.7e9, 3.8e9], 2)) is None
    with pytest.raises(MeasureError):
        model.holding_span(np.polyfit([0.45, 0.9, 1.35], [4.09e9, 4.0e9, 3.91e9], 2))


def test_sample_points_take_the_ends_and_the_middle():
    assert model.sample_points((0.45, 1.35)) == [0.45, 0.9, 1.35]
    assert model.sample_points((1.0, 1.35)) == [1.0, 1.35]
    assert model.sample_points((0.5, 0.5)) == [0.5]


def tank(capacitance, inductance=1e-9):
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_shifted_frequency_follows_a_fixed_coil():
    reference, other, unit = 1.6e-12, 1.3e-12, 20e-15
    share = model.unit_share(tank(reference), tank(reference + 8 * unit))
    assert share == pytest.approx(8 * unit / reference)
    shifted = model.shifted_frequency(tank(other), share, tank(reference))
    assert shifted == pytest.approx(tank(other + 8 * unit), rel=1e-12)
    assert shifted < tank(other)
    with pytest.raises(MeasureError):
        model.unit_share(-1.0, 4e9)


def pump_sweep(up, down):
    vctrl = np.linspace(0.4, 1.4, 21)
    return {"vctrl": vctrl, "up": np.full_like(vctrl, up), "down": np.full_like(vctrl, down)}


def test_pump_current_and_signed_mismatch():
    icp, mismatch = model.pump_at(pump_sweep(132e-6, 128e-6), 0.9)
    assert icp == pytest.approx(130e-6)
    assert mismatch == pytest.approx(4 / 130)
    assert model.pump_at(pump_sweep(128e-6, 132e-6), 0.9)[1] == pytest.approx(-4 / 130)
    with pytest.raises(MeasureError):
        model.pump_at(pump_sweep(130e-6, 130e-6), 1.6)
    with pytest.raises(MeasureError):
        model.pump_at(pump_sweep(130e-6, -130e-6), 0.9)


def test_quadratic_rejects_short_or_garbled_curves():
    with pytest.raises(MeasureError):
        model.quadratic([(0.45, 3.9e9), (1.35, 4.1e9)])
    with pytest.raises(MeasureError):
        model.quadratic([(0.45, 3.9e9), (0.9, math.nan), (1.35, 4.1e9)])
    with pytest.raises(MeasureError):
        model.quadratic([(0.45, 3.9e9), (0.45, 4.0e9), (1.35, 4.1e9)])


def test_passives_deck_sets_its_temperature_after_the_header():
    lines = model.passives_deck("header.spice", "cells.spice", 1.8, -40, model.PUMP_SWEEP).splitlines()
    assert lines.index(".temp -40") > lines.index(".include header.spice")
    assert lines.index(".temp -40") < lines.index(".control")


def tuning_from_tank(temp=27.0, unit=12.7e-15):
    """Bands 90 MHz apart about 4.0 GHz, fine 8 on every band and fine 0 and 16 on band 3 alone."""
    tuning = model.Tuning(temp)
    for coarse in range(2, 5):
        for fine in (model.PRESET_FINE,) + ((0, 16) if coarse == 3 else ()):
            for vctrl in model.CURVE_POINTS:
                capacitance = 1.2684e-12 + 71e-15 * coarse + fine * unit - 0.158e-12 * (vctrl - 0.9)
                tuning.add(coarse, fine, vctrl, {"frequency": tank(capacitance), "vctrl_cap": 0.6e-12})
    return tuning


def test_operating_points_cover_every_fine_setting():
    tuning = tuning_from_tank()
    ratios = model.gain_ratios(tuning, 3)
    assert ratios[0][1] > 1 > ratios[16][1]
    pump = {**pump_sweep(130e-6, 130e-6), "r_ohm": R, "c1_f": C1, "c2_f": 0.4e-12}
    points = model.operating_points(tuning, 3, ratios, pump, 27.0)
    assert {point["fine"] for point in points} == {0, 8, 16}
    for point in points:
        assert model.TARGET_HZ[0] - 1 <= point["frequency"] <= model.TARGET_HZ[1] + 1
        assert point["c2_f"] == pytest.approx(1.0e-12)
        bandwidth, margin = model.loop_figures(point)
        assert point["bandwidth_hz"] == bandwidth and point["phase_margin_deg"] == margin
    measured = [point for point in points if point["coarse"] == 3 and point["fine"] == 0]
    assert measured and all(point["measured"] for point in measured)
    assert model.shift_error_hz(tuning, 3) < 1e3


def test_tuning_fails_on_a_short_curve():
    tuning = model.Tuning(27.0)
    tuning.add(3, 8, 0.9, {"frequency": 4.0e9, "vctrl_cap": 0.6e-12})
    with pytest.raises(MeasureError):
        tuning.curve(3, 8)
    with pytest.raises(KeyError):
        tuning.frequency(3, 0, 0.9)


def test_read_passives_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        model.read_passives(tmp_path)


def test_time_domain_takes_the_worst_start_and_sums_the_ramps(monkeypatch, tmp_path):
    def cold_start(plant_file, folder, temp, target_hz, initial_fine=0):
        return {"lock_time_s": 12e-6 if initial_fine == 0 else 15e-6, "locked": True}

    drifts = {-40: {"losses": 1, "fine_moves": [7, 6], "phase_peak_s": 31e-12},
              125: {"losses": 0, "fine_moves": [6, 7], "phase_peak_s": 18e-12}}
    monkeypatch.setattr(closed_loop, "worst_target", lambda plant_file, temp, folder=None: 3.95e9)
    monkeypatch.setattr(closed_loop, "cold_start", cold_start)
    monkeypatch.setattr(closed_loop, "drift", lambda plant_file, folder, start_temp: drifts[start_temp])
    figures = model.time_domain(tmp_path / "plant.json", tmp_path, 27.0)
    assert figures["lock_time_us"] == pytest.approx(15)
    assert figures["drift_lock_losses"] == 1
    assert figures["drift_phase_ps"] == pytest.approx(31)
    assert figures["drift_from_m40_fine_moves_out"] == 7 and figures["drift_from_125_fine_moves_back"] == 7

    drifts[-40], drifts[125] = drifts[125], drifts[-40]
    figures = model.time_domain(tmp_path / "plant.json", tmp_path, 27.0)
    assert figures["drift_phase_ps"] == pytest.approx(31)
    assert figures["drift_lock_losses"] == 1


def test_entry_rejects_an_unknown_command(capsys):
    assert model.entry(["nope"]) == 2
    assert model.entry([]) == 2


def test_model_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.entry(["model"]) == 1
    assert "model bench failed" in capsys.readouterr().err


def test_borrowed_curve_keeps_the_shape_and_takes_the_ends():
    shape = np.polyfit([0.45, 0.9, 1.35], [3.91e9, 4.0e9, 4.07e9], 2)
    ends = [(0.45, 3.81e9), (1.35, 4.05e9)]
    found = model.borrowed_curve(ends, shape)
    assert np.polyval(found, 0.45) == pytest.approx(3.81e9)
    assert np.polyval(found, 1.35) == pytest.approx(4.05e9)
    scale = (4.05e9 - 3.81e9) / (4.07e9 - 3.91e9)
    assert found[0] == pytest.approx(shape[0] * scale)
    assert model.borrowed_curve(ends[::-1], shape) == pytest.approx(found)
    with pytest.raises(MeasureError):
        model.borrowed_curve([(0.45, 4.05e9), (1.35, 3.81e9)], shape)


def test_tuning_borrows_its_bend_from_the_reference_band():
    tuning = model.Tuning(125.0)
    for vctrl, frequency in zip(model.CURVE_POINTS, (3.91e9, 4.0e9, 4.07e9)):
        tuning.add(3, 8, vctrl, {"frequency": frequency, "vctrl_cap": 0.6e-12})
    tuning.add(4, 8, 0.45, {"frequency": 3.82e9, "vctrl_cap": 0.6e-12})
    tuning.add(4, 8, 1.35, {"frequency": 3.98e9, "vctrl_cap": 0.6e-12})
    assert tuning.full_bands() == [3]
    tuning.bend_band = 3
    assert tuning.full_bands() == [3, 4]
    coefficients, loads = tuning.curve(4, 8)
    assert coefficients[0] == pytest.approx(tuning.curve(3, 8)[0][0])
    assert np.polyval(coefficients, 1.35) == pytest.approx(3.98e9)
    assert len(loads) == 2
    assert model.bend_error(tuning, 3) < 1e-9


def test_bend_error_reads_a_band_with_another_bend():
    tuning = tuning_from_tank()
    assert model.bend_error(tuning, 3) < 0.01
    for vctrl, frequency in zip(model.CURVE_POINTS, (3.9e9, 4.0e9, 4.05e9)):
        tuning.add(2, 8, vctrl, {"frequency": frequency, "vctrl_cap": 0.6e-12})
    assert model.bend_error(tuning, 3) > 0.2


def test_loop_parameters_add_the_load_to_c2_and_take_the_local_gain(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def oscillator_runs(header, netlist, folder, vdd, temp, runs, name):
        assert temp == 27.0
        return {run[0]: {"frequency": 4.0e9 + 200e6 * (run[3] - 0.9) + 50e6 * (run[3] - 0.9) ** 2,
                         "vctrl_cap": 0.6e-12} for run in runs}

    def passives(header, netlist, folder, vdd, temp):
        return {**pump_sweep(131e-6, 129e-6), "r_ohm": R, "c1_f": C1, "c2_f": 0.4e-12}

    monkeypatch.setattr(model, "oscillator_runs", oscillator_runs)
    monkeypatch.setattr(model, "passives", passives)
    found = model.loop_parameters("header.spice", "cells.spice", tmp_path, 3, 1.0)
    assert found["kvco_hz_v"] == pytest.approx(200e6 + 2 * 50e6 * 0.1)
    assert found["c2_f"] == pytest.approx(1.0e-12)
    assert found["vctrl_load_f"] == pytest.approx(0.6e-12)
    assert found["icp_a"] == pytest.approx(130e-6)
    assert found["icp_mismatch"] == pytest.approx(2 / 130)


def test_loop_hands_over_to_the_loop_bench(monkeypatch):
    from haytank import loop_bench

    monkeypatch.setattr(loop_bench, "main", lambda: 0)
    assert model.entry(["loop"]) == 0

    def failing():
        raise MeasureError("no fb edges")

    monkeypatch.setattr(loop_bench, "main", failing)
    assert model.entry(["loop"]) == 1


def write_band_run(folder, name, stop, frequency=4.0e9, ramp_current=-2e-6):
    time = np.arange(3e-9, stop + 2.5e-12, 5e-12)
    swing = 0.8 * np.sin(2 * np.pi * frequency * time + 0.3)
    rows = ["time v(tank_p) v(tank_n) i(vdd_source) i(vramp)"]
    rows += [f"{t:.9e} {1.8 + s / 2:.9e} {1.8 - s / 2:.9e} -4e-3 {ramp_current:.3e}" for t, s in zip(time, swing)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def test_block_runs_read_their_short_window(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        write_band_run(tmp_path, "c3_f8_v900", model.RUN_STOP)

    monkeypatch.setattr(model.spice, "run", run)
    runs = [("c3_f8_v900", 3, 8, 0.9, None)]
    found = model.oscillator_runs("h.spice", "n.spice", tmp_path, 1.8, 27, runs, "scan", model.RUN_STOP)
    assert "tran 5e-12 5.1e-09 3e-09 5e-12" in decks[0]
    assert found["c3_f8_v900"]["frequency"] == pytest.approx(4.0e9, rel=1e-4)
    assert found["c3_f8_v900"]["vctrl_cap"] == pytest.approx(2e-6 * 2.1e-9 / 0.02)

    # the same short record read with the full window's checks has too few edges
    with pytest.raises(MeasureError, match="rising edges"):
        model.oscillator_runs("h.spice", "n.spice", tmp_path, 1.8, 27, runs, "scan")
    assert "tran 5e-12 7.5e-09 3e-09 5e-12" in decks[1]


def test_bench_runs_stop_early(monkeypatch, tmp_path):
    stops = []

    def oscillator_runs(header, netlist, folder, vdd, temp, runs, name, stop):
        stops.append(stop)
        return {run[0]: {"frequency": 4.0e9, "vctrl_cap": 0.6e-12} for run in runs}

    monkeypatch.setattr(model, "oscillator_runs", oscillator_runs)
    bench = model.Bench("h.spice", "n.spice", tmp_path, 1.8, 27)
    bench.run(27, [("c3_f8_v900", 3, 8, 0.9, None)], "scan")
    assert stops == [model.RUN_STOP]
    assert bench.tunings[27].frequency(3, 8, 0.9) == 4.0e9
