"""Control scripts of the mismatch decks, run on stand-in sources with known answers."""

from pathlib import Path

import numpy as np
import pytest

from haytank.spice import SimulationError, figures, run

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.8


def control(name):
    """The deck's control block, with the project root that signoff writes in place of $ROOT."""
    text = (BENCHES / name).read_text().replace("$ROOT", str(BENCHES.parent))
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def statement(name, start):
    """A deck line that begins with start, with its continuation lines."""
    lines = (BENCHES / name).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith(start):
            found = [line]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                found.append(following)
            return "\n".join(found)
    raise AssertionError(f"{name} has no line starting {start!r}")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def step_wave(start_level, edges, edge=1e-9):
    """PWL that starts at start_level and toggles between 0 and VDD at each edge time."""
    level = start_level
    points = [(0.0, level)]
    for time in edges:
        points.append((time, level))
        level = VDD - level
        points.append((time + edge, level))
    return pwl(points)


# pump_dc

PUMP = """pump_dc control on a behavioural pump
.param vdd={vdd}
Vsupply vdd 0 {{vdd}}
Vup up 0 {{vdd}}
Vup_b up_b 0 0
Vdn dn 0 0
Vdn_b dn_b 0 {{vdd}}
Vctrl vctrl 0 0.9
Bpump 0 vctrl I = v(up) / {vdd} * ({up}) - v(dn) / {vdd} * ({down})
{control}
.end
"""


def pump_figures(tmp_path, up, down):
    deck = PUMP.format(vdd=VDD, up=up, down=down, control=control("pump_dc.sp"))
    return figures(run(deck, tmp_path, "pump_dc"))


def test_pump_known_mismatch(tmp_path):
    found = pump_figures(tmp_path, "130u", "125u")
    assert found["mismatch_pct"] == pytest.approx(100 * 5 / 127.5, rel=1e-4)
    assert found["icp_ua"] == pytest.approx(127.5, rel=1e-4)


@pytest.mark.parametrize(
    "up, down, worst",
    [
        ("130u * (1 + 0.1 * (v(vctrl) - 0.9))", "130u", 100 * 0.045 / 0.9775),
        ("130u", "130u * (1 + 0.1 * (v(vctrl) - 0.9))", 100 * 0.045 / 0.9775),
        ("130u * (1 - 0.05 * (v(vctrl) - 0.9))", "130u", 100 * 0.0225 / 0.98875),
    ],
    ids=["worst at the bottom", "down varying", "worst at the top"],
)
def test_pump_worst_over_window(tmp_path, up, down, worst):
    assert pump_figures(tmp_path, up, down)["mismatch_pct"] == pytest.approx(worst, rel=1e-4)


@pytest.mark.parametrize("up, down", [("0", "130u"), ("130u", "0"), ("-130u", "-130u")])
def test_pump_that_is_off_prints_no_figure(tmp_path, up, down):
    found = pump_figures(tmp_path, up, down)
    assert "mismatch_pct" not in found
    assert "icp_ua" not in found


# window

WINDOW = """window control on stand-in comparators
.param vdd={vdd}
Vsupply vdd 0 {{vdd}}
{vctrl}
Vabove above 0 {above}
Vbelow below 0 {below}
{tran}
{control}
.end
"""

# thresholds: above rises at 1.21 V and falls at 1.19 V, below falls at 0.61 V and rises at 0.595 V
ABOVE = (1.21, 1.19)
BELOW = (0.61, 0.595)


def ramp_points():
    text = statement("window.sp", "Vctrl").replace("\n+", " ")
    values = text[text.index("pwl(") + 4:text.rindex(")")].split()
    points = []
    for time, value in zip(values[0::2], values[1::2]):
        factors = value.strip("{}").replace("vdd", str(VDD)).split("*")
        points.append((float(time.replace("u", "e-6")), float(np.prod([float(factor) for factor in factors]))))
    return np.array(points)


def crossing_time(level, rising):
    """First time the ramp crosses level in the given direction."""
    points = ramp_points()
    for (time_a, value_a), (time_b, value_b) in zip(points[:-1], points[1:]):
        if (rising and value_a < level <= value_b) or (not rising and value_a > level >= value_b):
            return time_a + (level - value_a) / (value_b - value_a) * (time_b - time_a)
    raise AssertionError(f"ramp never crosses {level} V")


