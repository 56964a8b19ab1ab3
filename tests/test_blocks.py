import math
from types import SimpleNamespace

import numpy as np
import pytest

from haytank import blocks
from haytank.measure import MeasureError

R, C1, C2 = 12.5e3, 15e-12, 1e-12


def admittance(frequency, r, c1, c2):
    omega = 2 * np.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def test_filter_fit_recovers_the_elements():
    frequency = np.geomspace(10e3, 20e6, 34)
    found = blocks.filter_fit(frequency, admittance(frequency, R, C1, 0.52e-12))
    assert found["r_ohm"] == pytest.approx(R, rel=1e-4)
    assert found["c1_f"] == pytest.approx(C1, rel=1e-4)
    assert found["c2_f"] == pytest.approx(0.52e-12, rel=1e-4)


def test_filter_fit_takes_the_high_frequency_term_of_either_sign():
    frequency = np.geomspace(10e3, 20e6, 34)
    omega = 2 * np.pi * frequency
    for loss in (-1.3e-22, 1.3e-22):
        found = blocks.filter_fit(frequency, admittance(frequency, R, C1, 0.52e-12) + omega**2 * loss)
        assert found["loss_s_s2"] == pytest.approx(loss, rel=1e-3)
        assert found["r_ohm"] == pytest.approx(R, rel=1e-4)
        assert found["c2_f"] == pytest.approx(0.52e-12, rel=1e-4)


def test_filter_fit_fails_on_other_networks():
    frequency = np.geomspace(10e3, 20e6, 34)
    with pytest.raises(MeasureError):
        blocks.filter_fit(frequency, 1j * 2 * np.pi * frequency * C1)
    garbled = admittance(frequency, R, C1, C2)
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        blocks.filter_fit(frequency, garbled)
    with pytest.raises(MeasureError):
        blocks.filter_fit(frequency[:3], admittance(frequency[:3], R, C1, C2))


def comparator_triangle(upper=1.2, lower=0.6, step=0.015, vdd=1.8):
    vctrl = np.concatenate((np.linspace(0.45, 1.35, 901), np.linspace(1.35, 0.45, 901)[1:]))
    above, below = np.zeros_like(vctrl), np.zeros_like(vctrl)
    is_above, is_below = False, True
    for index, voltage in enumerate(vctrl):
        is_above = voltage > (upper - step if is_above else upper)
        is_below = voltage < (lower + step if is_below else lower)
        above[index], below[index] = vdd * is_above, vdd * is_below
    return vctrl, above, below


def test_window_levels_read_thresholds_and_hysteresis():
    vctrl, above, below = comparator_triangle()
    found = blocks.window_levels(vctrl, above, below, 1.8)
    assert found["window_v"] == pytest.approx([0.6, 1.2], abs=1.5e-3)
    assert found["hysteresis_v"] == pytest.approx(0.015, abs=1.5e-3)


def test_window_levels_fail_on_swapped_or_flat_outputs():
    vctrl, above, below = comparator_triangle()
    with pytest.raises(MeasureError):
        blocks.window_levels(vctrl, below, above, 1.8)
    with pytest.raises(MeasureError):
        blocks.window_levels(vctrl, np.zeros_like(vctrl), below, 1.8)
    with pytest.raises(MeasureError):
        blocks.window_levels(np.sort(vctrl), above, below, 1.8)


def test_holding_span():
    rising = np.polyfit([0.45, 0.9, 1.35], [3.91e9, 4.0e9, 4.09e9], 2)
    assert blocks.holding_span(rising) == pytest.approx((0.45, 1.35))
    late = np.polyfit([0.45, 0.9, 1.35], [3.81e9, 3.9e9, 3.99e9], 2)
    assert blocks.holding_span(late) == pytest.approx((0.9, 1.35))
    early = np.polyfit([0.45, 0.9, 1.35], [4.01e9, 4.1e9, 4.19e9], 2)
    assert blocks.holding_span(early) == pytest.approx((0.45, 0.9))
    assert blocks.holding_span(np.polyfit([0.45, 0.9, 1.35], [3.6e9, 3.7e9, 3.8e9], 2)) is None
    with pytest.raises(MeasureError):
        blocks.holding_span(np.polyfit([0.45, 0.9, 1.35], [4.09e9, 4.0e9, 3.91e9], 2))


def tank(capacitance, inductance=1e-9):
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_shifted_frequency_follows_a_fixed_coil():
    reference, other, unit = 1.6e-12, 1.3e-12, 20e-15
    share = blocks.unit_share(tank(reference), tank(reference + 8 * unit))
    assert share == pytest.approx(8 * unit / reference)
    shifted = blocks.shifted_frequency(tank(other), share, tank(reference))
    assert shifted == pytest.approx(tank(other + 8 * unit), rel=1e-12)
    assert shifted < tank(other)
    with pytest.raises(MeasureError):
        blocks.unit_share(-1.0, 4e9)


