import numpy as np
import pytest

from haytank.measure import (
    MeasureError,
    crossings,
    duty_cycle,
    frequency,
    mean_over,
    peak_magnitude,
    phase_errors,
    read_table,
    reference_spur_dbc,
    ripple_peak_to_peak,
    spur_dbc,
    supply_power,
    tone_amplitude,
)
from haytank.spice import run

CARRIER = 4.0e9
OFFSET = 250e6
REFERENCE_EDGES = 10e-9 + 4e-9 * np.arange(10)


def uneven_time(stop, shortest, longest, seed=1):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def pulse_train(time, period, highs, transition, first=100e-12):
    corners, levels = [], []
    for cycle, high in enumerate(highs):
        rise = first + cycle * period
        fall = rise + high
        corners += [rise - transition / 2, rise + transition / 2, fall - transition / 2, fall + transition / 2]
        levels += [0.0, 1.8, 1.8, 0.0]
    return np.interp(time, corners, levels)


def with_nan(value, index):
    value = np.array(value, dtype=float)
    value[index] = np.nan
    return value


# read_table

def test_read_table_columns_by_lowercase_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(
        " time            V(Out)          i(vdd)\n"
        " 0.00000000e+00  1.00000000e-01 -1.00000000e-03\n"
        " 1.00000000e-12  2.00000000e-01 -2.00000000e-03\n"
        " 2.00000000e-12  3.00000000e-01 -3.00000000e-03\n"
    )
    table = read_table(path, ["time", "v(out)", "I(VDD)"])
    assert sorted(table) == ["i(vdd)", "time", "v(out)"]
    np.testing.assert_allclose(table["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_allclose(table["v(out)"], [0.1, 0.2, 0.3])
    np.testing.assert_allclose(table["i(vdd)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(out)\n",
        " time v(out)\n 0 0.1\n 1e-12 abc\n",
        " time v(out)\n 0 0.1\n 1e-12 0.2 0.3\n",
        " time v(out) v(in)\n 0 0.1\n 1e-12 0.2\n",
    ],
    ids=["empty", "header only", "non-numeric", "ragged row", "short rows"],
)
def test_read_table_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_read_table_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(in)"])


# crossings

def test_crossings_of_sine_rise_against_fall():
    omega, phase = 2 * np.pi * 1e9, 0.3
    time = np.arange(0, 5e-9, 1e-12)
    value = 0.9 + 0.5 * np.sin(omega * time + phase)
    cycles = 2 * np.pi * np.arange(5)

    # level at half the amplitude above the midpoint
    rises = crossings(time, value, 1.15, "rise")
    falls = crossings(time, value, 1.15, "fall")

    np.testing.assert_allclose(rises, (np.pi / 6 - phase + cycles) / omega, rtol=0, atol=1e-14)
    np.testing.assert_allclose(falls, (5 * np.pi / 6 - phase + cycles) / omega, rtol=0, atol=1e-14)


def test_crossings_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    np.testing.assert_array_equal(crossings(time, value, 0.0, "rise"), [1.0])
    np.testing.assert_array_equal(crossings(time, value, 0.0, "fall"), [3.0])


@pytest.mark.parametrize(
    "time, value, edge",
    [
        ([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0], "rising"),
        ([0.0], [1.0], "rise"),
        ([0.0, 1.0, 2.0], [-1.0, 1.0], "rise"),
        ([0.0, 1.0, 2.0], [-1.0, np.nan, -1.0], "rise"),
        ([0.0, np.nan, 2.0], [-1.0, 1.0, -1.0], "fall"),
    ],
    ids=["unknown edge", "one point", "unequal lengths", "nan value", "nan time"],
)
def test_crossings_bad_input_fails(time, value, edge):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.0, edge)


# frequency

def test_frequency_of_unevenly_sampled_4ghz_sine():
    time = uneven_time(5e-9, 1e-12, 9e-12)
    value = 0.9 + 0.3 * np.sin(2 * np.pi * CARRIER * time + 1.0)
    assert frequency(time, value, 0.9) == pytest.approx(CARRIER, rel=1e-5)


def test_frequency_ignores_edges_before_start():
    time = uneven_time(6e-9, 1e-12, 9e-12)

    # 3 GHz for 2 ns, then 4 GHz with a continuous phase
    cycles = np.where(time < 2e-9, 3e9 * time, 3e9 * 2e-9 + CARRIER * (time - 2e-9))
    value = np.sin(2 * np.pi * cycles)

    assert frequency(time, value, 0.0, start=2.1e-9) == pytest.approx(CARRIER, rel=1e-5)
    assert frequency(time, value, 0.0) < 3.9e9


def test_frequency_needs_three_whole_cycles():
    # rising edges at 0.23 ns + k * 0.25 ns
    time = np.arange(0, 6e-9, 1e-12)
    value = np.sin(2 * np.pi * CARRIER * time + 0.5)

    assert frequency(time, value, 0.0, start=5.2e-9) == pytest.approx(CARRIER, rel=1e-5)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.0, start=5.4e-9)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.0, start=7e-9)