def window_figures(tmp_path, above, below):
    deck = WINDOW.format(
        vdd=VDD,
        vctrl=statement("window.sp", "Vctrl"),
        above=above,
        below=below,
        tran=statement("window.sp", ".tran"),
        control=control("window.sp"),
    )
    return figures(run(deck, tmp_path, "window"))


def known_outputs():
    above = step_wave(0, [crossing_time(ABOVE[0], True), crossing_time(ABOVE[1], False)])
    below = step_wave(VDD, [crossing_time(BELOW[0], True), crossing_time(BELOW[1], False)])
    return above, below


def test_window_known_thresholds(tmp_path):
    found = window_figures(tmp_path, *known_outputs())

    # the stand-in edges take 1 ns, about 0.02 mV of ramp
    assert found["above_rising_v"] == pytest.approx(ABOVE[0], abs=2e-4)
    assert found["above_falling_v"] == pytest.approx(ABOVE[1], abs=2e-4)
    assert found["below_rising_v"] == pytest.approx(BELOW[0], abs=2e-4)
    assert found["below_falling_v"] == pytest.approx(BELOW[1], abs=2e-4)
    assert found["above_hysteresis_mv"] == pytest.approx(20, abs=0.3)
    assert found["below_hysteresis_mv"] == pytest.approx(15, abs=0.3)


def test_window_chatter_prints_no_figure(tmp_path):
    above, below = known_outputs()
    release = crossing_time(BELOW[0], True)
    below = step_wave(VDD, [release, release + 10e-9, release + 20e-9, crossing_time(BELOW[1], False)])
    found = window_figures(tmp_path, above, below)
    assert not any(name.startswith(("above_", "below_")) for name in found)


def test_window_output_that_never_switches_prints_no_figure(tmp_path):
    _, below = known_outputs()
    found = window_figures(tmp_path, "0", below)
    assert not any(name.startswith(("above_", "below_")) for name in found)


def test_window_inverted_output_prints_no_figure(tmp_path):
    above, _ = known_outputs()
    below = step_wave(0, [crossing_time(BELOW[0], True), crossing_time(BELOW[1], False)])
    found = window_figures(tmp_path, above, below)
    assert not any(name.startswith(("above_", "below_")) for name in found)


# lockflop and lockwindow

# The stand-in pump's charge over each of the first two cycles is gain times
# the skew of fb's rising edge behind ref's, less a charge that puts its zero
# at lock_point (ps) and is delivered between the cycles' edges, with sloped
# sides so that the integral falls on breakpoints. The falling edges lie
# outside its skew term. first_fc is a charge in the first cycle alone, as a
# detector that starts with up (or, negative, dn) set delivers, and that
# detector's output is set at DC until its first cycle's edges.
LOCK_PUMP = """Vsupply vdd 0 {{vdd}}
Vlock vdd_lock 0 {{vdd}}
Rlock vdd_lock 0 50k
{params}
{ref}
{fb}
Vctrl vctrl 0 0.9
Bpump 0 vctrl I = ((time < 2.4n) + (time > 4.5n) * (time < 6.4n)) * {gain} * (v(ref_source) - v(fb_source)) / {vdd}
Ioffset vctrl 0 pwl(0 0 0.2n 0 0.3n {{{gain} * {lock_point}p / 0.2n}} 0.4n {{{gain} * {lock_point}p / 0.2n}} 0.5n 0
+ 3.6n 0 3.7n {{{gain} * {lock_point}p / 0.2n}} 3.8n {{{gain} * {lock_point}p / 0.2n}} 3.9n 0)
Ifirst 0 vctrl pwl(0 0 1.2n 0 1.3n {{{first_fc}f / 0.2n}} 1.4n {{{first_fc}f / 0.2n}} 1.5n 0)
Vup up 0 pwl(0 {up_start} 1.3n {up_start} 1.4n 0)
Vdn dn 0 pwl(0 {dn_start} 1.3n {dn_start} 1.4n 0)
"""

LOCKFLOP = """lockflop control on a stand-in pump and verdict
.param vdd={vdd}
{pump}
Vverdict in_window 0 {{abs(lock + lag - {lock_point}) < 150 ? {vdd} : 0}}
{control}
.end
"""

LOCKWINDOW = """lockwindow control on a stand-in pump and verdict
.param vdd={vdd}
{pump}
Vverdict in_window 0 {verdict}
{control}
.end
"""

