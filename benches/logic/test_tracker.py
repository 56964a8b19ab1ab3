"""Lock, loss of lock and the fine-bank tracker around the plant."""

from haytank import closed_loop
from haytank.logic_bench import (
    AUTO_RESTART, ENABLE, FORCE_CODES, INTERVAL_CYCLES, LOCK_CYCLES, LOST_LOCK, REGISTERS, STATES, SYNC_SLACK,
    TRACK_ENABLE, case, changes, closed_harness, first_change, lock_rises, plant_data, run_until, settle_reset,
    status, value_at,
)

CLEAN, ABOVE, BELOW = 0b001, 0b101, 0b011


async def locked_harness(dut, checks, ctrl=None):
    harness = await closed_harness(dut, plant_data("typical"))
    if ctrl is not None:
        await settle_reset(harness)
        await harness.write(REGISTERS["ctrl"], ctrl)
    waited = await run_until(harness, lambda: harness.lock, harness.cycles(40e-6))
    checks.check("locked before the case", waited is not None)
    return harness


def fine_moves(harness, after):
    return [(at, code) for at, code in changes(harness, "fine") if at > after]


def steps_of_one(moves, start):
    codes = [start] + [code for _, code in moves]
    return all(abs(b - a) == 1 for a, b in zip(codes[:-1], codes[1:]))


def spaced(moves, least=INTERVAL_CYCLES):
    times = [at for at, _ in moves]
    return all(b - a >= least for a, b in zip(times[:-1], times[1:]))


def held_from(harness, bits):
    """Override the plant's inputs with fixed bits from the current sync point on."""
    start = harness.sync
    harness.override = lambda index, plant_bits: bits if index >= start else plant_bits


async def ramp_moves(dut, checks, begin, finish):
    """Fine moves over a 150 us ramp after calibration at its first temperature."""
    harness = await closed_harness(dut, plant_data("typical"), temp=begin)
    await run_until(harness, lambda: harness.lock, harness.cycles(40e-6))
    checks.check(f"locked at {begin} C", harness.lock)
    start = harness.sync
    fine = value_at(harness, "fine", start)
    harness.temperature = closed_loop.temperature_ramp(begin, finish, harness.plant.time, 150e-6)
    await harness.run(harness.cycles(250e-6))
    return harness, start, fine, fine_moves(harness, start)


@case
async def tracker_direction(dut, checks):
    """Fine steps down while above is held and up while below is held, and follows the window over ramps (SR-2)."""
    harness = await locked_harness(dut, checks)
    for bits, sign, name in ((ABOVE, -1, "above"), (BELOW, 1, "below")):
        start = harness.sync
        fine = value_at(harness, "fine", start)
        held_from(harness, bits)
        await harness.run(harness.cycles(40e-6))
        harness.override = None
        moves = fine_moves(harness, start)
        codes = [fine] + [code for _, code in moves]
        checks.check(f"fine moved with {name} held", moves, "no move")
        checks.check(f"{name} steps fine {'down' if sign < 0 else 'up'}",
                     moves and all(b - a == sign for a, b in zip(codes[:-1], codes[1:])), f"from {fine}: {moves}")
        checks.check(f"at most one step every 1024 cycles with {name} held", spaced(moves), moves)

    # The measured oscillator may drift either way with temperature, and may
    # stay inside the window, so each move is judged against the comparator
    # that the plant raised before it.
    for begin, finish, name in ((-40, 125, "warming"), (125, -40, "cooling")):
        harness, start, fine, moves = await ramp_moves(dut, checks, begin, finish)
        above = [at for at, bits in harness.input_history if bits & 0b100 and at > start]
        below = [at for at, bits in harness.input_history if bits & 0b010 and at > start]
        codes = [fine] + [code for _, code in moves]
        wrong = []
        for (at, code), previous in zip(moves, codes[:-1]):
            asked = above if code < previous else below
            if abs(code - previous) != 1 or not any(flag < at for flag in asked):
                wrong.append((at, previous, code))
        checks.check(f"{name} moves follow the comparator", not wrong,
                     f"moves {moves}, above from {above[:1]}, below from {below[:1]}")
        checks.check(f"at most one step every 1024 cycles when {name}", spaced(moves), moves)
        checks.equal(f"lock held while {name}", [value for _, value in harness.lock_events], [1])


@case
async def forced_fine_while_tracking(dut, checks):
    """force_codes loads the live codes, and a new fine_force is reached one unit per tracker interval (DR-9)."""
    harness = await locked_harness(dut, checks)
    coarse = value_at(harness, "coarse", harness.sync)
    fine = value_at(harness, "fine", harness.sync)
    await harness.write(REGISTERS["ctrl"], ENABLE | AUTO_RESTART | TRACK_ENABLE | FORCE_CODES)
    forced = harness.sync
    await harness.run(200)
    checks.equal("coarse_force loaded from the live code", await harness.read(REGISTERS["coarse_force"]), coarse)
    checks.equal("fine_force loaded from the live code", await harness.read(REGISTERS["fine_force"]), fine)
    checks.equal("no code moves when forcing starts", [c for c in changes(harness, "fine") if c[0] > forced], [])
    checks.equal("coarse holds when forcing starts", value_at(harness, "coarse", harness.sync), coarse)

    goal = fine - 2
    await harness.write(REGISTERS["fine_force"], goal)
    written = harness.sync
    await harness.run(3 * INTERVAL_CYCLES + 200)
    moves = fine_moves(harness, written)
    checks.equal("fine walks to fine_force", [code for _, code in moves], [fine - 1, fine - 2])
    checks.check("one unit per tracker interval", spaced(moves, INTERVAL_CYCLES - SYNC_SLACK), moves)
    if moves:
        checks.check("first unit within one interval", moves[0][0] - written <= INTERVAL_CYCLES + SYNC_SLACK, moves)
    checks.equal("coarse unchanged", value_at(harness, "coarse", harness.sync), coarse)

    await harness.write(REGISTERS["ctrl"], ENABLE | AUTO_RESTART | TRACK_ENABLE)
    released = harness.sync
    await harness.run(100)
    checks.equal("no jump when forcing ends", fine_moves(harness, released), [])


