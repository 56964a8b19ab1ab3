import math

import numpy as np
import pytest

from haytank import blocks, closed_loop, model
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


def test_sample_points_take_the_ends_and_the_middle():
    assert model.sample_points((0.45, 1.35)) == [0.45, 0.9, 1.35]
    assert model.sample_points((1.0, 1.35)) == [1.0, 1.35]
    assert model.sample_points((0.5, 0.5)) == [0.5]


def tank(capacitance, inductance=1e-9):
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def pump_sweep(up, down):
    vctrl = np.linspace(0.4, 1.4, 21)
    return {"vctrl": vctrl, "up": np.full_like(vctrl, up), "down": np.full_like(vctrl, down)}


def tuning_from_tank(temp=27.0, unit=12.7e-15):
    """Bands 90 MHz apart about 4.0 GHz, fine 8 on every band and fine 0 and 16 on band 3 alone."""
    tuning = blocks.Tuning(temp)
    for coarse in range(2, 5):
        for fine in (blocks.PRESET_FINE,) + ((0, 16) if coarse == 3 else ()):
            for vctrl in blocks.CURVE_POINTS:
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
        assert blocks.TARGET_HZ[0] - 1 <= point["frequency"] <= blocks.TARGET_HZ[1] + 1
        assert point["c2_f"] == pytest.approx(1.0e-12)
        bandwidth, margin = model.loop_figures(point)
        assert point["bandwidth_hz"] == bandwidth and point["phase_margin_deg"] == margin
    measured = [point for point in points if point["coarse"] == 3 and point["fine"] == 0]
    assert measured and all(point["measured"] for point in measured)
    assert model.shift_error_hz(tuning, 3) < 1e3


def test_nominal_point_holds_4_ghz_on_the_reference_band_at_fine_8():
    tuning = tuning_from_tank()
    pump = {**pump_sweep(130e-6, 130e-6), "r_ohm": R, "c1_f": C1, "c2_f": 0.4e-12}
    point = model.nominal_point(tuning, 3, pump)
    assert (point["coarse"], point["fine"], point["temp"]) == (3, 8, 27.0)
    assert point["frequency"] == pytest.approx(4.0e9, abs=1e3)
    assert point["vctrl"] == pytest.approx(0.899, abs=0.002)
    assert point["c2_f"] == pytest.approx(1.0e-12)
    bandwidth, margin = model.loop_figures(point)
    assert point["bandwidth_hz"] == bandwidth and point["phase_margin_deg"] == margin
    assert 3.9e6 < bandwidth < 7.0e6

    # the filter resistor at a quarter of its length takes the design point under the row's floor
    assert model.nominal_point(tuning, 3, {**pump, "r_ohm": R / 4})["bandwidth_hz"] < 0.6 * bandwidth

    # a band that never comes down to 4.0 GHz within the window has no design point
    for vctrl in blocks.CURVE_POINTS:
        capacitance = 1.2684e-12 + 71e-15 * 1 + 8 * 12.7e-15 - 0.158e-12 * (vctrl - 0.9)
        tuning.add(1, 8, vctrl, {"frequency": tank(capacitance), "vctrl_cap": 0.6e-12})
    with pytest.raises(MeasureError):
        model.nominal_point(tuning, 1, pump)


class FakePipe:
    """Takes oscillator runs as ngspice would, and keeps each run's coarse code and vctrl by its name."""

    runs = []
    decks = []

    def __init__(self, deck, folder, name):
        self.decks.append(deck)
        self.coarse, self.vctrl = 0, None

    def send(self, commands):
        for command in commands:
            words = command.split()
            if command.startswith("alter vcoarse") and float(words[-1]) > 0:
                self.coarse |= 1 << int(words[1][len("vcoarse"):])
            elif command.startswith("alter vctrl"):
                self.vctrl = float(words[-1])
            elif command.startswith("wrdata"):
                self.runs.append((words[1][:-len(".txt")], self.coarse, self.vctrl))
            elif command == "destroy all":
                self.coarse = 0
        return ""

    def __enter__(self):
        return self

    def __exit__(self, *details):
        return False


def fake_oscillation(table, **options):
    coarse, vctrl = table
    return {"frequency": tank(1.2684e-12 + 71e-15 * coarse - 0.158e-12 * (vctrl - 0.9)), "vctrl_cap": 0.6e-12}


