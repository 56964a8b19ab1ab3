from pathlib import Path

import numpy as np
import pytest

from haytank import oscillator, vco_bench
from haytank.measure import MeasureError

FREQUENCY = 4.0e9


def swing_of(envelope, length=7.5e-9, step=5e-12):
    time = np.arange(0, length + step / 2, step)
    return time, envelope(time) * np.sin(2 * np.pi * FREQUENCY * time + 0.3)


def band_table(envelope, start=3e-9, stop=7.5e-9, step=5e-12):
    time = np.arange(start, stop + step / 2, step)
    swing = envelope(time) * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    return {
        "time": time,
        "v(tank_p)": 1.8 + swing / 2,
        "v(tank_n)": 1.8 - swing / 2,
        "i(vdd_source)": np.full_like(time, -4e-3),
        "i(vramp)": np.full_like(time, -2e-6),
    }


def ramp(start, stop, low, high):
    return lambda time: low + (high - low) * np.clip((time - start) / (stop - start), 0, 1)


def logistic(start, settled, rate, middle):
    return lambda time: start + (settled - start) / (1 + np.exp(-(time - middle) * rate))


def test_envelope_reads_each_cycle():
    time, swing = swing_of(lambda time: np.full_like(time, 0.3), length=5e-9)
    centres, peaks = oscillator.envelope(time, swing)
    assert centres.size == 19
    assert peaks == pytest.approx(np.full(19, 0.3), rel=2e-3)
    assert np.diff(centres) == pytest.approx(np.full(18, 0.25e-9), rel=1e-3)


def test_envelope_takes_half_the_peak_to_peak():
    time, swing = swing_of(lambda time: np.full_like(time, 0.3), length=5e-9)
    _, peaks = oscillator.envelope(time, swing + 0.1)
    assert peaks == pytest.approx(np.full(peaks.size, 0.3), rel=2e-3)