@case
async def fine_limit_at_0(dut, checks):
    harness = await locked_harness(dut, checks)
    held_from(harness, ABOVE)
    start = harness.sync
    fine = value_at(harness, "fine", start)
    await harness.run((fine - 1) * INTERVAL_CYCLES + 100)
    checks.equal("fine_limit clear above 0", (await status(harness))["fine_limit"], 0)
    await harness.run(2 * INTERVAL_CYCLES)
    moves = fine_moves(harness, start)
    checks.equal("above walks fine down to 0", [code for _, code in moves], list(range(fine - 1, -1, -1)))
    checks.check("one step every 1024 cycles", spaced(moves), moves)
    checks.equal("fine_limit at 0", (await status(harness))["fine_limit"], 1)
    checks.equal("fine register", await harness.read(REGISTERS["fine"]), 0)
    checks.equal("lock held", (await status(harness))["lock"], 1)


@case
async def fine_limit_at_16(dut, checks):
    harness = await locked_harness(dut, checks)
    held_from(harness, BELOW)
    start = harness.sync
    fine = value_at(harness, "fine", start)
    await harness.run((15 - fine) * INTERVAL_CYCLES + 100)
    checks.equal("fine_limit clear below 16", (await status(harness))["fine_limit"], 0)
    await harness.run(2 * INTERVAL_CYCLES)
    moves = fine_moves(harness, start)
    checks.equal("below walks fine up to 16", [code for _, code in moves], list(range(fine + 1, 17)))
    checks.equal("fine_limit at 16", (await status(harness))["fine_limit"], 1)
    checks.equal("fine register", await harness.read(REGISTERS["fine"]), 16)
    checks.equal("all gates on", value_at(harness, "fine", harness.sync), 16)


@case
async def lock_needs_window_clear(dut, checks):
    """in_window alone does not lock while above holds, and the coarse step runs once (SR-3)."""
    harness = await closed_harness(dut, plant_data("typical"))
    await run_until(harness, lambda: value_at(harness, "pump_en", harness.sync) == 1, 2000, step=4)
    close = harness.sync
    coarse = value_at(harness, "coarse", close)
    held_from(harness, ABOVE)
    await harness.run(300)
    checks.equal("no lock while above holds", lock_rises(harness), [])
    moves = [code for at, code in changes(harness, "coarse") if at > close]
    checks.equal("one coarse step down for above", moves, [coarse - 1] if coarse > 0 else [])

    released = harness.sync
    held_from(harness, CLEAN)
    await harness.run(LOCK_CYCLES + 20)
    rises = lock_rises(harness)
    checks.check("lock after 64 clean cycles", rises, "no lock")
    if rises:
        cycles = rises[0] / harness.logic_period_s - released
        checks.within("cycles from window clear to lock", cycles, LOCK_CYCLES, LOCK_CYCLES + SYNC_SLACK)
    flags = await status(harness)
    checks.equal("lost_lock", flags["lost_lock"], 0)
    checks.equal("cal_fail", flags["cal_fail"], 0)


@case
async def loss_of_lock(dut, checks):
    """Four out-of-window cycles clear lock and set sticky lost_lock; three do not."""
    harness = await locked_harness(dut, checks, ctrl=ENABLE | TRACK_ENABLE)
    await harness.run(100)

    start = harness.sync
    harness.override = lambda index, bits: 0 if start <= index < start + 3 else bits
    await harness.run(20)
    flags = await status(harness)
    checks.equal("lock holds after 3 cycles out", flags["lock"], 1)
    checks.equal("lost_lock clear after 3 cycles out", flags["lost_lock"], 0)

    start = harness.sync
    harness.override = lambda index, bits: 0 if start <= index < start + 4 else bits
    await harness.run(20)
    flags = await status(harness)
    checks.equal("lock clears after 4 cycles out", flags["lock"], 0)
    checks.equal("lost_lock set", flags["lost_lock"], 1)
    harness.override = None

    await harness.run(300)
    flags = await status(harness)
    checks.equal("lost_lock sticky", flags["lost_lock"], 1)
    checks.equal("no search without auto_restart", first_change(harness, "force_mid", 1, start), None)
    await harness.write(REGISTERS["status"], LOST_LOCK)
    checks.equal("lost_lock clears on write", (await status(harness))["lost_lock"], 0)


@case
async def loss_of_lock_restarts(dut, checks):
    harness = await locked_harness(dut, checks)
    await harness.run(100)
    start = harness.sync
    harness.override = lambda index, bits: 0 if start <= index < start + 4 else bits
    await harness.run(20)
    harness.override = None
    again = first_change(harness, "force_mid", 1, start)
    checks.within("search again with auto_restart", None if again is None else again - start, 4, 4 + SYNC_SLACK)
    checks.equal("state settle", await harness.read(REGISTERS["state"]), STATES["settle"])
    await harness.run(harness.cycles(20e-6))
    flags = await status(harness)
    checks.equal("locks again", flags["lock"], 1)
    checks.equal("lost_lock stays set", flags["lost_lock"], 1)
