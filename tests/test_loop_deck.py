import numpy as np
import pytest

from haytank import loop_deck
from haytank.measure import MeasureError

POINTS = (0.45, 0.675, 0.9, 1.125, 1.35)
PERIOD = loop_deck.REFERENCE_PERIOD


def bands(slope, curvature=0.0):
    return {
        (coarse, voltage): 4.0e9 - 90e6 * coarse + slope * (voltage - 0.9) + curvature * (voltage - 0.9) ** 2
        for coarse in (2, 3)
        for voltage in POINTS
    }


def test_slope_reads_the_preset_band():
    table = bands(220e6)
    table[(2, 1.35)] += 200e6
    assert loop_deck.slope_at(table, 3, 0.8) == pytest.approx(220e6)
    assert loop_deck.slope_at(table, 2, 0.6) == pytest.approx(220e6)
    assert loop_deck.slope_at(table, 2, 1.3) > 300e6


def test_slope_needs_a_measured_band():
    with pytest.raises(MeasureError):
        loop_deck.slope_at({(3, 0.9): 4.0e9}, 3, 0.9)


def test_preset_levels_follow_the_codes():
    levels = loop_deck.preset_levels(5, 1.8)
    assert [levels[f"coarse{bit}"] for bit in range(3)] == [1.8, 0.0, 1.8]
    assert sum(levels[f"fine{index}"] > 0 for index in range(16)) == loop_deck.PRESET_FINE
    assert levels["fine0"] == 1.8 and levels["fine15"] == 0.0
    assert levels["force_mid"] == 0.0


def test_phase_origin_from_counted_edges():
    # three ring edges of a faster start-up, then a settled 4 GHz
    settled = 0.3e-9 + np.arange(3, 60) / 4.0e9
    edges = np.concatenate(([0.05e-9, 0.3e-9, 0.5e-9], settled))
    origin, frequency = loop_deck.phase_origin(edges, 2e-9)
    assert origin == pytest.approx(0.3e-9, abs=1e-15)
    assert frequency == pytest.approx(4.0e9)
    with pytest.raises(MeasureError):
        loop_deck.phase_origin(edges[:5], 2e-9)
    with pytest.raises(MeasureError):
        loop_deck.phase_origin(edges[::-1], 0.0)


def test_moved_edge_scales_from_the_origin():
    assert loop_deck.moved_edge(30.5e-9, 0.5e-9, 4.0e9, 4.04e9) == pytest.approx(0.5e-9 + 30e-9 / 1.01)
    assert loop_deck.moved_edge(30.5e-9, 0.5e-9, 4.04e9, 4.0e9) == pytest.approx(0.5e-9 + 30.3e-9)
    with pytest.raises(MeasureError):
        loop_deck.moved_edge(30e-9, 0.0, 0.0, 4.0e9)


def test_reference_lags_fb_by_the_step():
    fb_edge, buffer_delay = 31.0e-9, 0.3e-9
    delay = loop_deck.reference_delay(fb_edge, buffer_delay)
    assert 2 * PERIOD <= delay < 3 * PERIOD
    arrival = delay + buffer_delay + loop_deck.REF_EDGE / 2
    assert (arrival - fb_edge) % PERIOD == pytest.approx(-loop_deck.PHASE_ERROR)


def test_phase_record_pairs_nearest_and_keeps_a_slip():
    ref = 30e-9 + PERIOD * np.arange(5)
    fb = ref + np.array([-400e-12, -200e-12, 50e-12, 1.9e-9, 10e-12])
    assert loop_deck.phase_record(ref, fb) == pytest.approx([-400e-12, -200e-12, 50e-12, 1.9e-9, 10e-12])
    with pytest.raises(MeasureError):
        loop_deck.phase_record(ref, [])


def test_error_trend_in_both_orders():
    decaying = np.concatenate((np.full(20, 35e-12), np.full(20, -12e-12)))
    assert loop_deck.error_trend(decaying) == pytest.approx((12e-12, 35e-12))
    growing = decaying[::-1]
    assert loop_deck.error_trend(growing) == pytest.approx((35e-12, 12e-12))
    with pytest.raises(MeasureError):
        loop_deck.error_trend(decaying[:39])
    garbled = decaying.copy()
    garbled[-3] = np.nan
    with pytest.raises(MeasureError):
        loop_deck.error_trend(garbled)


def test_error_drift_keeps_its_sign():
    falling = np.concatenate((np.full(20, 30e-12), np.full(20, 10e-12)))
    assert loop_deck.error_drift(falling) == pytest.approx(-20e-12)
    assert loop_deck.error_drift(falling[::-1]) == pytest.approx(20e-12)
    assert loop_deck.error_drift(np.full(50, -13e-12)) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        loop_deck.error_drift(falling[:30])
    falling[5] = np.inf
    with pytest.raises(MeasureError):
        loop_deck.error_drift(falling)


