import math

import numpy as np
import pytest

from haytank import noise
from haytank.measure import MeasureError

CARRIER = 4e9
LOOP = dict(noise.NOMINAL_LOOP)


# Integration

def test_flat_phase_noise_gives_closed_form_jitter():
    frequency = noise.frequency_grid()
    level = np.full(frequency.size, -100.0)
    expected = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, level, CARRIER) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(5.627e-12, rel=1e-3)


def test_one_over_f_squared_is_exact_on_a_coarse_grid():
    frequency = np.logspace(4, 8, 5)
    level = -90 - 20 * np.log10(frequency / 1e6)
    expected = math.sqrt(2e-9 * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, level, CARRIER) == pytest.approx(expected, rel=1e-6)


def test_band_edges_are_interpolated():
    frequency = np.logspace(3, 9, 61)
    level = np.full(frequency.size, -110.0)
    expected = math.sqrt(2e-11 * (1e8 - 1e4)) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, level, CARRIER) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("bad", ["nan", "short", "falling", "negative"])
def test_garbled_spectrum_fails(bad):
    frequency = noise.frequency_grid()
    spectrum = np.full(frequency.size, 1e-10)
    if bad == "nan":
        spectrum[3] = np.nan
    elif bad == "short":
        frequency, spectrum = frequency[5:], spectrum[5:]
    elif bad == "falling":
        frequency = frequency[::-1]
    else:
        spectrum[2] = -1e-12
    with pytest.raises(MeasureError):
        noise.rms_jitter(frequency, spectrum, CARRIER)


# Loop shapes

def test_loop_shapes_at_known_points():
    icp, kvco, divide = LOOP["icp_a"], LOOP["kvco_hz_v"], LOOP["divide"]
    c1, c2 = LOOP["c1_f"], LOOP["c2_f"]

    # far below the zero the filter is C1 + C2, so the gain falls as 1/f^2
    low = 1e3
    gain = icp * kvco / (divide * (2 * math.pi * low) ** 2 * (c1 + c2))
    assert abs(noise.high_pass(low, LOOP)) == pytest.approx(1 / gain, rel=0.01)
    assert abs(noise.low_pass(low, LOOP)) == pytest.approx(1, abs=1e-4)

    # far above the pole only C2 is left
    high = 2e9
    gain = icp * kvco / (divide * (2 * math.pi * high) ** 2 * c2)
    assert abs(noise.low_pass(high, LOOP)) == pytest.approx(gain, rel=0.01)
    assert abs(noise.high_pass(high, LOOP)) == pytest.approx(1, abs=1e-3)


def test_loop_bandwidth_lies_in_the_planned_range():
    frequency = np.logspace(5, 8, 3001)
    response = np.abs(noise.low_pass(frequency, LOOP))
    corner = frequency[np.nonzero(response < 1 / math.sqrt(2))[0][0]]
    assert 3.9e6 < corner < 7.0e6


def test_loop_with_a_missing_value_fails():
    loop = dict(LOOP)
    del loop["c2_f"]
    with pytest.raises(MeasureError):
        noise.open_loop(1e6, loop)
    with pytest.raises(MeasureError):
        noise.open_loop(1e6, dict(LOOP, icp_a=float("nan")))


# Impulse sensitivity

PERIOD = 250e-12


def record(shifts, stop):
    """Differential tank record with phase steps (rad, advance positive) spread over each kick's width."""
    time = np.arange(0, stop, 1.25e-12)
    phase = np.zeros_like(time)
    for moment, step in shifts:
        phase += step * np.clip((time - moment) / noise.KICK_WIDTH + 0.5, 0, 1)
    difference = 0.6 * np.sin(2 * math.pi * time / PERIOD + phase)
    return {"time": time, "v(tank_p)": 1.8 + difference / 2, "v(tank_n)": 1.8 - difference / 2}


def sensitivity(phase):
    return 4e11 * (0.25 + np.cos(phase) + 0.3 * np.sin(2 * phase))


