import copy
import types

import pytest

from haytank import closed_loop, plant

CASE = "tests/cases/plant_provisional_typical.json"
WIDE = "tests/cases/drift_wide_typical.json"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("closed_loop")


def write_plant(path, data):
    path.write_text(closed_loop.json.dumps(data))
    return path


def test_search_follows_the_specified_rule():
    # trial 4 fast, 6 slow, 5 fast, then neighbour 6; 4 and 5 tie and the lower wins
    assert closed_loop.search([150, 145, 140, 135, 129, 129, 125, 120]) == 4
    assert closed_loop.search([150, 145, 140, 135, 131, 129, 126, 120]) == 5
    assert closed_loop.search([150, 145, 140, 135, 131, 127, 129, 120]) == 6
    assert closed_loop.search([150, 145, 140, 135, 131, 130, 129, 120]) == 6
    assert closed_loop.search([90] * 8) == 0
    assert closed_loop.search([170] * 7 + [160]) == 7


def test_candidate_targets_surround_every_band_change():
    kept = closed_loop.kept_bands(CASE, 27)
    candidates = closed_loop.candidate_targets(CASE, 27)
    assert candidates[0] == closed_loop.TARGET_LOW and candidates[-1] == closed_loop.TARGET_HIGH
    changes = [b for a, b in zip(sorted(kept)[:-1], sorted(kept)[1:]) if kept[a] != kept[b]]
    assert changes
    for change in changes:
        assert change in candidates
        assert change - 24e6 in candidates or change - 24e6 < closed_loop.TARGET_LOW


def test_lowest_bandwidth_point_picks_the_least_gain_either_way():
    data = plant.load(CASE)
    for slow, fast in ((0.5, 1.0), (1.0, 0.5)):
        scaled = copy.deepcopy(data)
        for temp, factor in (("-40", slow), ("125", fast)):
            for code, points in scaled["bands"][temp].items():
                centre = points[2][1]
                scaled["bands"][temp][code] = [[v, centre + factor * (f - centre)] for v, f in points]
        point = closed_loop.lowest_bandwidth_point(scaled)
        assert point["temp"] == (-40.0 if slow < fast else 125.0)
        assert closed_loop.TARGET_LOW <= point["frequency_hz"] <= closed_loop.TARGET_HIGH


def test_forced_move_excursion_is_near_the_budget():
    result = closed_loop.forced_move_excursion(plant.load(CASE))
    assert 10e-12 < result["phase_peak_s"] < 40e-12
    assert result["fine_after"] in (7, 9)


def test_excursion_and_peak():
    period = 4e-9
    trace = [5e-12] * 100 + [5e-12 + 20e-12] * 10 + [5e-12] * 2100 + [5e-12 - 30e-12] * 5 + [5e-12] * 50
    peaks = closed_loop.excursions(trace, 0, period, [100 * period, 2210 * period])
    assert peaks == pytest.approx([20e-12, 30e-12])
    assert closed_loop.phase_peak(peaks) == pytest.approx(30e-12)
    assert closed_loop.phase_peak(peaks[::-1]) == pytest.approx(30e-12)
    assert closed_loop.phase_peak([]) == 0.0


def test_lock_time_is_the_last_assertion_or_the_run():
    stub = types.SimpleNamespace(lock=1, lock_events=[(5e-6, 1), (7e-6, 0), (9e-6, 1)], reset_release_s=1e-6)
    assert closed_loop.Harness.lock_time(stub, 41e-6) == pytest.approx(8e-6)
    stub.lock, stub.lock_events = 0, [(5e-6, 1), (7e-6, 0)]
    assert closed_loop.Harness.lock_time(stub, 41e-6) == pytest.approx(40e-6)
    stub.lock_events = []
    assert closed_loop.Harness.lock_time(stub, 41e-6) == pytest.approx(40e-6)


def test_cold_start_locks_after_settle_search_and_64_cycles(folder):
    result = closed_loop.cold_start(CASE, folder, 27, 4.0e9)
    assert result["locked"] == 1 and result["cal_fail"] == 0
    assert (640 + 64) * 16e-9 <= result["lock_time_s"] < 20e-6
    assert result["unknown_controls"] == 0

    restart = closed_loop.cold_start(CASE, folder, 27, 4.0e9, initial_fine=16)
    assert restart["locked"] == 1 and restart["lock_time_s"] < 20e-6


def test_calibration_sweeps_every_end_and_restarts_the_worst_target(folder):
    result = closed_loop.calibration(CASE, folder, 27.0, (125,))
    assert sorted(result["sweeps"]) == [27.0, 125.0]
    for temp, runs in result["sweeps"].items():
        assert [run["target_hz"] for run in runs] == closed_loop.candidate_targets(CASE, temp)
        assert all(run["locked"] and run["cal_done"] and not run["cal_fail"] for run in runs)
    worst = result["worst_target_hz"]
    assert worst == closed_loop.worst_of(result["sweeps"][27.0])
    assert result["starts"][0] in result["sweeps"][27.0] and result["starts"][0]["target_hz"] == worst
    assert result["starts"][16]["target_hz"] == worst and result["starts"][16]["locked"] == 1