FLOP_NAMES = ["in_window_0ps", "in_window_100ps", "in_window_200ps", "in_window_lead_100ps", "in_window_lead_200ps"]
JUDGED = [9e-9, 17e-9, 25e-9, 33e-9]
NAMES = ["in_window_100ps", "in_window_200ps", "in_window_lead_100ps", "in_window_lead_200ps"]


def lock_pump(name, gain, lock_point, first_fc=0):
    params = "\n".join(line for line in (BENCHES / name).read_text().splitlines() if line.startswith(".param"))
    return LOCK_PUMP.format(
        vdd=VDD, params=params, ref=statement(name, "Vref"), fb=statement(name, "Vfb"), gain=gain, lock_point=lock_point,
        first_fc=first_fc, up_start=VDD if first_fc > 0 else 0, dn_start=VDD if first_fc < 0 else 0,
    )


def lockflop_figures(tmp_path, gain="180u", lock_point=37, first_fc=0):
    deck = LOCKFLOP.format(
        vdd=VDD, pump=lock_pump("lockflop.sp", gain, lock_point, first_fc), lock_point=lock_point,
        control=control("lockflop.sp"),
    )
    return figures(run(deck, tmp_path, "lockflop"))


def lockwindow_figures(tmp_path, verdict, gain="180u", lock_point=-23, first_fc=0):
    deck = LOCKWINDOW.format(
        vdd=VDD, pump=lock_pump("lockwindow.sp", gain, lock_point, first_fc), verdict=verdict,
        control=control("lockwindow.sp"),
    )
    return figures(run(deck, tmp_path, "lockwindow"))


def search_block(name):
    text = control(name)
    return text[text.index("* lock point"):text.index("if $lock_found = 1")]


def test_lock_point_search_is_the_same_in_both_decks():
    assert search_block("lockflop.sp") == search_block("lockwindow.sp")


@pytest.mark.parametrize(
    "gain, lock_point",
    [("180u", 37), ("180u", -61.5), ("100u", 23), ("130u", 0), ("260u", 95)],
    ids=["late", "early", "weak pump, two steps", "at zero", "near the limit"],
)
def test_lockflop_counts_skew_from_the_lock_point(tmp_path, gain, lock_point):
    found = lockflop_figures(tmp_path, gain, lock_point)
    assert found["lock_point_ps"] == pytest.approx(lock_point, abs=0.2)
    assert [found[name] for name in FLOP_NAMES] == [1, 1, 0, 1, 0]


@pytest.mark.parametrize("first_fc", [185, -185], ids=["up set at DC", "dn set at DC"])
def test_lock_point_ignores_the_first_cycle(tmp_path, first_fc):
    # 185 fC in the first cycle is a thousand skew-ps of charge, so a search
    # that read that cycle would find no lock point or a wrong one
    assert lockflop_figures(tmp_path / "flop", lock_point=37, first_fc=first_fc)["lock_point_ps"] == pytest.approx(
        37, abs=0.2)
    found = lockwindow_figures(tmp_path / "window", str(VDD), lock_point=-23, first_fc=first_fc)
    assert found["lock_point_ps"] == pytest.approx(-23, abs=0.2)


@pytest.mark.parametrize(
    "gain, lock_point",
    [("30u", 20), ("-180u", 20), ("180u", 140), ("0", 0)],
    ids=["weak pump", "swapped pump", "lock point too far", "no pump current"],
)
def test_lockflop_without_a_lock_point_prints_no_window(tmp_path, gain, lock_point):
    found = lockflop_figures(tmp_path, gain, lock_point)
    assert "lock_point_ps" not in found
    assert not any(name in found for name in FLOP_NAMES)


def test_lockwindow_fb_steps_from_the_lock_point(tmp_path):
    # rising fb edges less ref's, in ps, at steps 0 and 1
    params = "\n".join(line for line in (BENCHES / "lockwindow.sp").read_text().splitlines() if line.startswith(".param"))
    deck = f"""lockwindow fb edges
.param vdd={VDD}
{params}
{statement("lockwindow.sp", "Vref")}
{statement("lockwindow.sp", "Vfb")}
.tran 5p 37n 0 20p
.control
foreach steps 0 1
  alterparam lock = -42
  alterparam steps = $steps
  reset
  run
  let cycle = 0
  while cycle < 9
    let edge = cycle + 1
    meas tran reference when v(ref_source)={VDD / 2} rise=$&edge
    meas tran feedback when v(fb_source)={VDD / 2} rise=$&edge
    let skew = (feedback - reference) * 1e12
    echo skew_{{$steps}}_$&cycle = $&skew
    let cycle = cycle + 1
  end
end
.endc
.end
"""
    found = figures(run(deck, tmp_path, "edges"))
    for cycle in range(9):
        assert found[f"skew_0_{cycle}"] == pytest.approx(-42, abs=0.01)
    offsets = [100, 100, 100, 200, 200, -100, -100, -200, -200]
    for cycle, offset in enumerate(offsets):
        assert found[f"skew_1_{cycle}"] == pytest.approx(-42 + offset, abs=0.01)