def test_frequency_nan_fails():
    time = np.arange(0, 6e-9, 1e-12)
    value = with_nan(np.sin(2 * np.pi * CARRIER * time), 3000)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.0)


# phase_errors

def test_phase_errors_sign_of_lag_and_lead():
    # fb lags by 400 ps on even edges and leads by 150 ps on odd ones
    offsets = np.where(np.arange(REFERENCE_EDGES.size) % 2 == 0, 400e-12, -150e-12)
    errors = phase_errors(REFERENCE_EDGES, REFERENCE_EDGES + offsets)
    np.testing.assert_allclose(errors, offsets, rtol=0, atol=1e-15)


@pytest.mark.parametrize("near, far", [(-200e-12, 900e-12), (200e-12, -900e-12)], ids=["nearer first", "nearer last"])
@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_phase_errors_pairs_nearest_feedback_edge(near, far, order):
    feedback = np.sort(np.concatenate((REFERENCE_EDGES + near, REFERENCE_EDGES + far)))[::order]
    errors = phase_errors(REFERENCE_EDGES, feedback)
    np.testing.assert_allclose(errors, near, rtol=0, atol=1e-15)


@pytest.mark.parametrize("offset", [400e-12, -150e-12])
@pytest.mark.parametrize("missing", [0, 5, 9])
def test_phase_errors_missing_feedback_edge_fails(offset, missing):
    feedback = np.delete(REFERENCE_EDGES + offset, missing)
    with pytest.raises(MeasureError):
        phase_errors(REFERENCE_EDGES, feedback)


@pytest.mark.parametrize(
    "reference, feedback",
    [
        (REFERENCE_EDGES[:1], REFERENCE_EDGES[:1] + 400e-12),
        (REFERENCE_EDGES, []),
        (REFERENCE_EDGES, with_nan(REFERENCE_EDGES + 400e-12, 4)),
        (with_nan(REFERENCE_EDGES, 4), REFERENCE_EDGES + 400e-12),
    ],
    ids=["one ref edge", "no fb edge", "nan fb edge", "nan ref edge"],
)
def test_phase_errors_bad_edges_fail(reference, feedback):
    with pytest.raises(MeasureError):
        phase_errors(reference, feedback)


# peak_magnitude

@pytest.mark.parametrize(
    "values, peak",
    [
        ([-5.0, 1.0, 3.0], 5.0),
        ([3.0, 1.0, -5.0], 5.0),
        ([4.0, -1.0, -3.0], 4.0),
        ([-3.0, -1.0, 4.0], 4.0),
    ],
)
def test_peak_magnitude_either_sign_either_order(values, peak):
    assert peak_magnitude(values) == peak


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [1.0, -np.inf]], ids=["empty", "nan", "infinite"])
def test_peak_magnitude_bad_input_fails(values):
    with pytest.raises(MeasureError):
        peak_magnitude(values)


