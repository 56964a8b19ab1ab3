import math
from pathlib import Path

import numpy as np
import pytest

from haytank import blocks, pump_bench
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


def test_gain_at_reads_the_band_slope():
    table = {(2, 0.45): 3.90e9, (2, 0.9): 4.00e9, (2, 1.35): 4.10e9, (3, 0.45): 3.8e9, (3, 0.9): 3.85e9}
    assert pump_bench.gain_at(table, 2, 0.9) == pytest.approx(100e6 / 0.45)
    assert pump_bench.gain_at(table, 3, 0.6) == pytest.approx(50e6 / 0.45)


def test_gain_at_needs_two_points():
    with pytest.raises(pump_bench.BenchError):
        pump_bench.gain_at({(1, 0.9): 4e9}, 1, 0.9)


def test_lone_spans_end_where_the_other_output_rises():
    up = np.array([[0.0, 1.4e-9], [4e-9, 4.4e-9], [8e-9, 9e-9]])
    down = np.array([[1.0e-9, 1.4e-9], [3e-9, 4.4e-9]])
    spans = pump_bench.lone_spans(up, down, 0.5e-9)
    assert spans == pytest.approx(np.array([[0.0, 1.0e-9], [8e-9, 9e-9]]))
    assert pump_bench.lone_spans(down, up, 0.5e-9) == pytest.approx(np.array([[3e-9, 4e-9]]))


def test_pulse_currents_skip_the_switch_edge_and_baseline():
    time = np.linspace(0, 10e-9, 10001)
    current = np.full_like(time, 2e-6)
    inside = (time >= 4e-9) & (time < 5e-9)
    current[inside] += 130e-6
    current[(time >= 4e-9) & (time < 4.2e-9)] += 300e-6
    values = pump_bench.pulse_currents(time, current, [[4e-9, 5e-9]])
    assert values == pytest.approx([130e-6], rel=1e-3)


def test_pulse_currents_need_a_baseline_inside_the_run():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pump_bench.pulse_currents(time, np.zeros_like(time), [[0.3e-9, 1.3e-9]])
    with pytest.raises(MeasureError):
        pump_bench.pulse_currents(time, np.zeros_like(time), [[5e-9, 5e-9]])


def test_pair_mismatch_either_way():
    up_edges = [[0.0, 1e-9], [8e-9, 9e-9]]
    down_edges = [[3e-9, 4e-9], [11e-9, 12e-9]]
    rows = pump_bench.pair_mismatch_pct(up_edges, [130e-6, 125e-6], down_edges, [-125e-6, -130e-6])
    expected = 5 / 127.5 * 100
    assert rows[:, 0] == pytest.approx([0.0, 8e-9])
    assert rows[:, 1] == pytest.approx([expected, expected])


def test_pair_mismatch_rejects_garbled_input():
    with pytest.raises(MeasureError):
        pump_bench.pair_mismatch_pct([[0.0, 1e-9]], [130e-6, 1e-6], [[3e-9, 4e-9]], [-130e-6])
    with pytest.raises(MeasureError):
        pump_bench.pair_mismatch_pct([[0.0, 1e-9]], [130e-6], np.empty((0, 2)), [])


def test_worst_in_span_either_order_and_count():
    rows = np.array([[1.0, 2.0], [2.0, 6.0], [3.0, 1.0], [9.0, 50.0]])
    assert pump_bench.worst_in_span(rows, 0.5, 3.5) == 6.0
    assert pump_bench.worst_in_span(rows[::-1], 0.5, 3.5) == 6.0
    with pytest.raises(MeasureError):
        pump_bench.worst_in_span(rows, 0.5, 3.5, least=4)


def test_quiet_offset_ignores_pulses_and_their_tails():
    time = np.linspace(0, 20e-9, 20001)
    vctrl = np.full_like(time, 0.9)
    dump = vctrl + np.where(time < 10e-9, 0.03, -0.04)
    pulse = (time > 5e-9) & (time < 6.4e-9)
    dump[pulse] += 0.2
    edges = [[5e-9, 6e-9]]
    assert pump_bench.quiet_offset(time, dump, vctrl, edges, 0.0, 9.9e-9) == pytest.approx(0.03)
    assert pump_bench.quiet_offset(time, dump, vctrl, edges, 0.0, 20e-9) == pytest.approx(0.04)
    assert pump_bench.quiet_offset(time, dump, vctrl, [], 0.0, 9.9e-9) == pytest.approx(0.23)
    with pytest.raises(MeasureError):
        pump_bench.quiet_offset(time, dump, vctrl, edges, 15e-9, 25e-9)