def test_envelope_fails_without_cycles():
    time = np.linspace(0, 5e-9, 1001)
    with pytest.raises(MeasureError):
        oscillator.envelope(time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        oscillator.envelope(time, np.full_like(time, np.nan))
    with pytest.raises(MeasureError):
        oscillator.envelope(time[:-1], np.sin(2 * np.pi * FREQUENCY * time))


def test_settled_swing_steady_and_growing():
    time, swing = swing_of(lambda time: np.full_like(time, 0.5))
    assert oscillator.settled_swing(time, swing) == (pytest.approx(0.5, rel=2e-3), pytest.approx(0.5, rel=2e-3))
    time, swing = swing_of(ramp(2e-9, 5.5e-9, 0.4, 0.5))
    first, last = oscillator.settled_swing(time, swing)
    assert first == pytest.approx(0.4, rel=2e-3)
    assert last == pytest.approx(0.5, rel=2e-3)


def test_settled_swing_fails_a_decaying_ring():
    # LR-1: a 53 ns decay falls by about 6 % across the window
    time, swing = swing_of(lambda time: 0.4 * np.exp(-time / 53e-9))
    with pytest.raises(MeasureError, match="falls"):
        oscillator.settled_swing(time, swing)
    # within tolerance: a 0.5 % fall still passes
    time, swing = swing_of(lambda time: 0.4 * (1 - 0.005 * time / 7.5e-9))
    first, last = oscillator.settled_swing(time, swing)
    assert last < first


def test_settled_swing_fails_a_short_run():
    time, swing = swing_of(lambda time: np.full_like(time, 0.5), length=1.5e-9)
    with pytest.raises(MeasureError):
        oscillator.settled_swing(time, swing)


def test_oscillation_returns_the_settled_swing():
    result = oscillator.oscillation(band_table(ramp(4.5e-9, 6e-9, 0.3, 0.5)))
    assert result["frequency"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert result["amplitude"] == pytest.approx(0.5, rel=2e-3)
    assert result["growth"] == pytest.approx(0.5 / 0.3, rel=4e-3)
    assert result["current"] == pytest.approx(4e-3)


def test_oscillation_fails_a_falling_envelope():
    with pytest.raises(MeasureError, match="falls"):
        oscillator.oscillation(band_table(ramp(4.5e-9, 6e-9, 0.5, 0.45)))


def test_startup_grows_and_settles():
    time, swing = swing_of(logistic(0.005, 0.5, 1e9, 6e-9), length=25e-9)
    result = oscillator.startup(time, swing)
    assert result["settled"] == pytest.approx(0.5, rel=2e-3)
    assert result["kicked"] == pytest.approx(logistic(0.005, 0.5, 1e9, 6e-9)(1e-9), rel=0.1)


def test_startup_fails_a_decaying_kick():
    time, swing = swing_of(lambda time: 0.004 * np.exp(-time / 53e-9), length=25e-9)
    with pytest.raises(MeasureError, match="does not start"):
        oscillator.startup(time, swing)


def test_startup_fails_a_large_kick_that_only_holds():
    time, swing = swing_of(lambda time: np.full_like(time, 0.5), length=25e-9)
    with pytest.raises(MeasureError, match="does not start"):
        oscillator.startup(time, swing)


def test_startup_fails_while_still_growing_or_falling():
    time, swing = swing_of(logistic(0.005, 0.5, 0.5e9, 20e-9), length=25e-9)
    with pytest.raises(MeasureError, match="still moves"):
        oscillator.startup(time, swing)
    # grown past its final swing and still falling back
    time, swing = swing_of(ramp(5e-9, 25e-9, 0.7, 0.5), length=25e-9)
    swing[time < 1e-9] *= 0.01
    with pytest.raises(MeasureError, match="still moves"):
        oscillator.startup(time, swing)


def test_startup_fails_a_short_run():
    time, swing = swing_of(logistic(0.005, 0.5, 1e9, 0.5e-9), length=2.5e-9)
    with pytest.raises(MeasureError):
        oscillator.startup(time, swing)


def write_startup(folder, time, swing):
    rows = ["time v(tank_p) v(tank_n)"] + [f"{t:.6e} {1.8 + s / 2:.6e} {1.8 - s / 2:.6e}" for t, s in zip(time, swing)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


def test_startup_swing_reads_the_run(tmp_path):
    time, swing = swing_of(logistic(0.005, 0.5, 1e9, 6e-9), length=25e-9)
    write_startup(tmp_path, time, swing)
    assert vco_bench.startup_swing(tmp_path) == pytest.approx(0.5, rel=2e-3)


def test_startup_swing_fails_on_missing_or_garbled_runs(tmp_path):
    with pytest.raises(MeasureError):
        vco_bench.startup_swing(tmp_path)
    time, swing = swing_of(logistic(0.005, 0.5, 1e9, 6e-9), length=25e-9)
    write_startup(tmp_path, time, swing)
    text = (tmp_path / "startup.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "startup.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        vco_bench.startup_swing(tmp_path)
    (tmp_path / "startup.txt").write_text("time v(tank_p)\n0 1.8\n1e-12 1.8\n2e-12 1.8\n")
    with pytest.raises(MeasureError):
        vco_bench.startup_swing(tmp_path)


def test_least_swing_in_either_order():
    low_first = {(7, 0.45): {"amplitude": 0.42}, (0, 1.35): {"amplitude": 0.85}}
    low_last = {(0, 1.35): {"amplitude": 0.85}, (7, 0.45): {"amplitude": 0.42}}
    assert vco_bench.least_swing(low_first) == pytest.approx(0.42)
    assert vco_bench.least_swing(low_last) == pytest.approx(0.42)
    with pytest.raises(MeasureError):
        vco_bench.least_swing({})


def test_decks_place_the_temperature_after_the_header():
    runs = [("band_0_0", 0, 8, 0.45, None)]
    plain = oscillator.oscillator_deck("header.spice", "cells.spice", 1.8, runs)
    assert ".temp" not in plain
    for deck in (oscillator.oscillator_deck("header.spice", "cells.spice", 1.8, runs, temp=-40),
                 oscillator.startup_deck("header.spice", "cells.spice", 1.8, temp=-40)):
        lines = deck.splitlines()
        assert lines.count(".temp -40") == 1
        assert lines.index('.include "header.spice"') < lines.index(".temp -40") < lines.index(".control")


def test_startup_deck_kicks_the_slowest_band_gently():
    deck = oscillator.startup_deck("header.spice", "cells.spice", 1.71)
    assert "Ikick tank_n tank_p pulse(0 5e-05 0 20p 20p 100p 1)" in deck
    assert "Vramp vctrl vctrl_base dc 0" in deck
    assert "alter vctrl dc = 0.45" in deck
    for bit in range(3):
        assert f"alter vcoarse{bit} dc = 1.71" in deck
    assert "alter vfine7 dc = 1.71" in deck and "alter vfine8 dc = 0" in deck
    assert "tran 5e-12 1.6e-08 0 5e-12" in deck


def test_window_options_keep_the_full_window_checks():
    full = oscillator.STOP - oscillator.SETTLE
    assert oscillator.window_options(full) == {
        "slope": pytest.approx(oscillator.SLOPE), "fall": pytest.approx(oscillator.ENVELOPE_FALL), "least_edges": 10,
    }
    short = oscillator.window_options(2.1e-9)
    assert short["slope"] == pytest.approx(oscillator.RAMP / 2.1e-9)
    assert short["fall"] == pytest.approx(0.01 * 1.1 / 3.5)
    assert short["least_edges"] == 5
    for window in (1e-9, 0.5e-9, full + 1e-9):
        with pytest.raises(MeasureError):
            oscillator.window_options(window)


def test_short_window_reads_frequency_and_capacitance():
    table = band_table(lambda time: np.full_like(time, 0.5), stop=5.1e-9)
    result = oscillator.oscillation(table, **oscillator.window_options(2.1e-9))
    assert result["frequency"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert result["vctrl_cap"] == pytest.approx(2e-6 * 2.1e-9 / oscillator.RAMP)
    full = oscillator.oscillation(band_table(lambda time: np.full_like(time, 0.5)))
    assert full["vctrl_cap"] == pytest.approx(result["vctrl_cap"] * 4.5 / 2.1)
    with pytest.raises(MeasureError, match="rising edges"):
        oscillator.oscillation(table)


def test_short_window_fails_the_decay_that_fails_the_full_window():
    # a 200 ns decay falls by 1.7 % across the full window and by 0.55 % across 2.1 ns
    def decay(time):
        return 0.4 * np.exp(-time / 200e-9)

    with pytest.raises(MeasureError, match="falls"):
        oscillator.oscillation(band_table(decay))
    table = band_table(decay, stop=5.1e-9)
    options = oscillator.window_options(2.1e-9)
    oscillator.oscillation(table, **{**options, "fall": oscillator.ENVELOPE_FALL})
    with pytest.raises(MeasureError, match="falls"):
        oscillator.oscillation(table, **options)


def test_short_window_fails_a_stopped_oscillator():
    table = band_table(lambda time: np.full_like(time, 0.5), stop=5.1e-9)
    slow = table["time"] < 4.2e-9
    table["v(tank_p)"][~slow] = 1.8
    table["v(tank_n)"][~slow] = 1.8
    with pytest.raises(MeasureError):
        oscillator.oscillation(table, **oscillator.window_options(2.1e-9))


def test_deck_ramps_and_records_over_its_window():
    runs = [("band_0_0", 0, 8, 0.45, None)]
    deck = oscillator.oscillator_deck("header.spice", "cells.spice", 1.8, runs, stop=5.1e-9)
    assert "Vramp vctrl vctrl_base pwl(0 -0.01 3e-09 -0.01 5.1e-09 0.01)" in deck
    assert "tran 5e-12 5.1e-09 3e-09 5e-12" in deck
    plain = oscillator.oscillator_deck("header.spice", "cells.spice", 1.8, runs)
    assert "Vramp vctrl vctrl_base pwl(0 -0.01 3e-09 -0.01 7.5e-09 0.01)" in plain
    assert "tran 5e-12 7.5e-09 3e-09 5e-12" in plain


def test_transition_time_both_ways():
    time = np.linspace(0, 10e-6, 1001)
    ramp = np.clip((time - 2e-6) / 5e-6, 0, 1)
    assert oscillator.transition_time(time, 4.0e9 - 16e6 * ramp) == pytest.approx(4e-6, rel=1e-3)
    assert oscillator.transition_time(time, 3.984e9 + 16e6 * ramp) == pytest.approx(4e-6, rel=1e-3)
    curve = 4.0e9 - 16e6 * np.clip((time - 2e-6) / 2e-6, 0, 1) ** 2
    assert oscillator.transition_time(time, curve) == pytest.approx(2e-6 * (np.sqrt(0.9) - np.sqrt(0.1)), rel=1e-2)


def test_transition_time_fails_on_flat_or_short_input():
    with pytest.raises(MeasureError):
        oscillator.transition_time(np.linspace(0, 1, 10), np.full(10, 4e9))
    with pytest.raises(MeasureError):
        oscillator.transition_time([0.0, 1.0], [1.0, 2.0])


def write_window_run(folder, name, start, stop, frequency, envelope=lambda time: np.full_like(time, 0.8)):
    time = np.arange(start, stop + 2.5e-12, 5e-12)
    swing = envelope(time) * np.sin(2 * np.pi * frequency * time + 0.3)
    rows = ["time " + oscillator.SAVED]
    rows += [f"{t:.9e} {1.8 + s / 2:.9e} {1.8 - s / 2:.9e} -4e-3 -2e-6 0.3 0.3 0.2 0.7" for t, s in zip(time, swing)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def test_window_band_runs_read_their_own_window(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        write_window_run(folder, "band_3_0", 2e-9, 4.1e-9, 3.95e9)
        write_window_run(folder, "band_3_1", 2e-9, 4.1e-9, 4.15e9, lambda time: np.full_like(time, 0.6))

    monkeypatch.setattr(oscillator.spice, "run", run)
    table, details = oscillator.window_band_runs(
        "h.spice", "n.spice", tmp_path, (0.45, 1.35), 2e-9, 4.1e-9, coarses=[3]
    )
    assert "tran 5e-12 4.1e-09 2e-09 5e-12" in decks[0]
    assert "pwl(0 -0.01 2e-09 -0.01 4.1e-09 0.01)" in decks[0]
    assert decks[0].count(".options klu\n.control\n") == 1
    assert table[(3, 0.45)] == pytest.approx(3.95e9, rel=1e-4)
    assert table[(3, 1.35)] == pytest.approx(4.15e9, rel=1e-4)
    assert details[(3, 0.45)]["amplitude"] == pytest.approx(0.8, rel=1e-3)
    assert details[(3, 1.35)]["amplitude"] == pytest.approx(0.6, rel=1e-3)
    assert details[(3, 1.35)]["vctrl_cap"] == pytest.approx(2e-6 * 2.1e-9 / oscillator.RAMP)


def test_window_band_runs_fail_a_decay_or_a_missing_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    # a 200 ns decay falls by 0.55 % across the window, under the full window's 1 % but over the scaled 0.31 %
    def decaying(deck, folder, name):
        write_window_run(folder, "band_0_0", 2e-9, 4.1e-9, 4.0e9, lambda time: 0.6 * np.exp(-time / 200e-9))

    monkeypatch.setattr(oscillator.spice, "run", decaying)
    with pytest.raises(MeasureError, match="falls"):
        oscillator.window_band_runs("h.spice", "n.spice", tmp_path, (0.45,), 2e-9, 4.1e-9, coarses=[0])

    def missing(deck, folder, name):
        folder.mkdir()
        write_window_run(folder, "band_0_0", 2e-9, 4.1e-9, 4.0e9)

    monkeypatch.setattr(oscillator.spice, "run", missing)
    with pytest.raises(MeasureError, match="missing"):
        oscillator.window_band_runs("h.spice", "n.spice", tmp_path / "other", (0.45, 1.35), 2e-9, 4.1e-9, coarses=[0])


def test_circuit_loads_the_first_stage_with_halfbuf_on_its_own_supply():
    lines = oscillator.circuit("header.spice", "cells.spice", 1.71).splitlines()
    assert "Xbias ibias ibias_cml ibias_pump ibias_buffer ibias_half vdd_load 0 bias" in lines
    assert ("Xhalf divide2_p divide2_n half_clock_p half_clock_n out_half_p out_half_n ibias_half half_en vdd_half 0 "
            "halfbuf") in lines
    assert "Xbuffer tank_p tank_n out_p out_n half_clock_p half_clock_n ibias_buffer vdd_load 0 outbuf" in lines
    assert "Xdivider1 tank_p tank_n divide2_p divide2_n nbias1 vdd_load 0 div_cml" in lines
    expected = {
        "Vhalf vdd_half 0 1.71", "Vhalf_en half_en_set 0 1.71", "Rhalf_en half_en_set half_en 2k",
        "Cw_half_in_p divide2_p 0 6f", "Cw_half_in_n divide2_n 0 6f",
        "Cw_half_clock_p half_clock_p 0 10f", "Cw_half_clock_n half_clock_n 0 10f",
        "Cw_out_half_p out_half_p 0 40f", "Cw_out_half_n out_half_n 0 40f",
        "Cout_half_p out_half_p 0 150f", "Cout_half_n out_half_n 0 150f",
    }
    assert expected <= set(lines)
    # the oscillator's own supply feeds only the core and the coil tap
    on_vdd = [line.split()[0] for line in lines if line.startswith("X") and " vdd 0 " in line]
    assert on_vdd == ["Xcoil", "Xdut"]


# Preset band by bisection

def ladder(step=-90e6, top=4.3e9):
    return {code: top + step * code for code in range(8)}


@pytest.mark.parametrize("target, nearest", [(4.0e9, 3), (4.02e9, 3), (3.98e9, 4), (4.5e9, 0), (3.0e9, 7)])
def test_nearest_code_by_bisection(target, nearest):
    frequencies = ladder()
    asked = []

    def frequency_of(code):
        asked.append(code)
        return frequencies[code]

    code, measured = oscillator.nearest_code(frequency_of, target)
    assert code == nearest
    assert len(asked) <= 4 and len(set(asked)) == len(asked)
    assert code in measured
    assert code == min(frequencies, key=lambda other: abs(frequencies[other] - target))


def test_nearest_code_tie_goes_to_the_lower_code():
    frequencies = ladder()
    target = (frequencies[2] + frequencies[3]) / 2
    assert oscillator.nearest_code(frequencies.get, target)[0] == 2


def test_nearest_code_fails_on_codes_out_of_order():
    frequencies = ladder()
    frequencies[4], frequencies[5] = frequencies[5], frequencies[4]
    with pytest.raises(MeasureError, match="do not fall"):
        oscillator.nearest_code(frequencies.get, 4.0e9)


class FakePipe:
    """Writes each band run that a spice.Pipe would make, at a frequency that falls 90 MHz a code."""

    def __init__(self, deck, folder, name):
        self.deck, self.folder = deck, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.sent = []
        FakePipe.last = self

    def send(self, commands):
        self.sent.append(commands)
        names = [command.split()[1][:-4] for command in commands if command.startswith("wrdata")]
        for name in names:
            coarse = int(name.split("_")[1])
            vctrl = float(next(c for c in commands if c.startswith("alter vctrl")).split("=")[1])
            frequency = 4.3e9 - 90e6 * coarse + 200e6 * (vctrl - 0.9)
            write_window_run(self.folder, name, 2e-9, 4.1e-9, frequency)
        return ""

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def test_preset_band_runs_measure_the_nearest_band_across_the_window(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(oscillator.spice, "Pipe", FakePipe)
    sides = (0.45, 0.675, 1.125, 1.35)
    table, details = oscillator.preset_band_runs(
        "h.spice", "n.spice", tmp_path, 4.0e9, sides, 0.9, 2e-9, 4.1e-9, solver="klu"
    )
    pipe = FakePipe.last
    assert ".control" not in pipe.deck
    assert ".options method=trap klu" in pipe.deck
    assert "pwl(0 -0.01 2e-09 -0.01 4.1e-09 0.01)" in pipe.deck
    assert "tran 5e-12 4.1e-09 2e-09 5e-12" in pipe.sent[1]
    middles = {code for code, vctrl in table if vctrl == 0.9}
    assert 3 in middles and len(middles) <= 4
    assert sorted(vctrl for code, vctrl in table if code == 3) == [0.45, 0.675, 0.9, 1.125, 1.35]
    assert table[(3, 0.45)] == pytest.approx(4.3e9 - 270e6 - 90e6, rel=1e-4)
    assert details[(3, 1.35)]["amplitude"] == pytest.approx(0.8, rel=1e-3)
    assert oscillator.preset(table, 4.0e9) == (3, pytest.approx(0.75, abs=1e-3))


def test_preset_band_runs_every_code_when_asked(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(oscillator.spice, "Pipe", FakePipe)
    table, _ = oscillator.preset_band_runs(
        "h.spice", "n.spice", tmp_path, 4.0e9, (0.45, 1.35), 0.9, 2e-9, 4.1e-9, every_code=True
    )
    assert sorted(code for code, vctrl in table if vctrl == 0.9) == list(range(8))
    assert sorted(vctrl for code, vctrl in table if code == 3) == [0.45, 0.9, 1.35]
    assert ".options method=trap\n" in FakePipe.last.deck