# mean_over and supply_power

def test_mean_over_ramp():
    time = uneven_time(10e-9, 5e-12, 50e-12)
    value = 0.2 + 3e8 * time
    start, stop = 2.0005e-9, 7.3e-9
    assert mean_over(time, value, start, stop) == pytest.approx(0.2 + 3e8 * (start + stop) / 2, rel=1e-9)


@pytest.mark.parametrize(
    "start, stop",
    [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)],
    ids=["start before run", "stop after run", "empty window", "reversed window"],
)
def test_mean_over_window_outside_run_fails(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        mean_over(time, np.ones_like(time), start, stop)


def test_mean_over_nan_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        mean_over(time, with_nan(np.ones_like(time), 50), 2e-9, 8e-9)


def test_supply_power_delivering_source_is_positive():
    time = uneven_time(10e-9, 5e-12, 50e-12)
    current = np.full_like(time, -2e-3)
    assert supply_power(time, current, 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-3, rel=1e-9)


def test_supply_power_from_ngspice_table(tmp_path):
    deck = """supply sign check
vdd supply 0 1.8
rload supply 0 1k
.tran 10p 10n
.control
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(supply) i(vdd)
.endc
.end
"""
    run(deck, tmp_path, "supply")
    table = read_table(tmp_path / "supply.txt", ["time", "i(vdd)"])
    assert supply_power(table["time"], table["i(vdd)"], 1.8, 1e-9, 9e-9) == pytest.approx(3.24e-3, rel=1e-6)


def test_supply_power_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        supply_power(time, np.full_like(time, -1e-3), 1.8, 5e-9, 12e-9)


# duty_cycle

def test_duty_cycle_of_40_percent_square():
    time = uneven_time(10e-9, 1e-12, 3e-12)
    square = pulse_train(time, 1e-9, [400e-12] * 10, 30e-12)
    complement = 1.8 - square
    assert duty_cycle(time, square, complement) == pytest.approx(0.40, abs=1e-3)
    assert duty_cycle(time, complement, square) == pytest.approx(0.60, abs=1e-3)


def test_duty_cycle_single_ended_against_threshold():
    time = uneven_time(10e-9, 1e-12, 3e-12)
    square = pulse_train(time, 1e-9, [400e-12] * 10, 30e-12)
    assert duty_cycle(time, square, np.full_like(time, 0.9)) == pytest.approx(0.40, abs=1e-3)


def test_duty_cycle_ignores_periods_before_start():
    time = uneven_time(10e-9, 1e-12, 3e-12)
    square = pulse_train(time, 1e-9, [700e-12] * 2 + [400e-12] * 8, 30e-12)
    threshold = np.full_like(time, 0.9)
    assert duty_cycle(time, square, threshold, start=2e-9) == pytest.approx(0.40, abs=1e-3)
    assert duty_cycle(time, square, threshold) > 0.45


def test_duty_cycle_without_whole_period_fails():
    time = np.arange(0, 1e-9, 1e-12)
    square = pulse_train(time, 1e-9, [400e-12], 30e-12)
    with pytest.raises(MeasureError):
        duty_cycle(time, square, np.full_like(time, 0.9))


def test_duty_cycle_nan_fails():
    time = np.arange(0, 5e-9, 1e-12)
    square = with_nan(pulse_train(time, 1e-9, [400e-12] * 5, 30e-12), 2500)
    with pytest.raises(MeasureError):
        duty_cycle(time, square, np.full_like(time, 0.9))


# spur_dbc

def spur_time():
    return uneven_time(40e-9, 0.5e-12, 1.5e-12)


def test_spur_dbc_am_sidebands():
    time = spur_time()

    # AM index m puts m/2 in each sideband
    index = 2 * 10 ** (-40 / 20)
    value = 0.9 + 0.3 * (1 + index * np.cos(2 * np.pi * OFFSET * time)) * np.cos(2 * np.pi * CARRIER * time)

    assert spur_dbc(time, value, CARRIER, OFFSET) == pytest.approx(-40.0, abs=1.0)


def test_spur_dbc_fm_sidebands():
    time = spur_time()

    # small FM index beta puts beta/2 in each sideband
    beta = 2 * 10 ** (-50 / 20)
    value = 0.9 + 0.3 * np.cos(2 * np.pi * CARRIER * time + beta * np.sin(2 * np.pi * OFFSET * time))

    assert spur_dbc(time, value, CARRIER, OFFSET) == pytest.approx(-50.0, abs=1.0)


@pytest.mark.parametrize("upper, lower", [(-40.0, -55.0), (-55.0, -40.0)])
def test_spur_dbc_takes_larger_sideband(upper, lower):
    time = spur_time()
    value = (
        np.cos(2 * np.pi * CARRIER * time)
        + 10 ** (upper / 20) * np.cos(2 * np.pi * (CARRIER + OFFSET) * time)
        + 10 ** (lower / 20) * np.cos(2 * np.pi * (CARRIER - OFFSET) * time)
    )
    assert spur_dbc(time, value, CARRIER, OFFSET) == pytest.approx(-40.0, abs=1.0)


def test_spur_dbc_clean_carrier_is_low():
    time = spur_time()
    assert spur_dbc(time, np.cos(2 * np.pi * CARRIER * time), CARRIER, OFFSET) < -90.0


def test_spur_dbc_short_run_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        spur_dbc(time, np.cos(2 * np.pi * CARRIER * time), CARRIER, OFFSET)


def test_spur_dbc_offset_beyond_carrier_fails():
    time = spur_time()
    with pytest.raises(MeasureError):
        spur_dbc(time, np.cos(2 * np.pi * CARRIER * time), CARRIER, 5e9)


def test_spur_dbc_start_before_run_fails():
    # saved from 100 ns on, as with a .tran start time
    time = 100e-9 + spur_time()
    value = np.cos(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasureError):
        spur_dbc(time, value, CARRIER, OFFSET, start=0.0)


def test_spur_dbc_nan_fails():
    time = spur_time()
    value = with_nan(np.cos(2 * np.pi * CARRIER * time), 5000)
    with pytest.raises(MeasureError):
        spur_dbc(time, value, CARRIER, OFFSET)


def test_spur_dbc_flat_line_has_no_carrier():
    time = spur_time()
    with pytest.raises(MeasureError):
        spur_dbc(time, np.full_like(time, 0.9), CARRIER, OFFSET)


def test_tone_amplitude_and_ripple():
    time = np.linspace(0, 100e-9, 100001)
    tone = 2e-3 * np.sin(2 * np.pi * 250e6 * time + 0.3)
    harmonic = 1e-3 * np.cos(2 * np.pi * 500e6 * time)
    drift = 5e-3 * time / 100e-9
    value = 0.9 + tone + harmonic + drift
    amplitude = tone_amplitude(time, value, 250e6, 10e-9, 20)
    assert amplitude == pytest.approx(2e-3, rel=0.02)
    peak_to_peak = ripple_peak_to_peak(time, 0.9 + tone + drift, 250e6, 10e-9, 20)
    assert peak_to_peak == pytest.approx(4e-3, rel=0.02)


def test_tone_amplitude_rejects_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.zeros_like(time), 250e6, 5e-9, 20)
    with pytest.raises(MeasureError):
        ripple_peak_to_peak(time, np.full_like(time, np.nan), 250e6, 1e-9, 2)


def test_reference_spur():
    # 220 MHz/V and 1 mV at 250 MHz give a modulation index of 0.88 mrad
    assert reference_spur_dbc(220e6, 1e-3) == pytest.approx(-67.13, abs=0.01)
    assert reference_spur_dbc(220e6, 2e-3) == pytest.approx(-61.11, abs=0.01)
    with pytest.raises(MeasureError):
        reference_spur_dbc(220e6, 0.0)