def kicked_record(reference, kicks, law=lambda charge: charge, sign=1):
    shifts = []
    for kick in kicks:
        phase = 2 * math.pi * (kick.time % PERIOD) / PERIOD
        shifts.append((kick.time, sign * sensitivity(phase) * law(kick.charge)))
    return record(shifts, reference["time"][-1] + 1e-12)


@pytest.fixture(scope="module")
def reference():
    return record([], 30e-9)


def test_isf_reader_recovers_a_known_sinusoidal_isf(reference):
    kicks = noise.kick_schedule(reference)
    assert len(kicks) == noise.FULL_PHASES + noise.HALF_PHASES == 16
    assert sorted(kick.charge for kick in kicks).count(noise.KICK_CHARGE / 2) == noise.HALF_PHASES

    # 2 ps late puts the kicks at 180 degrees just after a falling crossing, inside their own pulse
    kicks = [noise.Kick(kick.time + 2e-12, kick.charge) for kick in kicks]
    found = noise.impulse_sensitivity(reference, kicked_record(reference, kicks), kicks)
    phases = np.linspace(0, 2 * math.pi, 13)
    assert noise.fourier_value(found["coefficients"], phases) == pytest.approx(sensitivity(phases), abs=0.01 * 4e11)
    assert found["linearity"] == pytest.approx(1, abs=0.01)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)


def test_isf_reader_keeps_the_sign(reference):
    kicks = noise.kick_schedule(reference)
    found = noise.impulse_sensitivity(reference, kicked_record(reference, kicks, sign=-1), kicks)
    phases = np.linspace(0, 2 * math.pi, 13)
    assert noise.fourier_value(found["coefficients"], phases) == pytest.approx(-sensitivity(phases), abs=0.01 * 4e11)


def test_kicks_that_do_not_scale_fail_the_linearity_check(reference):
    kicks = noise.kick_schedule(reference)
    kicked = kicked_record(reference, kicks, law=lambda charge: noise.KICK_CHARGE)
    with pytest.raises(MeasureError, match="halving"):
        noise.impulse_sensitivity(reference, kicked, kicks)