def test_cold_start_that_never_locks_reports_the_run(folder):
    result = closed_loop.cold_start(CASE, folder, 27, 5.0e9)
    assert result["locked"] == 0
    assert result["lock_time_s"] == pytest.approx(result["run_s"])
    assert result["run_s"] == pytest.approx(closed_loop.COLD_START_RUN_S, rel=1e-3)


def test_drift_within_reach_keeps_lock(folder):
    result = closed_loop.drift(CASE, folder, -40, ramp_s=200e-6)
    assert result["losses"] == 0
    assert result["held_at_checks"] == [True, True, True]
    assert sum(result["fine_moves"]) >= 1


def calibrated(target_mhz, vctrl, locked=1, cal_done=1, cal_fail=0):
    return {"target_hz": target_mhz * 1e6, "vctrl": vctrl, "locked": locked, "cal_done": cal_done, "cal_fail": cal_fail}


def test_edge_targets_pick_the_run_nearest_each_edge_in_either_order():
    runs = [
        calibrated(3900, 1.14),
        calibrated(3950, 1.25),
        calibrated(3990, 0.90),
        calibrated(4000, 0.62),
        calibrated(4050, 0.55),
        calibrated(4060, 1.20, locked=0),
        calibrated(4070, 0.60, cal_fail=1),
        calibrated(4080, 1.20, cal_done=0),
    ]
    for order in (runs, runs[::-1]):
        chosen = closed_loop.edge_targets(order, (0.6, 1.2))
        assert chosen["upper"]["target_hz"] == 3950e6
        assert chosen["lower"]["target_hz"] == 4000e6


def test_edge_targets_break_ties_to_the_lower_target():
    runs = [calibrated(4020, 1.17), calibrated(3980, 1.23), calibrated(4010, 0.64), calibrated(3920, 0.56)]
    for order in (runs, runs[::-1]):
        chosen = closed_loop.edge_targets(order, (0.6, 1.2))
        assert chosen["upper"]["target_hz"] == 3980e6
        assert chosen["lower"]["target_hz"] == 3920e6


def test_edge_targets_fail_without_a_calibrated_run_or_on_a_garbled_window():
    with pytest.raises(closed_loop.HarnessError):
        closed_loop.edge_targets([calibrated(4000, 0.9, locked=0), calibrated(3950, 1.0, cal_fail=1)], (0.6, 1.2))
    with pytest.raises(closed_loop.HarnessError):
        closed_loop.edge_targets([calibrated(4000, 0.9)], (1.2, 0.6))
    with pytest.raises(KeyError):
        closed_loop.edge_targets([{"target_hz": 4e9, "locked": 1, "cal_done": 1, "cal_fail": 0}], (0.6, 1.2))


def test_drift_past_a_window_edge_moves_the_fine_code_and_keeps_lock(folder):
    # 122 MHz of drift less the 0.1 V left to the upper edge at about 200 MHz/V, in 16 MHz units
    window = plant.load(WIDE)["window_v"]
    runs = closed_loop.target_sweep(WIDE, folder, -40)["runs"]
    upper = closed_loop.edge_targets(runs, window)["upper"]
    assert 0.05 < window[1] - upper["vctrl"] < 0.15
    result = closed_loop.drift(WIDE, folder, -40, upper["target_hz"], ramp_s=200e-6)
    outward, _ = result["fine_moves"]
    assert 6 <= outward <= 8
    assert result["losses"] == 0
    assert result["held_at_checks"] == [True, True, True]
    assert 0 < result["phase_peak_s"] < 40e-12


def test_drift_beyond_the_fine_bank_loses_lock(folder, tmp_path):
    data = copy.deepcopy(plant.load(CASE))
    for temp, shift in (("-40", 300e6), ("125", -300e6)):
        for points in data["bands"][temp].values():
            for point in points:
                point[1] += shift
    # The same ramp as the plant within reach, which follows it without a loss
    result = closed_loop.drift(write_plant(tmp_path / "plant.json", data), folder, -40, ramp_s=200e-6)
    assert result["losses"] >= 1


def test_drift_rejects_a_middle_start(folder):
    with pytest.raises(closed_loop.HarnessError):
        closed_loop.drift(CASE, folder, 27)


def test_missing_plant_fails(folder, tmp_path):
    with pytest.raises(plant.PlantError):
        closed_loop.cold_start(tmp_path / "none.json", folder, 27, 4.0e9)
