import numpy as np
import pytest

from haytank import loop_bench, plant
from haytank.measure import MeasureError

POINTS = (0.45, 0.675, 0.9, 1.125, 1.35)


def bands(slope, curvature=0.0):
    return {
        (coarse, voltage): 4.0e9 - 90e6 * coarse + slope * (voltage - 0.9) + curvature * (voltage - 0.9) ** 2
        for coarse in (2, 3)
        for voltage in POINTS
    }


def parameters(**changes):
    values = {"icp_a": 130e-6, "r_ohm": 12.5e3, "c1_f": 15e-12, "c2_f": 1.0e-12, "kvco_hz_v": 220e6,
              "vctrl_load_f": 0.55e-12, "frequency_hz": 4.0e9}
    values.update(changes)
    return values


def middle_points():
    return {(code, 0.9): 4.4e9 - 100e6 * code for code in range(8)}


# Behavioural fit

def test_fit_recovers_centre_slope_and_curvature():
    fit = loop_bench.behavioural_fit(bands(200e6, -40e6), 3, 0.9, 0.65e-12)
    assert fit["fcentre"] == pytest.approx(4.0e9 - 270e6)
    assert fit["slope"] == pytest.approx(200e6)
    assert fit["curvature"] == pytest.approx(-40e6)
    assert fit["cvctrl"] == 0.65e-12


# Edge timing

def test_frequency_between_reads_only_its_window():
    time = np.arange(0, 20e-9, 1e-12)
    value = np.where(time < 10e-9, np.sin(2 * np.pi * 4.0e9 * time), np.sin(2 * np.pi * 2.0e9 * time))
    assert loop_bench.frequency_between(time, value, 1e-9, 9.9e-9) == pytest.approx(4.0e9, rel=1e-4)
    assert loop_bench.frequency_between(time, value, 10.1e-9, 20e-9) == pytest.approx(2.0e9, rel=1e-4)
    with pytest.raises(MeasureError):
        loop_bench.frequency_between(time, value, 1e-9, 1.5e-9)


# Phase error records

def test_model_error_takes_the_largest_difference():
    transistors = np.array([-400e-12, -200e-12, 30e-12, 10e-12])
    model = np.array([-400e-12, -150e-12, 0.0, 20e-12])
    assert loop_bench.model_error_pct(model, transistors) == pytest.approx(12.5)
    assert loop_bench.model_error_pct(transistors, model) == pytest.approx(12.5)
    assert loop_bench.model_error_pct(model[::-1], transistors[::-1]) == pytest.approx(12.5)
    with pytest.raises(MeasureError):
        loop_bench.model_error_pct(model[:3], transistors)
    with pytest.raises(MeasureError):
        loop_bench.model_error_pct(np.array([np.nan] * 4), transistors)


def test_loop_spur_from_a_known_tone():
    time = np.arange(0, 200e-9, 2e-12)
    vctrl = 0.9 + 1e-6 * time / 200e-9 + 2e-3 * np.sin(2 * np.pi * loop_bench.REFERENCE_HZ * time + 0.4)
    tone, spur = loop_bench.loop_spur(time, vctrl, 200e6)
    assert tone == pytest.approx(2e-3, rel=1e-3)
    # 200 MHz/V times 2 mV over twice 250 MHz
    assert spur == pytest.approx(20 * np.log10(0.8e-3), abs=0.01)
    with pytest.raises(MeasureError):
        loop_bench.loop_spur(time[:5000], vctrl[:5000], 200e6)


# Model plant

def test_model_plant_starts_at_the_given_frequency():
    data = loop_bench.model_plant(parameters(), middle_points(), 4, 0.95, 4.01e9, "typical", 1.8, 27.0)
    tuning = plant.Tuning(plant.load(data))
    assert tuning.band(4, 0.95) == pytest.approx(4.01e9)
    assert tuning.gain(4, 0.95) == pytest.approx(220e6, rel=1e-6)
    assert tuning.band(2, 0.9) == pytest.approx(4.2e9)
    assert data["filter"]["c2_f"] + data["vctrl_load_f"] == pytest.approx(1.0e-12)


def test_model_plant_rejects_a_negative_gain():
    with pytest.raises(MeasureError):
        loop_bench.model_plant(parameters(kvco_hz_v=-220e6), middle_points(), 4, 0.95, 4.0e9, "typical", 1.8, 27.0)


def test_model_step_overshoots_and_decays():
    data = loop_bench.model_plant(parameters(), middle_points(), 4, 0.95, 4.0e9, "typical", 1.8, 27.0)
    record = plant.phase_step(data, 4, 8, 0.95, 27.0, -400e-12, 150)
    assert record[0] == pytest.approx(-400e-12)
    assert 0 < record.max() < 100e-12
    assert abs(record[-1]) < 5e-12


# Options and entry

def test_options_default_to_the_signoff_run():
    assert loop_bench.options([]) == {"vctrl_offset": 0.0, "cycles": loop_bench.RUN_CYCLES,
                                      "reference_hz": loop_bench.REFERENCE_HZ, "codes": None}


def test_options_pick_the_codes():
    chosen = loop_bench.options(["--reference-mhz", "243.75", "--codes-from-model"])
    assert chosen["reference_hz"] == pytest.approx(243.75e6) and chosen["codes"] == "model"
    assert loop_bench.options(["--coarse", "6", "--fine", "9"])["codes"] == (6, 9)


@pytest.mark.parametrize("arguments", [
    ["--coarse", "2"],
    ["--fine", "8"],
    ["--coarse", "8", "--fine", "8"],
    ["--coarse", "2", "--fine", "17"],
    ["--coarse", "2", "--fine", "8", "--codes-from-model"],
    ["--reference-mhz", "0"],
    ["--reference-mhz", "fast"],
    ["--cycles", "39"],
])
def test_options_refuse_a_garbled_line(arguments):
    with pytest.raises(SystemExit):
        loop_bench.options(arguments)


def test_loop_spur_at_another_reference():
    reference = 243.75e6
    time = np.arange(0, 200e-9, 2e-12)
    vctrl = 0.9 + 2e-3 * np.sin(2 * np.pi * reference * time)
    tone, spur = loop_bench.loop_spur(time, vctrl, 200e6, reference_hz=reference)
    assert tone == pytest.approx(2e-3, rel=1e-3)
    assert spur == pytest.approx(20 * np.log10(200e6 * 2e-3 / (2 * reference)), abs=0.01)


def test_entry_hands_over_to_main(monkeypatch):
    monkeypatch.setattr(loop_bench, "main", lambda **chosen: 0)
    with pytest.raises(SystemExit) as done:
        loop_bench.entry([])
    assert done.value.code == 0

    def failing(**chosen):
        raise MeasureError("no fb edges")

    monkeypatch.setattr(loop_bench, "main", failing)
    with pytest.raises(SystemExit) as done:
        loop_bench.entry([])
    assert done.value.code == 1
