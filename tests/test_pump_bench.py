import math

import numpy as np
import pytest

from haytank import pump_bench
from haytank.measure import MeasureError


def test_mismatch_takes_the_worst_point_either_way():
    up = np.array([130e-6, 126e-6, 130e-6])
    down = np.array([130e-6, 130e-6, 124e-6])
    expected = 6e-6 / 127e-6 * 100
    assert pump_bench.mismatch_pct(up, down) == pytest.approx(expected)
    assert pump_bench.mismatch_pct(down, up) == pytest.approx(expected)


def test_mismatch_rejects_bad_currents():
    with pytest.raises(MeasureError):
        pump_bench.mismatch_pct([130e-6, 130e-6], [130e-6])
    with pytest.raises(MeasureError):
        pump_bench.mismatch_pct([-130e-6], [130e-6])
    with pytest.raises(MeasureError):
        pump_bench.mismatch_pct([math.nan], [130e-6])


def test_pulse_widths():
    time = np.linspace(0, 20e-9, 20001)
    value = np.where((time % 4e-9 > 1e-9) & (time % 4e-9 < 1.5e-9), 1.8, 0.0)
    widths = pump_bench.pulse_widths(time, value, 0.9, start=2e-9)
    assert widths.size == 4
    assert widths == pytest.approx(0.5e-9, abs=2e-12)


def test_pulse_widths_needs_a_pulse():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pump_bench.pulse_widths(time, np.zeros_like(time), 0.9)


def test_tone_amplitude_and_ripple():
    time = np.linspace(0, 100e-9, 100001)
    tone = 2e-3 * np.sin(2 * np.pi * 250e6 * time + 0.3)
    harmonic = 1e-3 * np.cos(2 * np.pi * 500e6 * time)
    drift = 5e-3 * time / 100e-9
    value = 0.9 + tone + harmonic + drift
    amplitude = pump_bench.tone_amplitude(time, value, 250e6, 10e-9, 20)
    assert amplitude == pytest.approx(2e-3, rel=0.02)
    peak_to_peak = pump_bench.ripple_peak_to_peak(time, 0.9 + tone + drift, 250e6, 10e-9, 20)
    assert peak_to_peak == pytest.approx(4e-3, rel=0.02)


def test_tone_amplitude_rejects_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pump_bench.tone_amplitude(time, np.zeros_like(time), 250e6, 5e-9, 20)
    with pytest.raises(MeasureError):
        pump_bench.ripple_peak_to_peak(time, np.full_like(time, np.nan), 250e6, 1e-9, 2)


def test_reference_spur():
    # 220 MHz/V and 1 mV at 250 MHz give a modulation index of 0.88 mrad
    assert pump_bench.reference_spur_dbc(220e6, 1e-3) == pytest.approx(-67.13, abs=0.01)
    assert pump_bench.reference_spur_dbc(220e6, 2e-3) == pytest.approx(-61.11, abs=0.01)
    with pytest.raises(MeasureError):
        pump_bench.reference_spur_dbc(220e6, 0.0)


def test_gain_at_reads_the_band_slope():
    table = {(2, 0.45): 3.90e9, (2, 0.9): 4.00e9, (2, 1.35): 4.10e9, (3, 0.45): 3.8e9, (3, 0.9): 3.85e9}
    assert pump_bench.gain_at(table, 2, 0.9) == pytest.approx(100e6 / 0.45)
    assert pump_bench.gain_at(table, 3, 0.6) == pytest.approx(50e6 / 0.45)


def test_gain_at_needs_two_points():
    with pytest.raises(pump_bench.BenchError):
        pump_bench.gain_at({(1, 0.9): 4e9}, 1, 0.9)