def test_lockwindow_steps_only_from_the_lock_point():
    text = control("lockwindow.sp")
    stepped = text.index("tran 5p 37n")
    assert "alterparam steps" not in search_block("lockwindow.sp")
    assert text.index("alterparam lock = $lock") < stepped
    assert text.index("alterparam steps = 1") < stepped


@pytest.mark.parametrize("levels", [(1, 0, 1, 0), (0, 1, 0, 1), (1, 1, 0, 0)])
def test_lockwindow_known_verdicts(tmp_path, levels):
    # each verdict is set 1 ns before its judged cycle
    edges, level = [], 0
    for start, wanted in zip(JUDGED, levels):
        if wanted != level:
            edges.append(start - 1e-9)
            level = wanted
    found = lockwindow_figures(tmp_path, step_wave(0, edges, edge=50e-12))
    assert found["lock_point_ps"] == pytest.approx(-23, abs=0.2)
    assert [found[name] for name in NAMES] == list(levels)


def test_lockwindow_glitch_is_neither_in_nor_out(tmp_path):
    # in_window drops for 1 ns inside the first judged cycle
    found = lockwindow_figures(tmp_path, step_wave(VDD, [10e-9, 11e-9], edge=50e-12))
    assert 0 < found["in_window_100ps"] < 1
    assert found["in_window_200ps"] == 1


@pytest.mark.parametrize("gain, lock_point", [("-180u", 10), ("180u", -130)], ids=["swapped pump", "lock point too far"])
def test_lockwindow_without_a_lock_point_prints_no_window(tmp_path, gain, lock_point):
    found = lockwindow_figures(tmp_path, str(VDD), gain, lock_point)
    assert "lock_point_ps" not in found
    assert not any(name in found for name in NAMES)


# buffer

BUFFER = """buffer control on stand-in outputs
.param vdd={vdd}
Vsupply vdd 0 {{vdd}}
Vout_p out_p 0 {positive}
Vout_n out_n 0 {negative}
Vout_half_p out_half_p 0 {half_positive}
Vout_half_n out_half_n 0 {half_negative}
Vdivider_p half_p 0 {divider_positive}
Vdivider_n half_n 0 {divider_negative}
Vclock_p xhalf_buffer.clock_p 0 {clock_positive}
Vclock_n xhalf_buffer.clock_n 0 {clock_negative}
{tran}
{control}
.end
"""

PERIOD = 250e-12


def square(high, cycles=12, edge=10e-12, start=0.1e-9):
    """out_p high for `high` of each 250 ps period, and its complement."""
    edges = []
    for cycle in range(cycles):
        rise = start + cycle * PERIOD
        edges += [rise, rise + high]
    return step_wave(0, edges, edge), step_wave(VDD, edges, edge)


def half_square(high, swing=0.6, cycles=6, edge=10e-12, start=0.1e-9):
    """out_half_p high for `high` of each 500 ps period, swinging down from VDD, and its complement."""
    low = VDD - swing
    edges = []
    for cycle in range(cycles):
        rise = start + cycle * 2 * PERIOD
        edges += [rise, rise + high]
    positive, negative = [(0.0, low)], [(0.0, VDD)]
    for index, time in enumerate(edges):
        before, after = (low, VDD) if index % 2 == 0 else (VDD, low)
        positive += [(time, before), (time + edge, after)]
        negative += [(time, after), (time + edge, before)]
    return pwl(positive), pwl(negative)


def retiming(delay, edge=10e-12, start=0.1e-9, cycles=12):
    """div2 toggling every 250 ps and the flop's clock rising delay after each div2 crossing, each with its complement."""
    crossings = [start + cycle * PERIOD for cycle in range(cycles)]
    divider = (step_wave(0, crossings, edge), step_wave(VDD, crossings, edge))
    clock_edges = []
    for crossing in crossings:
        clock_edges += [crossing + delay, crossing + delay + PERIOD / 2]
    return divider + (step_wave(0, clock_edges, edge), step_wave(VDD, clock_edges, edge))


