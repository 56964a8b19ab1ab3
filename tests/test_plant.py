import copy
import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from haytank import plant

CASE = "tests/cases/plant_provisional_typical.json"


def data(**changes):
    loaded = copy.deepcopy(plant.load(CASE))
    loaded.update(changes)
    return loaded


def closed(model, coarse=4, fine=8, vctrl=0.9):
    model.set_controls(coarse, plant.fine_mask(fine), False, True)
    model.settle_units(plant.fine_mask(fine))
    model.vctrl = model.v_c1 = vctrl
    return model


def two_node(model, current, pulse, period, v2, v1):
    """The filter as a state-space system, integrated by matrix exponentials."""
    r, c1, c2 = model.r, model.c1, model.c2
    a = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = a
    augmented[0, 2] = current / c2
    state = expm(augmented * pulse) @ np.array([v2, v1, 1.0])
    return expm(a * (period - pulse)) @ state[:2]


def test_filter_step_matches_the_state_space_answer():
    model = plant.Plant(CASE)
    model.force_mid = False
    model.pump_en = True
    model.vctrl, model.v_c1 = 0.95, 0.90
    pulse = 300e-12
    mean = model._filter(((model.i_up, pulse),), model.period)
    v2, v1 = two_node(model, model.i_up, pulse, model.period, 0.95, 0.90)
    assert model.vctrl == pytest.approx(v2, abs=1e-9)
    assert model.v_c1 == pytest.approx(v1, abs=1e-9)

    # mean vctrl over the period against a fine sum
    times = np.linspace(0, model.period, 4001)
    values = [two_node(model, model.i_up, min(t, pulse), t, 0.95, 0.90)[0] for t in times]
    assert mean == pytest.approx(np.trapezoid(values, times) / model.period, abs=2e-6)


def test_cycle_pump_matches_the_general_filter_both_ways():
    for error in (230e-12, -170e-12):
        first, second = plant.Plant(CASE), plant.Plant(CASE)
        for model in (first, second):
            model.vctrl, model.v_c1 = 0.95, 0.90
        current = first.i_up if error > 0 else -first.i_down
        pulses = ((current, abs(error)), (first.i_up - first.i_down, first.reset_delay))
        assert first.reset_delay > 0 and first.i_up != first.i_down
        assert second._pump(current, abs(error), second.period) == first._filter(pulses, first.period)
        assert (second.vctrl, second.v_c1) == (first.vctrl, first.v_c1)


def general_step(model):
    """step() built from _filter, _pump and _comparators, which it writes out."""
    period, error = model.period, model.error
    if model.force_mid:
        model.vctrl = model.v_mid
        model.v_c1 = model.v_mid + (model.v_c1 - model.v_mid) * math.exp(-period / model.c1_tau)
        mean = model.v_mid
    else:
        if not model.pump_en:
            mean = model._filter((), period)
        elif error > 0.0:
            mean = model._pump(model.i_up, error, period)
        else:
            mean = model._pump(-model.i_down, -error, period)
        model.vctrl = min(max(model.vctrl, model.v_min), model.v_max)
        mean = min(max(mean, model.v_min), model.v_max)
    if model.moving:
        model._move_units(period)
    error += plant.DIVIDE / model.tuning.frequency(model.coarse, model.units_on, mean) - period
    while error >= period:
        error -= period
    while error <= -period:
        error += period
    model.error = error
    model._comparators()
    model.in_window = abs(error) < model.lock_window
    model.time += period


def test_step_is_the_general_filter_bit_for_bit():
    fast, general = plant.Plant(CASE, temp=-40.0), plant.Plant(CASE, temp=-40.0)
    for model in (fast, general):
        model.error = 180e-12
        model.vctrl = model.v_c1 = 0.62
    schedule = [(4, 8, True, False, 40), (4, 8, False, True, 3000), (4, 7, False, True, 3000),
                (3, 7, False, False, 50), (3, 9, False, True, 3000)]
    states = set()
    for coarse, fine, force_mid, pump_en, cycles in schedule:
        for step in range(cycles):
            for model in (fast, general):
                model.set_temperature(-40.0 + 0.05 * step)
                model.set_controls(coarse, plant.fine_mask(fine), force_mid, pump_en)
            fast.step()
            general_step(general)
            assert (fast.vctrl, fast.v_c1, fast.error, fast.above, fast.below, fast.in_window) == (
                general.vctrl, general.v_c1, general.error, general.above, general.below, general.in_window)
            states.add((fast.above, fast.below, fast.in_window, fast.error > 0))
    assert len(states) >= 4


