import numpy as np
import pytest

from haytank.divider_bench import SETTLE, divides, least_amplitude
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