def pump_sweep(up, down):
    vctrl = np.linspace(0.4, 1.4, 21)
    return {"vctrl": vctrl, "up": np.full_like(vctrl, up), "down": np.full_like(vctrl, down)}


def test_pump_current_and_signed_mismatch():
    icp, mismatch = blocks.pump_at(pump_sweep(132e-6, 128e-6), 0.9)
    assert icp == pytest.approx(130e-6)
    assert mismatch == pytest.approx(4 / 130)
    assert blocks.pump_at(pump_sweep(128e-6, 132e-6), 0.9)[1] == pytest.approx(-4 / 130)
    with pytest.raises(MeasureError):
        blocks.pump_at(pump_sweep(130e-6, 130e-6), 1.6)
    with pytest.raises(MeasureError):
        blocks.pump_at(pump_sweep(130e-6, -130e-6), 0.9)


def test_quadratic_rejects_short_or_garbled_curves():
    with pytest.raises(MeasureError):
        blocks.quadratic([(0.45, 3.9e9), (1.35, 4.1e9)])
    with pytest.raises(MeasureError):
        blocks.quadratic([(0.45, 3.9e9), (0.9, math.nan), (1.35, 4.1e9)])
    with pytest.raises(MeasureError):
        blocks.quadratic([(0.45, 3.9e9), (0.45, 4.0e9), (1.35, 4.1e9)])


def test_passives_deck_sets_its_temperature_after_the_header():
    lines = blocks.passives_deck("header.spice", "cells.spice", 1.8, -40, blocks.PUMP_SWEEP).splitlines()
    assert lines.index(".temp -40") > lines.index(".include header.spice")
    assert lines.index(".temp -40") < lines.index(".control")
    assert lines.count("dc Vctrl 0.400 1.400 0.05") == 2
    coarse = blocks.passives_deck("header.spice", "cells.spice", 1.8, -40, blocks.PUMP_SWEEP, blocks.PUMP_STEP)
    assert coarse.splitlines().count("dc Vctrl 0.400 1.400 0.1") == 2


def test_bench_sweeps_the_pump_finely_at_its_own_temperature_alone(monkeypatch, tmp_path):
    sweeps = {}

    def passives(header, netlist, folder, vdd, temp, sweep, run, step):
        sweeps[temp] = (sweep, step)
        return {}

    monkeypatch.setattr(blocks, "passives", passives)
    monkeypatch.setattr(blocks, "window", lambda header, netlist, folder, vdd, run: {})
    joined = []
    monkeypatch.setattr(blocks.oscillator, "join_slew", joined.append)
    decks = {}
    bench = blocks.Bench("h.spice", "n.spice", tmp_path, 1.8, 125.0,
                         runner=lambda deck, folder, name: decks.setdefault(name, deck))
    bench.side_runs()
    assert joined == [tmp_path / "slew"]
    assert "wrdata slew_slow.txt" in decks["slew"] and "wrdata slew_forced.txt" in decks["slew"]
    assert sweeps == {-40: (blocks.PUMP_SWEEP, blocks.PUMP_STEP), 27: (blocks.PUMP_SWEEP, blocks.PUMP_STEP),
                      125.0: (blocks.COMPLIANCE_SWEEP, blocks.SWEEP_STEP)}


def test_tuning_fails_on_a_short_curve():
    tuning = blocks.Tuning(27.0)
    tuning.add(3, 8, 0.9, {"frequency": 4.0e9, "vctrl_cap": 0.6e-12})
    with pytest.raises(MeasureError):
        tuning.curve(3, 8)
    with pytest.raises(KeyError):
        tuning.frequency(3, 0, 0.9)


def test_read_passives_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_passives(tmp_path)


def test_borrowed_curve_keeps_the_shape_and_takes_the_ends():
    shape = np.polyfit([0.45, 0.9, 1.35], [3.91e9, 4.0e9, 4.07e9], 2)
    ends = [(0.45, 3.81e9), (1.35, 4.05e9)]
    found = blocks.borrowed_curve(ends, shape)
    assert np.polyval(found, 0.45) == pytest.approx(3.81e9)
    assert np.polyval(found, 1.35) == pytest.approx(4.05e9)
    scale = (4.05e9 - 3.81e9) / (4.07e9 - 3.91e9)
    assert found[0] == pytest.approx(shape[0] * scale)
    assert blocks.borrowed_curve(ends[::-1], shape) == pytest.approx(found)
    with pytest.raises(MeasureError):
        blocks.borrowed_curve([(0.45, 4.05e9), (1.35, 3.81e9)], shape)