def test_pump_charge_and_sign():
    model = plant.Plant(CASE)
    charge_before = model.c1 * model.v_c1 + model.c2 * model.vctrl
    model.force_mid = False
    model.pump_en = True
    model.error = 200e-12
    model.step()
    charge = model.c1 * model.v_c1 + model.c2 * model.vctrl - charge_before
    assert charge == pytest.approx(model.i_up * 200e-12, rel=1e-9)
    assert model.vctrl > 0.9

    model = plant.Plant(CASE)
    model.force_mid = False
    model.pump_en = True
    model.error = -200e-12
    model.step()
    assert model.vctrl < 0.9
    assert model.i_up / model.i_down == pytest.approx(1.01 / 0.99)


def test_hold_force_and_compliance():
    model = plant.Plant(CASE)
    model.set_controls(4, plant.fine_mask(8), False, False)
    model.vctrl, model.v_c1 = 1.0, 0.9
    for _ in range(200):
        model.step()
    assert model.vctrl == pytest.approx((model.c1 * 0.9 + model.c2 * 1.0) / model.c_total, abs=1e-6)

    model.set_controls(4, plant.fine_mask(8), True, False)
    model.step()
    assert model.vctrl == model.v_mid

    model.set_controls(4, plant.fine_mask(8), False, True)
    model.vctrl = model.v_c1 = 1.34
    for _ in range(50):
        model.error = 3e-9
        model.step()
    assert model.vctrl == pytest.approx(1.35)


def test_frequency_from_bands_fine_step_and_temperature():
    loaded = plant.load(CASE)
    tuning = plant.Tuning(loaded)
    tuning.set_temperature(27)
    assert tuning.band(3, 0.675) == pytest.approx(loaded["bands"]["27"]["3"][1][1])
    assert tuning.frequency(3, 10, 0.675) == pytest.approx(tuning.band(3, 0.675) - 32e6)

    halfway = (loaded["bands"]["-40"]["2"][2][1] + loaded["bands"]["27"]["2"][2][1]) / 2
    tuning.set_temperature(-6.5)
    assert tuning.band(2, 0.9) == pytest.approx(halfway)


def test_missing_code_takes_the_mean_coarse_step():
    loaded = data()
    hot = loaded["bands"]["125"]
    for code in ("0", "1", "2", "4", "6", "7"):
        del hot[code]
    hot["5"] = [hot["5"][2]]
    tuning = plant.Tuning(loaded)
    tuning.set_temperature(125)
    step = tuning.band(5, 0.9) - tuning.band(3, 0.9)
    assert tuning.band(7, 0.9) == pytest.approx(tuning.band(5, 0.9) + step, rel=1e-9)
    assert tuning.band(5, 0.9) == pytest.approx(loaded["bands"]["125"]["5"][0][1])
    assert tuning.band(4, 0.45) == pytest.approx((tuning.band(3, 0.45) + tuning.band(5, 0.45)) / 2, rel=1e-6)


@pytest.mark.parametrize("direction", ["on", "off"])
def test_fine_unit_follows_its_measured_transition(direction):
    loaded = data(fine_transition_s={"on": 2.0e-6, "off": 3.0e-6, "forced": 0.5e-6})
    model = closed(plant.Plant(loaded))
    model.set_controls(4, plant.fine_mask(9 if direction == "on" else 7), False, True)
    times, units = [], []
    for index in range(2000):
        model._move_units(model.period)
        times.append((index + 1) * model.period)
        units.append(model.units_on)
    units = np.array(units)
    start, end = 8.0, units[-1]
    ten = times[np.argmax(np.abs(units - start) >= 0.1 * abs(end - start))]
    ninety = times[np.argmax(np.abs(units - start) >= 0.9 * abs(end - start))]
    assert ninety - ten == pytest.approx(2.0e-6 if direction == "on" else 3.0e-6, rel=0.01)


def test_forced_transition_while_force_mid():
    model = plant.Plant(data(fine_transition_s={"on": 2.0e-6, "off": 2.0e-6, "forced": 0.5e-6}))
    assert model.units_on == 0
    model.set_controls(4, plant.fine_mask(8), True, False)
    for _ in range(int(0.85e-6 / model.period)):
        model.step()
    assert model.units_on == pytest.approx(8.0)