def square(time, edges, width=1.9e-9):
    high = np.zeros_like(time)
    for edge in edges:
        high[(time >= edge) & (time < edge + width)] = 1.8
    return high


def synthetic_run(errors):
    enable = loop_deck.ENABLE_NS * 1e-9
    cycles = len(errors)
    time = np.arange(0, enable + (cycles + 1) * PERIOD, 1e-12)
    ref_edges = enable + 0.5e-9 + PERIOD * np.arange(-2, cycles)
    fb_edges = ref_edges + np.concatenate(([-400e-12, -400e-12], errors))
    return {
        "time": time,
        "v(xtop.ref)": square(time, ref_edges),
        "v(xtop.fb)": square(time, fb_edges),
        "v(xtop.vctrl)": np.full_like(time, 0.95),
        "v(in_window)": np.full_like(time, 1.8),
        "i(vdd)": np.full_like(time, -14e-3),
        "i(vhalf)": np.full_like(time, -3e-3),
    }


def test_lock_figures_of_a_known_record():
    errors = np.concatenate((np.linspace(-400e-12, 30e-12, 20), np.full(20, 30e-12), np.full(20, -12e-12)))
    figures, ref, record = loop_deck.lock_figures(synthetic_run(errors), 1.8, 60)
    assert record.size == 60 and ref.size == 60
    assert record == pytest.approx(errors, abs=1.5e-12)
    assert figures["lock_error_ps"] == pytest.approx(12, abs=1)
    assert figures["lock_error_before_ps"] == pytest.approx(30, abs=1)
    assert figures["static_offset_ps"] == pytest.approx(-12, abs=1)
    assert figures["power_mw"] == pytest.approx(30.6, rel=1e-6)
    assert figures["power_half_off_mw"] == pytest.approx(25.2, rel=1e-6)
    assert figures["power_half_mw"] == pytest.approx(5.4, rel=1e-6)


def supplies(main, half):
    time = np.linspace(0, 100e-9, 1001)
    ripple = 2e-3 * np.sin(2 * np.pi * 250e6 * time)
    return {"time": time, "i(vdd)": main + ripple, "i(vhalf)": np.full_like(time, half)}


def test_supply_powers_of_known_currents():
    power, half_off, half = loop_deck.supply_powers(supplies(-14e-3, -3e-3), 1.8, 20e-9, 100e-9)
    assert power == pytest.approx(30.6e-3, rel=1e-6)
    assert half_off == pytest.approx(25.2e-3, rel=1e-6)
    assert half == pytest.approx(5.4e-3, rel=1e-6)

    # swapped supplies keep the sum and move the split
    power, half_off, half = loop_deck.supply_powers(supplies(-3e-3, -14e-3), 1.8, 20e-9, 100e-9)
    assert power == pytest.approx(30.6e-3, rel=1e-6)
    assert half_off == pytest.approx(5.4e-3, rel=1e-6)
    assert half == pytest.approx(25.2e-3, rel=1e-6)


def test_supply_powers_need_both_currents():
    for column in ("i(vdd)", "i(vhalf)"):
        table = supplies(-14e-3, -3e-3)
        del table[column]
        with pytest.raises(MeasureError):
            loop_deck.supply_powers(table, 1.8, 20e-9, 100e-9)
    errors = np.full(45, -12e-12)
    table = synthetic_run(errors)
    del table["i(vhalf)"]
    with pytest.raises(MeasureError):
        loop_deck.lock_figures(table, 1.8, 40)


def test_lock_figures_fail_on_a_short_or_garbled_run():
    errors = np.full(45, -12e-12)
    with pytest.raises(MeasureError):
        loop_deck.lock_figures(synthetic_run(errors), 1.8, 60)
    table = synthetic_run(errors)
    table["v(xtop.fb)"][-3000:] = np.nan
    with pytest.raises(MeasureError):
        loop_deck.lock_figures(table, 1.8, 40)


def test_deck_runs_the_given_reference_and_fine_code():
    top = {"name": "pll_top", "coarse": 2}
    default = loop_deck.deck("h.spice", "n.spice", top, 1.8, 1.0, 2, 9e-9, 400.0, 15.0)
    assert "100p 100p 1.9n 4n)" in default
    ranged = loop_deck.deck("h.spice", "n.spice", {**top, "fine": 10, "period": 1 / 243.75e6},
                             1.8, 1.0, 2, 9e-9, 400.0, 15.0)
    assert "100p 100p 1.95128205n 4.1025641n)" in ranged
    assert "vfine9 fine9_set 0 1.800" in ranged and "vfine10 fine10_set 0 0.000" in ranged
    assert "vfine8 fine8_set 0 0.000" in default


