from pathlib import Path

import numpy as np
import pytest

from haytank.divider_bench import (
    GRID_MV, ROUNDS, SETTLE, band_margin, bisect, divides, least_amplitude, least_amplitudes, least_swing,
    compares_schematic, replace_subcircuits, schematic_netlist,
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


class Divider:
    """Stand-in for the sweep runs: divides at or above a threshold for each frequency."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.rounds = []

    def __call__(self, points, label, first):
        self.rounds.append((label, first, list(points)))
        return {(frequency, amplitude): (amplitude >= self.thresholds[frequency] - 1e-9, amplitude, None)
                for frequency, amplitude in points}


def test_bisection_finds_each_threshold_on_the_grid():
    thresholds = {4.1e9: 0.04, 3.5e9: 0.17, 4.6e9: 0.6}
    divider = Divider(thresholds)
    results = bisect(divider, list(thresholds), extra=[(4.1e9, 0.8)])
    least, pins = least_amplitudes(results, list(thresholds))
    assert least == pytest.approx(thresholds)
    assert pins == pytest.approx(thresholds)
    assert (4.1e9, 0.8) in results

    # every frequency in one process a round, the free-running run in the first
    assert len(divider.rounds) <= ROUNDS
    assert [first for _, first, _ in divider.rounds] == [True] + [False] * (len(divider.rounds) - 1)
    assert len({label for label, _, _ in divider.rounds}) == len(divider.rounds)
    for frequency in thresholds:
        trials = [point for _, _, points in divider.rounds for point in points if point[0] == frequency]
        assert len(trials) == len(set(trials)) <= ROUNDS - 1 + (frequency == 4.1e9)
        assert (frequency, GRID_MV[-1] / 1000) not in trials


def test_bisection_swapped_thresholds_and_grid_ends():
    thresholds = {4.1e9: 0.6, 3.5e9: 0.04, 4.6e9: 0.17}
    least, _ = least_amplitudes(bisect(Divider(thresholds), list(thresholds)), list(thresholds))
    assert least == pytest.approx(thresholds)
    # the top runs in a last round once everything under it has failed
    ends = {4.1e9: GRID_MV[0] / 1000, 3.5e9: GRID_MV[-1] / 1000}
    divider = Divider(ends)
    least, _ = least_amplitudes(bisect(divider, list(ends)), list(ends))
    assert least == pytest.approx(ends)
    assert len(divider.rounds) == ROUNDS
    assert divider.rounds[-1][2] == [(3.5e9, GRID_MV[-1] / 1000)]


def test_bisection_fails_when_the_top_does_not_divide():
    with pytest.raises(MeasureError, match="no division"):
        bisect(Divider({4.1e9: 0.04, 3.5e9: 2.0}), [4.1e9, 3.5e9])


def test_bisection_fails_when_its_rounds_run_out_or_a_point_is_lost():
    with pytest.raises(MeasureError, match="open"):
        bisect(Divider({4.1e9: 0.07}), [4.1e9], rounds=ROUNDS - 3)

    def losing(points, label, first):
        return dict(list(Divider({4.1e9: 0.07})(points, label, first).items())[:-1])

    with pytest.raises(MeasureError, match="without a verdict"):
        bisect(losing, [4.1e9])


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


EXTRACTED = """\
* The cells of bench divider
* div_cml
.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss
X0 out_n out_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
C0 out_p vss 7.1f
.ends

* cml_bias
.SUBCKT cml_bias ibias nbias1 nbias2 vdd vss
C0 nbias1 vss 3.2f
.ends cml_bias

* cml2cmos
.subckt cml2cmos in_p in_n out vdd vss
CWO out vss 3f
.ends cml2cmos
"""

DIVIDER_SCHEMATIC = """\
* CML master-slave divide-by-2
.subckt div_cml clk_p clk_n out_p out_n nbias vdd vss
* schematic body
XSHN out_p out_n slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
.ends div_cml
"""

BIAS_SCHEMATIC = """\
.subckt cml_bias ibias nbias1 nbias2 vdd vss
XD1 nbias1 nbias1 vss vss sky130_fd_pr__nfet_01v8 w=3.05 l=0.5
.ends cml_bias
"""


def test_schematic_cells_replace_the_extracted_ones():
    text = replace_subcircuits(EXTRACTED, {"div_cml": DIVIDER_SCHEMATIC, "cml_bias": BIAS_SCHEMATIC})
    assert text == (
        "* The cells of bench divider\n* div_cml\n"
        + DIVIDER_SCHEMATIC.split("\n", 1)[1]
        + "\n* cml_bias\n"
        + BIAS_SCHEMATIC
        + "\n* cml2cmos\n.subckt cml2cmos in_p in_n out vdd vss\nCWO out vss 3f\n.ends cml2cmos\n"
    )
    # the other way round gives the same netlist
    swapped = replace_subcircuits(EXTRACTED, {"cml_bias": BIAS_SCHEMATIC, "div_cml": DIVIDER_SCHEMATIC})
    assert swapped == text
    assert "7.1f" not in text and "3.2f" not in text


def test_missing_or_doubled_subcircuit_fails():
    without_bias = EXTRACTED.replace(".SUBCKT cml_bias", ".subckt other_bias")
    with pytest.raises(MeasureError):
        replace_subcircuits(without_bias, {"div_cml": DIVIDER_SCHEMATIC, "cml_bias": BIAS_SCHEMATIC})
    with pytest.raises(MeasureError):
        replace_subcircuits(EXTRACTED + EXTRACTED, {"div_cml": DIVIDER_SCHEMATIC})
    with pytest.raises(MeasureError):
        replace_subcircuits(EXTRACTED, {"div_cml": BIAS_SCHEMATIC})
    with pytest.raises(MeasureError):
        replace_subcircuits(EXTRACTED.replace(".ends\n", "", 1), {"div_cml": DIVIDER_SCHEMATIC})


def test_schematic_netlist_uses_the_cell_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    path = schematic_netlist(netlist, tmp_path)
    text = path.read_text()
    assert path == tmp_path.resolve() / "schematic.spice"
    assert "7.1f" not in text and "3.2f" not in text
    for name in ("div_cml", "cml_bias"):
        cell = Path(f"cells/{name}.spice").read_text()
        body = cell[cell.index(f".subckt {name}"):cell.index(f".ends {name}")]
        assert text.count(body) == 1


def test_comparison_runs_at_the_slow_corner_only(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert compares_schematic(True)
    assert not compares_schematic(False)
    for corner in ("typical", "fast"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert not compares_schematic(True)
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert not compares_schematic(True)