def test_window_comparators_and_lock_window():
    model = plant.Plant(CASE)
    model.vctrl = 1.201
    model._comparators()
    assert model.above and not model.below
    model.vctrl = 1.19
    model._comparators()
    assert model.above
    model.vctrl = 1.184
    model._comparators()
    assert not model.above
    model.vctrl = 0.599
    model._comparators()
    assert model.below

    model = closed(plant.Plant(CASE), vctrl=0.9)
    model.period = plant.DIVIDE / model.frequency()
    for error, inside in ((149e-12, True), (151e-12, False), (-149e-12, True), (-151e-12, False)):
        model.set_controls(4, plant.fine_mask(8), False, False)
        model.error = error
        model.step()
        assert model.in_window is inside


def test_phase_step_settles_from_either_sign():
    model = closed(plant.Plant(CASE))
    for start in (-400e-12, 300e-12):
        errors = plant.phase_step(CASE, 3, 8, 0.9533, 27, start, 600)
        assert errors[0] == start
        assert abs(errors[1]) < abs(start)
        offset = -0.44e-9 * 0.02 / (1 - 0.02 / 2)
        assert abs(errors[-20:] - offset).max() < 1e-12
    assert model.frequency() > 0


def test_count_period_is_fb_over_four():
    model = closed(plant.Plant(CASE))
    assert 2 * model.count_half_period() == pytest.approx(64 / model.frequency())