def test_loop_parameters_add_the_load_to_c2_and_take_the_local_gain(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def oscillator_runs(header, netlist, folder, vdd, temp, runs, name, stop, settle, solver, span):
        assert temp == 27.0
        assert (settle, stop, solver, span) == (blocks.RUN_SETTLE, blocks.RUN_STOP, "klu", blocks.RUN_SPAN)
        return {run[0]: {"frequency": 4.0e9 + 200e6 * (run[3] - 0.9) + 50e6 * (run[3] - 0.9) ** 2,
                         "vctrl_cap": 0.6e-12} for run in runs}

    def passives(header, netlist, folder, vdd, temp):
        return {**pump_sweep(131e-6, 129e-6), "r_ohm": R, "c1_f": C1, "c2_f": 0.4e-12}

    monkeypatch.setattr(blocks, "oscillator_runs", oscillator_runs)
    monkeypatch.setattr(blocks, "passives", passives)
    found = blocks.loop_parameters("header.spice", "cells.spice", tmp_path, 3, 1.0)
    assert found["kvco_hz_v"] == pytest.approx(200e6 + 2 * 50e6 * 0.1)
    assert found["c2_f"] == pytest.approx(1.0e-12)
    assert found["vctrl_load_f"] == pytest.approx(0.6e-12)
    assert found["icp_a"] == pytest.approx(130e-6)
    assert found["icp_mismatch"] == pytest.approx(2 / 130)


def write_band_run(folder, name, stop, frequency=4.0e9, ramp_current=-2e-6, settle=3e-9):
    time = np.arange(settle, stop + 2.5e-12, 5e-12)
    swing = 0.8 * np.sin(2 * np.pi * frequency * time + 0.3)
    rows = ["time v(tank_p) v(tank_n) i(vdd_source) i(vramp)"]
    rows += [f"{t:.9e} {1.8 + s / 2:.9e} {1.8 - s / 2:.9e} -4e-3 {ramp_current:.3e}" for t, s in zip(time, swing)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def test_block_runs_read_their_short_window(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        write_band_run(tmp_path, "c3_f8_v900", blocks.RUN_STOP, settle=blocks.RUN_SETTLE)

    monkeypatch.setattr(blocks.spice, "run", run)
    runs = [("c3_f8_v900", 3, 8, 0.9, None)]
    found = blocks.oscillator_runs("h.spice", "n.spice", tmp_path, 1.8, 27, runs, "scan", blocks.RUN_STOP,
                                   settle=blocks.RUN_SETTLE, solver="klu", span=blocks.RUN_SPAN)
    assert "tran 5e-12 3.55e-09 2.5e-09 5e-12" in decks[0]
    assert "pwl(0 -0.01 2.5e-09 -0.01 3.55e-09 0.01)" in decks[0]
    assert decks[0].count(".options klu\n.control\n") == 1
    assert found["c3_f8_v900"]["frequency"] == pytest.approx(4.0e9, rel=1e-4)
    assert found["c3_f8_v900"]["vctrl_cap"] == pytest.approx(2e-6 * 1.05e-9 / 0.02)

    # the same short record read with the full window's checks has too few edges
    with pytest.raises(MeasureError, match="rising edges"):
        blocks.oscillator_runs("h.spice", "n.spice", tmp_path, 1.8, 27, runs, "scan")
    assert "tran 5e-12 7.5e-09 3e-09 5e-12" in decks[1]
    assert "klu" not in decks[1]


def test_klu_needs_one_control_block():
    assert blocks.klu("* a\n.control\nop\n.endc\n.end\n") == "* a\n.options klu\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        blocks.klu("* no control block\n.end\n")


def test_bench_runs_stop_early(monkeypatch, tmp_path):
    calls = []

    def oscillator_runs(header, netlist, folder, vdd, temp, runs, name, stop, run, settle, solver, span):
        calls.append((stop, settle, solver, span))
        return {run[0]: {"frequency": 4.0e9, "vctrl_cap": 0.6e-12} for run in runs}

    monkeypatch.setattr(blocks, "oscillator_runs", oscillator_runs)
    bench = blocks.Bench("h.spice", "n.spice", tmp_path, 1.8, 27)
    bench.run(27, [("c3_f8_v900", 3, 8, 0.9, None)], "scan")
    assert calls == [(blocks.RUN_STOP, blocks.RUN_SETTLE, "klu", blocks.RUN_SPAN)]
    assert bench.tunings[27].frequency(3, 8, 0.9) == 4.0e9


# ngspice runs

def test_runner_counts_cpu_and_fails_on_an_ngspice_error(tmp_path):
    run = blocks.Runner()
    log = run("* divider\nR1 a b 1k\nR2 b 0 3k\nV1 a 0 1\n.control\nop\nlet share = v(b)\nprint share\n.endc\n.end\n",
              tmp_path / "divider", "good")
    assert blocks.spice.figures(log)["share"] == pytest.approx(0.75)
    assert run.seconds > 0 and set(run.by_run) == {"divider/good"}
    with pytest.raises(blocks.spice.SimulationError):
        run("* missing cell\nX1 a 0 nokit_cell\nV1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, "bad")


def test_compliance_edges():
    vctrl = np.arange(0.1, 1.71, 0.1)
    up = np.where(vctrl > 1.4, 130e-6 * (1 - (vctrl - 1.4)), 130e-6)
    down = np.where(vctrl < 0.3, 130e-6 * (1 - (0.3 - vctrl) * 0.8), 130e-6)
    low, high = blocks.compliance(vctrl, up, down)
    assert low == pytest.approx(0.175)
    assert high == pytest.approx(1.5)
    assert blocks.compliance(vctrl, down, up) == pytest.approx((0.175, 1.5))
    flat = np.full_like(vctrl, 130e-6)
    assert blocks.compliance(vctrl, flat, flat) == pytest.approx((0.1, 1.7))


def test_compliance_counts_a_reversed_current_as_lost():
    vctrl = np.array([0.5, 0.9, 1.3, 1.7])
    up = np.array([130e-6, 130e-6, 125e-6, -20e-6])
    low, high = blocks.compliance(vctrl, up, np.full(4, 130e-6))
    assert low == pytest.approx(0.5)
    assert 1.3 < high < 1.35


def test_compliance_rejects_bad_sweeps():
    vctrl = np.array([0.5, 0.9, 1.3])
    good = np.full(3, 130e-6)
    with pytest.raises(MeasureError):
        blocks.compliance(vctrl, good[:2], good)
    with pytest.raises(MeasureError):
        blocks.compliance(np.array([1.0, 1.2, 1.3]), good, good)
    with pytest.raises(MeasureError):
        blocks.compliance(vctrl[::-1], good, good)
    with pytest.raises(MeasureError):
        blocks.compliance(vctrl, np.array([130e-6, math.nan, 130e-6]), good)


def tuning_from_tank(temp=27.0, unit=12.7e-15):
    """Bands 90 MHz apart about 4.0 GHz, fine 8 on every band and fine 0 and 16 on band 3 alone."""
    tuning = blocks.Tuning(temp)
    for coarse in range(2, 5):
        for fine in (blocks.PRESET_FINE,) + ((0, 16) if coarse == 3 else ()):
            for vctrl in blocks.CURVE_POINTS:
                capacitance = 1.2684e-12 + 71e-15 * coarse + fine * unit - 0.158e-12 * (vctrl - 0.9)
                tuning.add(coarse, fine, vctrl, {"frequency": tank(capacitance), "vctrl_cap": 0.6e-12})
    return tuning


def test_plant_data_takes_the_lock_point_and_the_pump_there():
    tuning = tuning_from_tank()
    pump = {**pump_sweep(132e-6, 128e-6), "r_ohm": R, "c1_f": C1, "c2_f": 0.4e-12}
    bench = SimpleNamespace(corner_temp=27.0, temps=[27.0], tunings={27.0: tuning}, passives={27.0: pump},
                            reference=3, vdd=1.8, window={"window_v": [0.6, 1.2], "hysteresis_v": 0.015})
    transitions = {"on": 1.1e-6, "off": 1.4e-6, "forced_on": 0.3e-6, "forced_off": 0.5e-6}
    data = blocks.plant_data(bench, "typical", transitions)
    vctrl = data["lock_vctrl_v"]
    assert np.polyval(tuning.curve(3, 8)[0], vctrl) == pytest.approx(4.0e9, abs=1e3)
    assert data["icp_a"] == pytest.approx(130e-6)
    assert data["icp_mismatch"] == pytest.approx(4 / 130)
    assert data["compliance_v"] == pytest.approx([0.4, 1.4])
    assert data["fine_transition_s"]["forced"] == 0.5e-6
    assert sorted(data["bands"]["27"]) == ["2", "3", "4"]
    assert data["vctrl_load_f"] == pytest.approx(0.6e-12)

    # band 2 stays under 4.0 GHz across the window
    bench.reference = 2
    with pytest.raises(MeasureError, match="does not reach"):
        blocks.plant_data(bench, "typical", transitions)
