import pytest

from haytank import loop_bench


def bands(slope, curvature=0.0):
    return {
        (coarse, voltage): 4.0e9 - 90e6 * coarse + slope * (voltage - 0.9) + curvature * (voltage - 0.9) ** 2
        for coarse in (2, 3)
        for voltage in loop_bench.WINDOW_POINTS
    }


def test_slope_reads_the_preset_band():
    table = bands(220e6)
    table[(2, 1.35)] += 200e6
    assert loop_bench.slope_at(table, 3, 0.8) == pytest.approx(220e6)
    assert loop_bench.slope_at(table, 2, 0.6) == pytest.approx(220e6)
    assert loop_bench.slope_at(table, 2, 1.3) > 300e6


def test_fit_recovers_centre_slope_and_curvature():
    fit = loop_bench.behavioural_fit(bands(200e6, -40e6), 3, 0.9, 0.65e-12)
    assert fit["fcentre"] == pytest.approx(4.0e9 - 270e6)
    assert fit["slope"] == pytest.approx(200e6)
    assert fit["curvature"] == pytest.approx(-40e6)
    assert fit["cvctrl"] == 0.65e-12


def test_preset_levels_follow_the_codes():
    levels = loop_bench.preset_levels(5, 1.8)
    assert [levels[f"coarse{bit}"] for bit in range(3)] == [1.8, 0.0, 1.8]
    assert sum(levels[f"fine{index}"] > 0 for index in range(16)) == loop_bench.PRESET_FINE
    assert levels["fine0"] == 1.8 and levels["fine15"] == 0.0
    assert levels["force_mid"] == 0.0