def test_bad_plant_files_fail(tmp_path):
    with pytest.raises(plant.PlantError):
        plant.load(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "typical",')
    with pytest.raises(plant.PlantError):
        plant.load(garbled)
    short = data()
    del short["icp_a"]
    with pytest.raises(plant.PlantError, match="icp_a"):
        plant.load(short)
    thin = data()
    del thin["bands"]["27"]["5"]
    with pytest.raises(plant.PlantError, match="27"):
        plant.load(thin)
    lumped = data(vctrl_load_f=1.0e-12)
    lumped["filter"]["c2_f"] = 0.0
    assert plant.Plant(lumped).c2 == 1.0e-12
    lumped["vctrl_load_f"] = 0.0
    with pytest.raises(plant.PlantError, match="vctrl"):
        plant.load(lumped)
    points = data()
    points["bands"]["27"]["2"] = [[0.9, "fast"]]
    with pytest.raises(plant.PlantError):
        plant.Tuning(points)
    assert json.loads(json.dumps(plant.load(CASE)))["divide"] == 16
    assert math.isclose(plant.RAISED_COSINE_10_90, 0.5903, rel_tol=1e-3)


def test_plant_cases_regenerate_and_reject_bad_runs(tmp_path):
    from haytank import plant_cases

    for corner in plant_cases.CORNERS:
        made = plant_cases.provisional(corner)
        committed = plant.load(f"tests/cases/plant_provisional_{corner}.json")
        assert made["bands"] == committed["bands"]
        assert made["source"].startswith("provisional")
    with pytest.raises(plant.PlantError):
        plant_cases.from_run(tmp_path)
    run = data(corner="extreme")
    (tmp_path / "plant.json").write_text(json.dumps(run))
    with pytest.raises(plant.PlantError, match="extreme"):
        plant_cases.from_run(tmp_path)
    (tmp_path / "plant.json").write_text(json.dumps(data(source="model bench")))
    assert plant_cases.from_run(tmp_path)["source"].endswith("that run: model bench")


def test_reset_delay_and_mismatch_give_the_static_offset():
    for mismatch in (0.04, -0.04):
        loaded = data(icp_mismatch=mismatch, pfd_reset_s=0.5e-9)
        errors = plant.phase_step(loaded, 3, 8, 0.9533, 27, -400e-12, 1500)
        expected = -0.5e-9 * mismatch / (1 - abs(mismatch) / 2)
        assert (expected < 0) == (mismatch > 0)
        assert errors[-1] == pytest.approx(expected, abs=0.1e-12)
    without = data(icp_mismatch=0.04)
    del without["pfd_reset_s"]
    errors = plant.phase_step(without, 3, 8, 0.9533, 27, -400e-12, 1500)
    assert abs(errors[-1]) < 0.1e-12


def test_phase_step_starts_at_the_given_frequency():
    model = plant.Plant(CASE)
    errors = plant.phase_step(CASE, 3, 8, 0.9533, 27, 0.0, 2, start_hz=4.01e9)
    assert errors[1] == pytest.approx(16 / 4.01e9 - model.period, rel=1e-3)


def test_wide_drift_case_is_its_generator_output():
    from haytank import plant_cases

    written = plant.load(plant_cases.CASES / "drift_wide_typical.json")
    made = plant_cases.drift_wide()
    assert written == made
    provisional = plant.load(plant_cases.CASES / "plant_provisional_typical.json")
    assert made["bands"]["-40"]["0"][0][1] - provisional["bands"]["-40"]["0"][0][1] == pytest.approx(10e6)
    assert made["bands"]["125"]["0"][0][1] - provisional["bands"]["125"]["0"][0][1] == pytest.approx(-10e6)


def only_codes(loaded, codes, temp="27"):
    """The plant at one temperature, holding only the given codes there."""
    loaded["bands"] = {temp: {code: points for code, points in loaded["bands"][temp].items() if code in codes}}
    loaded["fine_step_hz"] = {temp: loaded["fine_step_hz"][temp]}
    return loaded


def test_phase_step_plant_may_hold_only_the_searched_codes():
    whole = data()
    partial = only_codes(data(), {"2", "3", "4"})
    with pytest.raises(plant.PlantError, match="not all"):
        plant.load(partial)
    partial["phase_step_only"] = True
    assert plant.load(partial) is partial
    # the step reads only its own band, so it is the whole plant's step
    errors = plant.phase_step(partial, 3, 8, 0.9533, 27, -400e-12, 200)
    assert errors == pytest.approx(plant.phase_step(only_codes(whole, set(map(str, range(8)))), 3, 8, 0.9533,
                                                    27, -400e-12, 200), abs=1e-15)


def test_phase_step_plant_with_a_code_out_of_range_fails():
    partial = only_codes(data(), {"3", "4"})
    partial["bands"]["27"]["9"] = partial["bands"]["27"]["3"]
    partial["phase_step_only"] = True
    with pytest.raises(plant.PlantError, match="outside"):
        plant.load(partial)


def stepped_ahead(model, limit, bits, base_half, tolerance, temperature):
    """The harness's look-ahead through snapshot() and step(), as it ran before run_ahead()."""
    states = []
    ahead = 1
    while ahead < limit:
        states.append(model.snapshot())
        model.set_temperature(temperature(model.time))
        for _ in range(4):
            model.step()
        new_bits = (model.above << 2) | (model.below << 1) | model.in_window
        if new_bits != bits or abs(model.count_half_period() - base_half) > tolerance * base_half:
            model.restore(states[-1])
            return states
        ahead += 1
    return states + [model.snapshot()]


@pytest.mark.parametrize("force_mid, reset_delay", [(False, 440e-12), (False, 0.0), (True, 440e-12)])
def test_run_ahead_is_the_stepped_look_ahead_bit_for_bit(force_mid, reset_delay):
    from array import array

    source = data(pfd_reset_s=reset_delay)
    fast, general = plant.Plant(source, temp=-40.0), plant.Plant(source, temp=-40.0)
    for model in (fast, general):
        model.set_controls(3, plant.fine_mask(8), force_mid, True)
        model.settle_units(plant.fine_mask(8))
        model.vctrl = model.v_c1 = 0.75
        for _ in range(3000):
            model.step()
        model.trace = array("d")

    # fast enough to cross the upper window edge within the run
    def ramp(now):
        return -40.0 + 1e6 * (now - 12e-6)

    lengths = []
    for _ in range(40):
        bits = (fast.above << 2) | (fast.below << 1) | fast.in_window
        base_half = fast.count_half_period()
        kept = fast.run_ahead(300, bits, base_half, 2e-5, ramp)
        assert kept == stepped_ahead(general, 300, bits, base_half, 2e-5, ramp)
        assert fast.snapshot() == general.snapshot() and list(fast.trace) == list(general.trace)
        lengths.append(len(kept))
        for model in (fast, general):
            model.step()
    assert min(lengths) < 300
    if not force_mid:
        assert lengths.count(300) > 20 and fast.above


def test_run_ahead_leaves_moving_units_to_the_stepped_path():
    model = closed(plant.Plant(CASE))
    model.set_controls(4, plant.fine_mask(9), False, True)
    before = model.snapshot()
    assert model.run_ahead(300, 0, model.count_half_period(), 2e-5) is None
    assert model.snapshot() == before