def buffer_figures(tmp_path, positive, negative, half=None, flop=None):
    half_positive, half_negative = half or half_square(250e-12)
    divider_positive, divider_negative, clock_positive, clock_negative = flop or retiming(125e-12)
    deck = BUFFER.format(
        vdd=VDD, positive=positive, negative=negative, half_positive=half_positive, half_negative=half_negative,
        divider_positive=divider_positive, divider_negative=divider_negative, clock_positive=clock_positive,
        clock_negative=clock_negative, tran=statement("buffer.sp", ".tran"), control=control("buffer.sp"),
    )
    return figures(run(deck, tmp_path, "buffer"))


@pytest.mark.parametrize("high, duty", [(100e-12, 40.0), (150e-12, 60.0), (125e-12, 50.0)])
def test_buffer_known_duty(tmp_path, high, duty):
    found = buffer_figures(tmp_path, *square(high))
    assert found["duty_pct"] == pytest.approx(duty, abs=0.05)


def test_buffer_swapped_outputs_read_the_complement(tmp_path):
    positive, negative = square(100e-12)
    assert buffer_figures(tmp_path, negative, positive)["duty_pct"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("high, duty", [(200e-12, 40.0), (300e-12, 60.0)])
def test_half_output_known_duty_and_swing(tmp_path, high, duty):
    found = buffer_figures(tmp_path, *square(125e-12), half=half_square(high, swing=0.6))
    assert found["half_duty_pct"] == pytest.approx(duty, abs=0.05)
    assert found["half_swing_v"] == pytest.approx(0.6, abs=0.005)
    assert found["duty_pct"] == pytest.approx(50.0, abs=0.05)


def test_half_output_swapped_reads_the_complement(tmp_path):
    positive, negative = half_square(200e-12, swing=0.45)
    found = buffer_figures(tmp_path, *square(125e-12), half=(negative, positive))
    assert found["half_duty_pct"] == pytest.approx(60.0, abs=0.05)
    assert found["half_swing_v"] == pytest.approx(0.45, abs=0.005)


def test_half_output_without_edges_prints_no_figure(tmp_path):
    try:
        found = buffer_figures(tmp_path, *square(125e-12), half=(str(VDD), str(VDD - 0.6)))
    except SimulationError:
        return
    assert "half_duty_pct" not in found and "half_swing_v" not in found


@pytest.mark.parametrize("delay, margin", [(70e-12, 70.0), (125e-12, 125.0), (190e-12, 60.0), (30e-12, 30.0)])
def test_retiming_margin_to_the_nearer_crossing(tmp_path, delay, margin):
    # the clock's step edges cross zero half way through their 10 ps
    found = buffer_figures(tmp_path, *square(125e-12), flop=retiming(delay))
    assert found["half_margin_ps"] == pytest.approx(margin, abs=0.05)


def test_retiming_margin_without_clock_edges_prints_no_figure(tmp_path):
    divider_positive, divider_negative, _, _ = retiming(70e-12)
    try:
        found = buffer_figures(tmp_path, *square(125e-12), flop=(divider_positive, divider_negative, "0", str(VDD)))
    except SimulationError:
        return
    assert "half_margin_ps" not in found


def buffer_fails(tmp_path, positive, negative):
    """A failed measure is an ngspice error, which voids the run, or else no figure is printed."""
    try:
        found = buffer_figures(tmp_path, positive, negative)
    except SimulationError:
        return True
    return "duty_pct" not in found


def test_buffer_without_edges_prints_no_figure(tmp_path):
    assert buffer_fails(tmp_path, "0", str(VDD))


def test_buffer_that_stops_early_prints_no_figure(tmp_path):
    assert buffer_fails(tmp_path, *square(100e-12, cycles=5))


@pytest.mark.parametrize("name", ["buffer.sp", "pump_dc.sp", "window.sp", "lockflop.sp", "lockwindow.sp"])
def test_decks_print_their_own_cpu_time(name):
    assert "shell python3 $ROOT/haytank/process_cpu.py" in control(name).replace(str(BENCHES.parent), "$ROOT")


def test_buffer_run_prints_its_cpu_time(tmp_path):
    found = buffer_figures(tmp_path, *square(100e-12))
    assert 0 <= found["cpu_s"] < 60