def nominal_bench(monkeypatch, tmp_path, corner_temp=27.0, oscillation=fake_oscillation):
    FakePipe.runs, FakePipe.decks = [], []
    separate = []

    def oscillator_runs(header, netlist, folder, vdd, temp, batch, name, stop, run, settle, solver, span):
        separate.append((name, temp, [item[1:4] for item in batch]))
        return {item[0]: oscillation(item[1:4:2]) for item in batch}

    pump = {**pump_sweep(130e-6, 130e-6), "r_ohm": R, "c1_f": C1, "c2_f": 0.4e-12}
    monkeypatch.setattr(blocks.spice, "Pipe", FakePipe)
    monkeypatch.setattr(blocks.oscillator, "read_run", lambda folder, name: next(
        (coarse, vctrl) for run, coarse, vctrl in FakePipe.runs if run == name))
    monkeypatch.setattr(blocks.oscillator, "oscillation", oscillation)
    monkeypatch.setattr(blocks, "oscillator_runs", oscillator_runs)
    monkeypatch.setattr(blocks, "passives", lambda *arguments, **options: pump)
    bench = blocks.Bench("h.spice", "n.spice", tmp_path, 1.8, corner_temp)
    bench.measure_reference(27.0)
    return bench, separate


def test_nominal_bench_bisects_the_bands_and_runs_the_reference_band_at_fine_8_alone(monkeypatch, tmp_path):
    bench, separate = nominal_bench(monkeypatch, tmp_path)
    middles = {coarse: fake_oscillation((coarse, 0.9))["frequency"] for coarse in range(8)}
    nearest = min(middles, key=lambda coarse: abs(middles[coarse] - 4.0e9))
    assert bench.reference == nearest == 4
    codes = [coarse for _, coarse, vctrl in FakePipe.runs if vctrl == 0.9]
    assert 3 <= len(codes) <= 4 and nearest in codes and len(set(codes)) == len(codes)
    assert FakePipe.runs[len(codes):] == [("c4_f8_v450", 4, 0.45), ("c4_f8_v1350", 4, 1.35)]
    assert separate == [] and ".temp 27" in FakePipe.decks[0] and ".options method=trap klu" in FakePipe.decks[0]
    point = model.nominal_point(bench.tunings[27.0], bench.reference, bench.passives[27.0])
    assert point["frequency"] == pytest.approx(4.0e9, abs=1e3)


def test_nominal_bench_away_from_27_c_takes_the_curve_in_its_own_runs(monkeypatch, tmp_path):
    bench, separate = nominal_bench(monkeypatch, tmp_path, corner_temp=125.0)
    assert ".temp 125" in FakePipe.decks[0] and all(vctrl == 0.9 for _, _, vctrl in FakePipe.runs)
    assert separate == [("reference", 27.0, [(4, 8, 0.45), (4, 8, 0.9), (4, 8, 1.35)])]


def test_nominal_bench_fails_on_bands_out_of_order(monkeypatch, tmp_path):
    def swapped(table, **options):
        coarse, vctrl = table
        return fake_oscillation((7 - coarse if coarse in (3, 4) else coarse, vctrl))

    with pytest.raises(MeasureError):
        nominal_bench(monkeypatch, tmp_path, oscillation=swapped)


CASE = "tests/cases/plant_provisional_typical.json"


def sweep_run(target_mhz, vctrl, lock_us=11.0):
    return {"target_hz": target_mhz * 1e6, "vctrl": vctrl, "lock_time_s": lock_us * 1e-6,
            "locked": 1, "cal_done": 1, "cal_fail": 0}


SWEEPS = {
    27.0: [sweep_run(3950, 0.8, 12.0), sweep_run(4010, 1.0, 12.5), sweep_run(4050, 0.9, 12.5)],
    -40.0: [sweep_run(3920, 1.15), sweep_run(3990, 0.63), sweep_run(4060, 0.9)],
    125.0: [sweep_run(3930, 0.66), sweep_run(4030, 1.18), sweep_run(4080, 1.0)],
}


def fake_loop(monkeypatch, ramps, sweeps=SWEEPS):
    """closed_loop stand-ins: sweeps whose edge targets are known, and ramps from a table keyed by start and target."""
    calls = []

    def calibration(plant_file, folder, corner_temp, temps):
        assert list(temps) == [-40, 125]
        worst = closed_loop.worst_of(sweeps[corner_temp])
        starts = {0: {"lock_time_s": 12e-6, "locked": 1}, 16: {"lock_time_s": 15e-6 + worst * 1e-18, "locked": 1}}
        return {"sweeps": sweeps, "worst_target_hz": worst, "starts": starts}

    def drifts(plant_file, folder, pairs, ramp_s=closed_loop.RAMP_S, name="drifts"):
        calls.append(list(pairs))
        return [ramps[pair] for pair in pairs]

    monkeypatch.setattr(closed_loop, "calibration", calibration)
    monkeypatch.setattr(closed_loop, "drifts", drifts)
    monkeypatch.setattr(closed_loop, "forced_move_excursion", lambda data: {"phase_peak_s": 9e-12})
    return calls


def ramp(losses, moves, peak_ps):
    return {"losses": losses, "fine_moves": moves, "phase_peak_s": peak_ps * 1e-12}