def synthetic_move(rise_currents, fall_currents, rise_dump, fall_dump, vdd=1.8, up_parity=0):
    """Move-run table with the given (up, down) currents and dump offsets in the span after each move."""
    rise_start, rise_end, fall_start, fall_end, stop = pump_bench.move_schedule()
    settle = pump_bench.MOVE_SETTLE_CYCLES * pump_bench.PERIOD
    time = np.arange(0, stop, 5e-12)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    current = np.zeros_like(time)
    offset = np.full_like(time, 0.02)
    offset[(time > rise_end + settle) & (time < fall_start)] = rise_dump
    offset[time > fall_end + settle] = fall_dump
    up_current = np.full_like(time, 130e-6)
    down_current = np.full_like(time, 130e-6)
    for currents, begin, end in ((rise_currents, rise_end + settle, fall_start), (fall_currents, fall_end + settle, stop)):
        # the currents change between two UP and DN pairs
        inside = (time > begin + 2e-9 * up_parity) & (time < end)
        up_current[inside], down_current[inside] = currents

    skew, reset = pump_bench.MOVE_SKEW, 0.4e-9
    cycles = int(stop / pump_bench.PERIOD)
    for cycle in range(cycles):
        edge = pump_bench.REFERENCE_DELAY + cycle * pump_bench.PERIOD + 0.5e-9
        if cycle % 2 == up_parity:
            up_on, down_on, off = edge, edge + skew, edge + skew + reset
        else:
            up_on, down_on, off = edge, edge - skew, edge + reset
        up_high = (time >= up_on) & (time < off)
        down_high = (time >= down_on) & (time < off)
        up[up_high] = vdd
        down[down_high] = vdd
        current += np.where(up_high, up_current, 0.0) - np.where(down_high, down_current, 0.0)
        offset[(time >= min(up_on, down_on)) & (time < off + 0.3e-9)] += 0.3
    vctrl = np.interp(
        time, [0, rise_start, rise_end, fall_start, fall_end, stop], [0.45, 0.45, 1.35, 1.35, 0.45, 0.45]
    )
    return {
        "time": time, "v(up)": up, "v(dn)": down, "v(vctrl)": vctrl,
        "v(xpump.dump)": vctrl + offset, "current": current,
    }


def test_move_results_take_the_worse_move():
    table = synthetic_move((130e-6, 126e-6), (120e-6, 130e-6), 0.010, -0.030)
    results = pump_bench.move_results(table, 1.8)
    assert results["move_mismatch_pct"] == pytest.approx(10 / 125 * 100, rel=1e-3)
    assert results["move_dump_mv"] == pytest.approx(30, rel=1e-3)
    assert results["move_mismatch_during_pct"] == pytest.approx(0, abs=0.01)
    assert results["move_dump_during_mv"] == pytest.approx(20, rel=1e-3)

    swapped = pump_bench.move_results(synthetic_move((120e-6, 130e-6), (130e-6, 126e-6), -0.030, 0.010), 1.8)
    assert swapped["move_mismatch_pct"] == pytest.approx(results["move_mismatch_pct"])
    assert swapped["move_dump_mv"] == pytest.approx(30, rel=1e-3)


def test_move_results_hold_with_up_pulses_on_odd_cycles():
    table = synthetic_move((130e-6, 126e-6), (120e-6, 130e-6), 0.010, -0.030, up_parity=1)
    results = pump_bench.move_results(table, 1.8)
    assert results["move_mismatch_pct"] == pytest.approx(10 / 125 * 100, rel=1e-3)
    assert results["move_mismatch_during_pct"] == pytest.approx(0, abs=0.01)


def test_move_results_fail_without_pulses_after_a_move():
    table = synthetic_move((130e-6, 126e-6), (120e-6, 130e-6), 0.010, -0.030)
    _, _, fall_start, _, _ = pump_bench.move_schedule()
    late = table["time"] > fall_start
    table["v(dn)"][late] = 0.0
    with pytest.raises(MeasureError):
        pump_bench.move_results(table, 1.8)


ROOT = Path(__file__).resolve().parents[1]


def test_every_bias_output_is_taken():
    ports = (ROOT / "cells" / "bias.spice").read_text().splitlines()[1].split()[2:]
    outputs = [port for port in ports if port.startswith("ibias_")]
    decks = [
        pump_bench.static_deck("h.spice", "n.spice", "run", 1.8),
        pump_bench.lock_deck("h.spice", "n.spice", "run", 1.8, 1e-9),
        pump_bench.move_deck("h.spice", "n.spice", "run", 1.8, 1e-9),
        blocks.passives_deck("h.spice", "n.spice", 1.8, 27, blocks.PUMP_SWEEP),
        (ROOT / "benches" / "pump_dc.sp").read_text(),
    ]
    for deck in decks:
        lines = [line.split() for line in deck.splitlines() if line.strip() and not line.startswith("*")]
        bias = [words for words in lines if words[0].lower() == "xbias"]
        assert len(bias) == 1 and len(bias[0]) == len(ports) + 2 and bias[0][1:len(outputs) + 1] == outputs
        for output in outputs:
            assert sum(output in words[1:] for words in lines) >= 2, output


def test_window_points_pick_the_window_from_the_compliance_sweep():
    voltage = 0.05 + 0.05 * np.arange(33)
    table = {"v(vctrl)": voltage, "current": 130e-6 + 1e-6 * voltage}
    window = pump_bench.window_points(table)
    assert window["v(vctrl)"] == pytest.approx(np.linspace(0.45, 1.35, 19))
    assert window["current"][0] == pytest.approx(130e-6 + 0.45e-6)
    assert window["current"][-1] == pytest.approx(130e-6 + 1.35e-6)


def test_window_points_fail_on_a_short_or_doubled_sweep():
    voltage = 0.05 + 0.05 * np.arange(20)
    with pytest.raises(pump_bench.BenchError, match="not one"):
        pump_bench.window_points({"v(vctrl)": voltage, "current": np.ones(20)})
    voltage = np.concatenate([0.05 + 0.05 * np.arange(33), [0.9]])
    with pytest.raises(pump_bench.BenchError, match="2 points at 0.90"):
        pump_bench.window_points({"v(vctrl)": voltage, "current": np.ones(34)})


def test_static_deck_sweeps_each_direction_once():
    deck = pump_bench.static_deck("h.spice", "n.spice", "run", 1.8)
    assert deck.count("dc Vctrl 0.05 1.75 0.05") == 2
    assert "wrdata run/up_wide.txt" in deck and "wrdata run/down_wide.txt" in deck