def test_reference_lags_fb_by_the_step_at_another_period():
    period = 1 / 256.25e6
    delay = loop_deck.reference_delay(31.0e-9, 0.3e-9, period)
    assert 2 * period <= delay < 3 * period
    arrival = delay + 0.3e-9 + loop_deck.REF_EDGE / 2
    assert (arrival - 31.0e-9) % period == pytest.approx(-loop_deck.PHASE_ERROR)
    aligned = loop_deck.reference_delay(31.0e-9, 0.3e-9, period, phase_error=0.0)
    assert (aligned + 0.3e-9 + loop_deck.REF_EDGE / 2 - 31.0e-9) % period == pytest.approx(0.0, abs=1e-15)


def test_lock_figures_at_another_period():
    period = 1 / 256.25e6
    enable = loop_deck.ENABLE_NS * 1e-9
    errors = np.concatenate((np.full(20, 25e-12), np.full(20, -8e-12)))
    time = np.arange(0, enable + 41 * period, 1e-12)
    ref_edges = enable + 0.5e-9 + period * np.arange(-2, 40)
    fb_edges = ref_edges + np.concatenate(([-400e-12, -400e-12], errors))
    table = {
        "time": time,
        "v(xtop.ref)": square(time, ref_edges),
        "v(xtop.fb)": square(time, fb_edges),
        "v(xtop.vctrl)": np.full_like(time, 1.0),
        "v(in_window)": np.full_like(time, 1.8),
        "i(vdd)": np.full_like(time, -14e-3),
        "i(vhalf)": np.full_like(time, -3e-3),
    }
    figures, _, record = loop_deck.lock_figures(table, 1.8, 40, period)
    assert record == pytest.approx(errors, abs=1.5e-12)
    assert figures["lock_error_ps"] == pytest.approx(8, abs=1)
    assert figures["lock_error_before_ps"] == pytest.approx(25, abs=1)


def test_deck_runs_the_half_rate_output():
    top = {"name": "pll_top", "coarse": 3}
    text = loop_deck.deck("h.spice", "n.spice", top, 1.8, 1.0, 3, 9e-9, 400.0, 15.0)
    lines = text.splitlines()
    assert "xtop ref_in out_p out_n out_half_p out_half_n tank_p tank_n coarse0 coarse1 coarse2" in lines
    assert "+ force_mid pump_en half_en above below in_window clk_logic clk_count vdd vdd_half 0 pll_top" in lines
    assert "vhalf vdd_half 0 {vdd}" in lines
    assert "vhalf_en half_en_set 0 {vdd}" in lines and "rhalf_en half_en_set half_en 2k" in lines
    assert "cout_half_p out_half_p 0 150f" in lines and "cout_half_n out_half_n 0 150f" in lines
    assert text.count("i(vhalf)") == 2


def test_behavioural_subcircuit_takes_the_same_ports():
    behavioural = (loop_deck.ROOT / "benches" / "pll_behavioural.spice").read_text()
    transistors = (loop_deck.ROOT / "cells" / "pll_top.spice").read_text()

    def ports(text, name):
        joined = text.replace("\n+", " ")
        line = next(line for line in joined.splitlines() if line.startswith(f".subckt {name} "))
        return [word for word in line.split()[2:] if word != "params:" and "=" not in word]

    assert ports(behavioural, "pll_behavioural") == ports(transistors, "pll_top")


def test_sparse_solver_only_when_asked():
    top = {"name": "pll_top", "coarse": 3}
    default = loop_deck.deck("h.spice", "n.spice", top, 1.8, 1.0, 3, 9e-9, 400.0, 15.0)
    sparse = loop_deck.deck("h.spice", "n.spice", {**top, "solver": "sparse"}, 1.8, 1.0, 3, 9e-9, 400.0, 15.0)
    assert ".options method=trap reltol=1e-3 klu\n" in default
    assert ".options method=trap reltol=1e-3\n" in sparse


def test_preset_band_reads_the_short_window_on_klu(monkeypatch, tmp_path):
    seen = {}

    def preset_band_runs(header, netlist, folder, target, sides, middle, settle, stop, solver, fine):
        seen.update(settle=settle, stop=stop, solver=solver, sides=sides, middle=middle, fine=fine)
        return {}, {}

    monkeypatch.setattr(loop_deck.oscillator, "preset_band_runs", preset_band_runs)
    loop_deck.preset_band("h.spice", "n.spice", tmp_path)
    assert seen == {"settle": 2e-9, "stop": pytest.approx(4.1e-9), "solver": "klu",
                    "sides": (0.45, 0.675, 1.125, 1.35), "middle": 0.9, "fine": 8}