def test_time_domain_runs_every_edge_target_and_sums_the_ramps(monkeypatch, tmp_path):
    ramps = {(-40, 3920e6): ramp(1, [3, 1], 31), (-40, 3990e6): ramp(0, [0, 0], 0),
             (125, 4030e6): ramp(0, [0, 2], 18), (125, 3930e6): ramp(2, [0, 0], 0)}
    calls = fake_loop(monkeypatch, ramps)
    figures = model.time_domain(CASE, tmp_path, 27.0)
    assert calls == [[(-40, 3920e6), (-40, 3990e6), (125, 3930e6), (125, 4030e6)]]
    assert figures["worst_target_mhz"] == pytest.approx(4010)
    assert figures["lock_time_us"] == pytest.approx(15 + 4010e6 * 1e-12)
    assert figures["drift_m40_upper_target_mhz"] == pytest.approx(3920)
    assert figures["drift_m40_lower_target_mhz"] == pytest.approx(3990)
    assert figures["drift_125_upper_target_mhz"] == pytest.approx(4030)
    assert figures["drift_125_lower_start_vctrl_v"] == pytest.approx(0.66)
    assert figures["drift_m40_upper_fine_moves_out"] == 3 and figures["drift_125_upper_fine_moves_back"] == 2
    assert figures["drift_lock_losses"] == 3
    assert figures["drift_phase_ps"] == pytest.approx(31)
    assert figures["drift_moving_ramps"] == 2 and figures["drift_phase_forced"] == 0

    ramps[(-40, 3920e6)], ramps[(125, 4030e6)] = ramps[(125, 4030e6)], ramps[(-40, 3920e6)]
    figures = model.time_domain(CASE, tmp_path, 27.0)
    assert figures["drift_phase_ps"] == pytest.approx(31)
    assert figures["drift_125_upper_phase_ps"] == pytest.approx(31)


def test_time_domain_takes_the_forced_move_only_where_no_ramp_moves(monkeypatch, tmp_path):
    still = ramp(0, [0, 0], 0)
    ramps = {pair: still for pair in ((-40, 3920e6), (-40, 3990e6), (125, 4030e6), (125, 3930e6))}
    fake_loop(monkeypatch, ramps)
    figures = model.time_domain(CASE, tmp_path, 27.0)
    assert figures["drift_phase_ps"] == pytest.approx(9)
    assert figures["drift_phase_forced"] == 1 and figures["drift_moving_ramps"] == 0

    ramps[(125, 3930e6)] = ramp(0, [1, 0], 4)
    figures = model.time_domain(CASE, tmp_path, 27.0)
    assert figures["drift_phase_ps"] == pytest.approx(4)
    assert figures["drift_phase_forced"] == 0


def test_time_domain_runs_a_shared_target_once(monkeypatch, tmp_path):
    ramps = {(-40, 3920e6): ramp(0, [1, 0], 5), (-40, 3990e6): ramp(0, [0, 1], 6), (125, 4030e6): ramp(0, [0, 0], 0)}
    sweeps = {27.0: [sweep_run(4000, 0.9)], -40.0: [sweep_run(3920, 1.15), sweep_run(3990, 0.63)],
              125.0: [sweep_run(4030, 0.9)]}
    calls = fake_loop(monkeypatch, ramps, sweeps)
    figures = model.time_domain(CASE, tmp_path, 27.0)
    assert calls == [[(-40, 3920e6), (-40, 3990e6), (125, 4030e6)]]
    assert figures["drift_125_upper_target_mhz"] == figures["drift_125_lower_target_mhz"] == pytest.approx(4030)
    assert figures["drift_phase_ps"] == pytest.approx(6)


def test_time_domain_fails_without_a_calibrated_target(monkeypatch, tmp_path):
    broken = sweep_run(4000, 0.9)
    broken["locked"] = 0
    fake_loop(monkeypatch, {}, {27.0: [sweep_run(4000, 0.9)], -40.0: [broken], 125.0: [sweep_run(4030, 0.9)]})
    with pytest.raises(closed_loop.HarnessError):
        model.time_domain(CASE, tmp_path, 27.0)


def test_entry_rejects_an_unknown_command(capsys):
    assert model.entry(["nope"]) == 2
    assert model.entry([]) == 2
    assert model.entry(["loop"]) == 2
    assert model.entry(["model", "nominal"]) == 2


def test_model_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.entry(["model"]) == 1
    assert "model bench failed" in capsys.readouterr().err
    assert model.entry(["nominal"]) == 1
    assert "model bench failed" in capsys.readouterr().err


def test_tuning_borrows_its_bend_from_the_reference_band():
    tuning = blocks.Tuning(125.0)
    for vctrl, frequency in zip(blocks.CURVE_POINTS, (3.91e9, 4.0e9, 4.07e9)):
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
    for vctrl, frequency in zip(blocks.CURVE_POINTS, (3.9e9, 4.0e9, 4.05e9)):
        tuning.add(2, 8, vctrl, {"frequency": frequency, "vctrl_cap": 0.6e-12})
    assert model.bend_error(tuning, 3) > 0.2