def test_isf_reader_fails_on_missing_or_short_records(reference):
    kicks = noise.kick_schedule(reference)
    with pytest.raises(MeasureError):
        noise.impulse_sensitivity({"time": reference["time"], "v(tank_p)": reference["v(tank_p)"]}, reference, kicks)
    with pytest.raises(MeasureError):
        noise.impulse_sensitivity(reference, kicked_record(reference, kicks), kicks[:10])
    short = {name: values[: values.size // 3] for name, values in reference.items()}
    with pytest.raises(MeasureError):
        noise.kick_schedule(short)


def test_unkicked_run_covers_the_kicks_and_the_kicked_tail():
    cycles = noise.kick_cycles(noise.FULL_PHASES + noise.HALF_PHASES)
    ends = noise.SETTLE + (cycles + np.array([-1.5, 0.5])) * PERIOD
    too_short, enough = (record([], stop) for stop in ends)
    with pytest.raises(MeasureError, match="too few"):
        noise.kick_schedule(too_short)
    kicks = noise.kick_schedule(enough)
    rises, _ = noise.differential_edges(enough)
    assert kicks[-1].time + (noise.TAIL_CYCLES + 1) * PERIOD < rises[-1]


# Linear time-variant combination and edges

def test_white_noise_through_constant_and_sinusoidal_isf():
    frequency = np.array([1e5, 1e6])
    phases = 2 * math.pi * np.arange(12) / 12
    density = 2e-12
    low = np.full((12, 2), density)
    carrier = np.full(12, density)
    constant = noise.oscillator_spectrum(frequency, np.full(12, 1e12), np.ones(12), low, carrier)
    assert constant == pytest.approx((1e12 * density) ** 2 / (2 * math.pi * frequency) ** 2)
    cosine = noise.oscillator_spectrum(frequency, 1e12 * np.cos(phases), np.ones(12), low, carrier)
    assert cosine == pytest.approx((1e12 * density) ** 2 / 2 / (2 * math.pi * frequency) ** 2)


def test_commutated_source_converts_through_its_sign():
    frequency = np.array([1e5])
    phases = 2 * math.pi * (np.arange(12) + 0.5) / 12
    isf = 1e12 * np.cos(phases)
    low = np.full((12, 1), 1e-12) * np.abs(np.cos(phases))[:, None]
    carrier = np.zeros(12)
    unsigned = noise.oscillator_spectrum(frequency, isf, np.ones(12), low, carrier)
    signed = noise.oscillator_spectrum(frequency, isf, np.sign(np.cos(phases)), low, carrier)
    assert unsigned[0] == pytest.approx(0, abs=1e-30)
    assert signed[0] == pytest.approx((1e12 * 1e-12 * np.mean(np.cos(phases) ** 2)) ** 2 / (2 * math.pi * 1e5) ** 2)


def test_commutation_sign_is_zero_at_the_crossings():
    difference = np.array([3e-7, 0.79, 1.09, 0.77, -8e-5, -0.78, -1.1, -0.76])
    assert list(noise.commutation_signs(difference)) == [0, 1, 1, 1, 0, -1, -1, -1]
    assert list(noise.commutation_signs(-difference)) == [0, -1, -1, -1, 0, 1, 1, 1]
    with pytest.raises(MeasureError):
        noise.commutation_signs(np.array([0.5, np.nan]))
    with pytest.raises(MeasureError):
        noise.commutation_signs(np.array([]))


def test_held_edge_white_noise_gives_charge_integration_variance():
    white, tau, current, rate = 3e-12, 20e-12, 100e-6, 250e6
    frequency = np.linspace(1, rate / 2, 1001)
    spectrum = noise.held_edge_spectrum(np.full(frequency.size, white), white, current, tau, rate)
    variance = np.trapezoid(spectrum, frequency)
    assert variance == pytest.approx(white ** 2 * tau / (2 * current ** 2), rel=1e-3)


def test_held_edge_flicker_moves_every_edge_alike():
    spectrum = noise.held_edge_spectrum(np.array([5e-12]), 3e-12, 100e-6, 20e-12, 250e6)
    flicker = (20e-12 / 100e-6) ** 2 * (25e-24 - 9e-24)
    assert spectrum[0] == pytest.approx(flicker + 9e-24 * 20e-12 / (1e-8 * 250e6))


def test_input_edge_folds_noise_above_half_the_rate():
    frequency = np.logspace(4, 10, 61)
    spectrum = noise.input_edge_spectrum(frequency, np.full(61, 1e-8), 1e9, 250e6)
    folded = 1e-16 * (1e10 - 125e6) * 2 / 250e6
    assert spectrum[0] == pytest.approx((1e-16 + folded) / 1e18, rel=1e-3)


@pytest.mark.parametrize("bad", [(0, 1e-12, 1e6), (1e-4, 0, 1e6), (1e-4, 1e-12, 0)])
def test_edge_without_current_time_or_rate_fails(bad):
    with pytest.raises(MeasureError):
        noise.held_edge_spectrum(np.ones(3), 1.0, *bad)


# Files

def test_device_noise_file_must_add_up(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(
        " frequency frequency onoise_spectrum onoise.m.xa.m1 onoise.m.xa.m1.id onoise_r.xb.r1.rbody\n"
        " 1e4 1e4 5e-12 3e-12 3e-12 4e-12\n 1e5 1e5 5e-12 3e-12 3e-12 4e-12\n")
    frequency, devices = noise.device_densities(path)
    assert sorted(devices) == ["m.xa.m1", "r.xb.r1.rbody"]
    path.write_text(path.read_text().replace("4e-12\n 1e5", "9e-12\n 1e5"))
    with pytest.raises(MeasureError):
        noise.device_densities(path)
    path.write_text(" frequency onoise_spectrum\n 1e4 garbled\n 1e5 1e-12\n")
    with pytest.raises(MeasureError):
        noise.device_densities(path)


def test_flicker_corner_of_a_known_shape():
    frequency = noise.frequency_grid()
    spectrum = 1e-6 / frequency ** 2 * (1 + 3e5 / frequency)
    assert noise.flicker_corner(frequency, spectrum) == pytest.approx(3e5, rel=0.02)
    assert noise.flicker_corner(frequency, 1e-6 / frequency ** 2) is None


def test_plot_from_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.plot(tmp_path, tmp_path / "phase_noise.png")


def test_plot_draws_a_written_run(tmp_path):
    grid = noise.frequency_grid()
    names = ["frequency", *noise.LABELS]
    rows = [" ".join(names)] + [" ".join(f"{value:.4e}" for value in [frequency] + [-120.0] * (len(names) - 1)) for frequency in grid]
    (tmp_path / "phase_noise.txt").write_text("\n".join(rows) + "\n")
    noise.plot(tmp_path, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000


def test_plot_needs_the_half_rate_column(tmp_path):
    grid = noise.frequency_grid()
    names = ["frequency", *(name for name in noise.LABELS if name != "half_total")]
    rows = [" ".join(names)] + [" ".join(f"{value:.4e}" for value in [frequency] + [-120.0] * (len(names) - 1)) for frequency in grid]
    (tmp_path / "phase_noise.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="half_total"):
        noise.plot(tmp_path, tmp_path / "phase_noise.png")


# Edges in a transient

def test_edge_points_follow_a_chain_upstream():
    time = np.arange(0, 10e-9, 1e-12)
    vdd = 1.8

    def ramp(start, rise_time, rising=True):
        value = np.clip((time - start) / rise_time, 0, 1) * vdd
        return value if rising else vdd - value

    table = {"time": time, "v(a)": ramp(2e-9, 100e-12), "v(b)": ramp(2.05e-9, 50e-12, rising=False),
             "v(c)": ramp(2.1e-9, 200e-12)}
    chain = [noise.Stage("last", "pump_pfd", "", ("c",), {"c": "{tag}_c", "b": "{tag}_b"}),
             noise.Stage("first", "pump_pfd", "", ("b",), {"b": "{tag}_b", "a": "{tag}_a"})]
    last, first = noise.edge_points(table, chain, vdd, 1e-9)
    assert last["time"] == pytest.approx(2.2e-9, abs=1e-12)
    assert last["slew"] == pytest.approx(vdd / 200e-12, rel=0.01)
    assert last["tau"] == pytest.approx(100e-12, rel=0.02)
    assert last["holds"]["{tag}_b"] == pytest.approx(0, abs=1e-6)
    assert first["time"] == pytest.approx(2.075e-9, abs=1e-12)
    assert first["edge"] == "fall"
    assert first["holds"]["{tag}_a"] == pytest.approx(vdd * 0.75, rel=0.01)
    with pytest.raises(MeasureError):
        noise.edge_points(table, chain, vdd, 3e-9)


def test_pulse_share_of_a_known_pulse_train():
    time = np.arange(0, 9e-9, 1e-12)
    up = np.where((time % 4e-9 > 1e-9) & (time % 4e-9 < 1.3e-9), 1.8, 0.0)
    down = np.where((time % 4e-9 > 1e-9) & (time % 4e-9 < 1.5e-9), 1.8, 0.0)
    for first, second in ((up, down), (down, up)):
        share = noise.pulse_share({"time": time, "v(up)": first, "v(dn)": second}, 1.8, 4e-9)
        assert share == pytest.approx(0.4e-9 / 4e-9, rel=0.01)
    with pytest.raises(MeasureError):
        noise.pulse_share({"time": time, "v(up)": up}, 1.8, 4e-9)


def test_stage_node_outside_its_instance_fails():
    with pytest.raises(MeasureError):
        noise.stage("bad", "divider_refbuf", noise.TSPC_CELL, "xdiv8", {}, ["xdiv16.state_b"])


# Half-rate output

def flat_noise_file(path, white):
    frequency = np.logspace(4, 10, 31)
    rows = [" frequency onoise_spectrum"] + [f" {value:.6e} {white:.6e}" for value in frequency]
    path.write_text("\n".join(rows) + "\n")


def half_rate_case(folder):
    """Divider 1, outbuf's three stages and halfbuf's output stage and followers with white noise, each with its own current."""
    stages = [noise.feedback_stages()[-1], *noise.buffer_stages(), noise.half_stages()[0], noise.half_stages()[-1]]
    assert [item.name for item in stages] == ["divider 1", "buffer 3", "buffer 2", "buffer 1", "half buffer output",
                                              "half clock follower"]
    whites = (4e-12, 3e-12, 2e-12, 3.5e-12, 5e-12, 2.5e-12)
    currents = (200e-6, -100e-6, 300e-6, 120e-6, 150e-6, -80e-6)
    taus = (20e-12, 15e-12, 10e-12, 12e-12, 30e-12, 18e-12)
    for index, white in enumerate(whites):
        flat_noise_file(folder / f"s{index}.txt", white)
    figures = {f"current_s{index}": current for index, current in enumerate(currents)}
    points = [{"tau": tau} for tau in taus]
    timing = [white ** 2 * tau / current ** 2 for white, tau, current in zip(whites, taus, currents)]
    return stages, points, figures, timing


def test_half_rate_total_takes_the_clock_path_and_halfbuf_parts(tmp_path):
    stages, points, figures, timing = half_rate_case(tmp_path)
    grid = noise.frequency_grid()
    divider = timing[0] / 250e6
    third, second, first = (value / 4e9 for value in timing[1:4])
    half_output = timing[4] / 2e9
    follower = timing[5] / 4e9

    timings = noise.edge_timings(tmp_path, stages, points, figures, grid, LOOP)
    main, half = noise.output_pieces(noise.referred(grid, LOOP, stages, timings))
    gain = (2 * math.pi * CARRIER) ** 2
    low2 = np.abs(noise.low_pass(grid, LOOP)) ** 2

    # the divider's share goes through the low-pass: all of it at 10 kHz, little at 100 MHz
    assert main[("divider_refbuf", "divider 1")][0] == pytest.approx(gain * divider, rel=1e-3)
    assert main[("divider_refbuf", "divider 1")][-1] < 0.01 * gain * divider
    assert set(main) == {("divider_refbuf", "divider 1")} | {("output_buffer", f"buffer {index}") for index in (1, 2, 3)}
    assert set(half) == {("divider_refbuf", "divider 1"), ("output_buffer", "buffer 1"), ("output_buffer", "buffer 2"),
                         ("half_buffer", "half buffer output"), ("half_buffer", "half clock follower")}
    assert half[("half_buffer", "half buffer output")] == pytest.approx(np.full(grid.size, gain * half_output), rel=1e-9)
    assert half[("half_buffer", "half clock follower")] == pytest.approx(np.full(grid.size, gain * follower), rel=1e-9)

    main_total = sum(main.values())
    half_total = sum(half.values())
    assert main_total == pytest.approx(gain * (divider * low2 + third + second + first), rel=1e-9)
    assert half_total == pytest.approx(main_total - gain * third + gain * (half_output + follower), rel=1e-9)

    # a flat timing spectrum integrates in closed form, whatever the carrier
    clock = sum(half[key] for key in noise.HALF_CLOCK_PARTS)
    seconds = noise.rms_jitter(grid, clock, CARRIER)
    assert seconds == pytest.approx(math.sqrt((first + second + follower) * (1e8 - 1e4)), rel=1e-6)


def test_half_rate_sources_group_apart_from_the_main_output(tmp_path):
    stages, points, figures, _ = half_rate_case(tmp_path)
    grid = noise.frequency_grid()
    timings = noise.edge_timings(tmp_path, stages, points, figures, grid, LOOP)
    main, half = noise.output_pieces(noise.referred(grid, LOOP, stages, timings))
    spectra = noise.group_spectra(half, noise.HALF_GROUPS, grid)
    assert spectra["divider_refbuf"] == pytest.approx(main[("divider_refbuf", "divider 1")])
    assert spectra["output_buffer"] == pytest.approx(main[("output_buffer", "buffer 1")] + main[("output_buffer", "buffer 2")])
    with pytest.raises(MeasureError):
        noise.group_spectra(half, noise.BUDGET_PS, grid)


def test_missing_or_garbled_stage_file_fails(tmp_path):
    stages, points, figures, _ = half_rate_case(tmp_path)
    grid = noise.frequency_grid()
    (tmp_path / "s4.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        noise.edge_timings(tmp_path, stages, points, figures, grid, LOOP)
    (tmp_path / "s4.txt").write_text(" frequency onoise_spectrum\n 1e4 garbled\n 1e5 1e-12\n")
    with pytest.raises(MeasureError):
        noise.edge_timings(tmp_path, stages, points, figures, grid, LOOP)


def test_edges_without_current_or_with_an_unknown_rate_fail(tmp_path):
    stages, points, figures, _ = half_rate_case(tmp_path)
    grid = noise.frequency_grid()
    with pytest.raises(MeasureError, match="no current"):
        noise.edge_timings(tmp_path, stages, points, {**figures, "current_s4": 0.0}, grid, LOOP)
    with pytest.raises(MeasureError):
        noise.edge_hz("double", LOOP)
    assert [noise.edge_hz(rate, LOOP) for rate in ("carrier", "half", "reference")] == [4e9, 2e9, 250e6]


def test_half_rate_column_is_the_same_jitter_at_2_ghz():
    grid = noise.frequency_grid()
    spectrum = 1e-9 / grid
    level = noise.dbc_hz(noise.at_carrier(spectrum, CARRIER, CARRIER / 2))
    assert level == pytest.approx(noise.dbc_hz(spectrum) - 20 * math.log10(2), abs=1e-9)
    assert noise.integrated_jitter(grid, level, CARRIER / 2) == pytest.approx(noise.rms_jitter(grid, spectrum, CARRIER),
                                                                               rel=1e-6)


def test_halfbuf_copies_hold_their_stage_with_half_en_high():
    stages = noise.half_stages()
    points = []
    for item in stages:
        holds = {copy: 1.2 + 0.01 * index for index, copy in enumerate(item.holds.values())}
        points.append({"holds": holds, "tau": 20e-12})
    deck = noise.stage_deck("h.spice", "n.spice", 1.8, 0.7, stages, points, 7)
    lines = deck.splitlines()
    assert "Xs7 s7_in_p s7_in_n s7_clk_p s7_clk_n s7_out_p s7_out_n s7_ibias s7_half_en vdd 0 halfbuf" in lines
    assert all(f"Vs{tag}_half_en s{tag}_half_en 0 dc 1.8" in lines for tag in (7, 8, 9))
    # the output stage holds both outputs, the slave's outputs and the bias, and drives the first output
    assert "Vs7_h0 s7_out_p 0 dc 1.200000 ac 1" in lines
    assert {"Vs7_h2 xs7.slave_p 0 dc 1.220000", "Vs7_h4 s7_ibias 0 dc 1.240000"} <= set(lines)
    assert "Vs7_in_p s7_in_p 0 dc 1.8" in lines and "Vs7_clk_p s7_clk_p 0 dc 1.8" in lines
    # the slave holds the master and the clock, which the latch takes in at its edge
    assert {"Vs8_h0 xs8.slave_p 0 dc 1.200000 ac 1", "Vs8_h2 xs8.master_p 0 dc 1.220000",
            "Vs8_h4 xs8.clock_p 0 dc 1.240000", "Vs8_h6 s8_ibias 0 dc 1.260000"} <= set(lines)
    # the followers hold their own gates behind the coupling capacitors, and the clock pins keep their sources
    assert "Vs9_h2 xs9.follow_gate_p 0 dc 1.220000" in lines and "Vs9_clk_p s9_clk_p 0 dc 1.8" in lines
    assert [(item.rate, item.group) for item in stages] == [("half", noise.HALF_GROUP), ("half", noise.HALF_GROUP),
                                                            ("carrier", noise.HALF_GROUP)]


def test_oscillator_circuit_loads_the_first_stage_with_halfbuf():
    lines = noise.oscillator_circuit("h.spice", "n.spice", 1.71, 2, 0.8).splitlines()
    assert "Xbias ibias ibias_cml ibias_pump ibias_buffer ibias_half vdd_load 0 bias" in lines
    assert ("Xhalf divide2_p divide2_n half_clock_p half_clock_n out_half_p out_half_n ibias_half half_en vdd_half 0 "
            "halfbuf") in lines
    assert "Xbuffer tank_p tank_n out_p out_n half_clock_p half_clock_n ibias_buffer vdd_load 0 outbuf" in lines
    assert {"Vhalf vdd_half 0 1.71", "Vhalf_en half_en_set 0 1.71", "Rhalf_en half_en_set half_en 2k",
            "Cout_half_p out_half_p 0 150f", "Cw_out_half_n out_half_n 0 40f", "Cw_half_in_p divide2_p 0 6f",
            "Cw_half_clock_p half_clock_p 0 10f"} <= set(lines)
    for name in ("v(xhalf.slave_p)", "v(xhalf.master_n)", "v(xhalf.clock_p)", "v(xhalf.follow_gate_n)", "v(half_clock_n)", "v(out_half_p)",
                 "v(out_half_n)", "v(ibias_half)"):
        assert name in noise.CHAIN_SAVED
    for deck in (noise.detector_deck("h.spice", "n.spice", 1.8, 0.8, 250e6), noise.loop_deck("h.spice", "n.spice", 1.8, 0.8)):
        assert "Xbias ibias_vco ibias_cml ibias_pump ibias_buf ibias_half vdd 0 bias" in deck
        assert "Xhalf_diode ibias_half ibias_half 0 0" in deck


def test_only_the_reference_run_carries_the_logic_chain():
    chain = ("Xdiv8 div4 div8", "Xdiv16 div8 fb", "Xcount2 fb count2", "Xfb_flop fb", "Cw_fb fb 0 15f")
    reference = noise.transient_deck("h.spice", "n.spice", 1.8, 2, 0.8, 16e-9, ["v(fb)"], "reference")
    kicked = noise.transient_deck("h.spice", "n.spice", 1.8, 2, 0.8, 16e-9, ["v(tank_p)"], "kicked",
                                  [noise.Kick(3e-9, 10e-15)])
    points = {"v(tank_p)": [1.8], "v(tank_n)": [1.8], "v(xdut.source_p)": [0.9], "v(xdut.source_n)": [0.9],
              "v(xdut.tail)": [0.6]}
    held = noise.held_deck("h.spice", "n.spice", 1.8, 2, 0.8, points)
    noisy = noise.held_deck("h.spice", "n.spice", 1.8, 2, 0.8, points, {"sp": [1e-3], "sn": [1e-3], "tail": [2e-3]})
    assert all(line in reference for line in chain)
    for deck in (kicked, held, noisy):
        assert not any(line in deck for line in chain)
        assert "Xcml2cmos divide4_p divide4_n div4 vdd_load 0 cml2cmos" in deck
        assert "Xdivider2 divide2_p divide2_n divide4_p divide4_n nbias2 vdd_load 0 div_cml" in deck
    assert "Ikick tank_n tank_p pwl(" in kicked and "Ikick" not in reference


def test_stage_decks_group_runs_of_one_cell_four_at_most():
    stages = noise.feedback_stages() + noise.detector_stages("up")
    groups = noise.stage_groups(stages)
    assert [last - first for first, last in groups] == [4, 3, 2, 1, 4, 3]
    assert groups[0][0] == 0 and groups[-1][1] == len(stages)
    assert all(earlier[1] == later[0] for earlier, later in zip(groups[:-1], groups[1:]))
    for first, last in groups:
        assert len({item.cell for item in stages[first:last]}) == 1
    assert stages[groups[3][0]].name == "up pump gate"


def test_oscillator_parts_take_top_level_elements_as_tank_loads():
    assert noise.oscillator_part("rhalf_en") == ("oscillator", "tank loads (dividers, buffers)")
    assert noise.oscillator_part("m.xhalf.xmfirst_p.msky130_fd_pr__nfet_01v8") == ("oscillator", "tank loads (dividers, buffers)")
    assert noise.oscillator_part("m.xdut.xm1.msky130_fd_pr__nfet_01v8") == ("oscillator", "cross-coupled pair")
    assert noise.oscillator_part("m.xbias.xout_half.msky130_fd_pr__pfet_01v8")[0] == "bias_comparators"
