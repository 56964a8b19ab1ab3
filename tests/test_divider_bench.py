import numpy as np
import pytest

from haytank.divider_bench import (
    COARSE_MV, GRID_MV, SETTLE, band_margin, divides, fill_points, least_amplitude, least_swing,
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


def test_fill_starts_above_the_highest_failure():
    amplitudes = [millivolts / 1000 for millivolts in COARSE_MV]
    verdicts = [millivolts >= 80 for millivolts in COARSE_MV]
    fill = fill_points(4.1e9, amplitudes, verdicts)
    assert [round(amplitude * 1000) for _, amplitude in fill] == [50, 60, 70]
    assert {frequency for frequency, _ in fill} == {4.1e9}
    # a lone failure higher up sets where the fill starts, in either order
    verdicts[COARSE_MV.index(160)] = False
    fill = fill_points(4.1e9, amplitudes[::-1], verdicts[::-1])
    assert [round(amplitude * 1000) for _, amplitude in fill] == [170, 180, 190, 200, 250]


def test_fill_is_empty_when_nothing_fails():
    amplitudes = [millivolts / 1000 for millivolts in COARSE_MV]
    assert fill_points(3.5e9, amplitudes, [True] * len(amplitudes)) == []
    assert fill_points(3.5e9, amplitudes, [millivolts > 800 for millivolts in COARSE_MV]) == []


def test_coarse_and_fill_points_lie_on_the_grid():
    assert set(COARSE_MV) <= set(GRID_MV)
    assert 800 in COARSE_MV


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
