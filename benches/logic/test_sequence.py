"""Start-up sequence of the control logic around the plant: settle, search, close, acquire and lock."""

from haytank import closed_loop
from haytank.logic_bench import (
    ACQUIRE_CYCLES, AUTO_RESTART, ENABLE, LOCK_LIMIT_S, REGISTERS, SEARCH_WINDOWS, SETTLE_CYCLES, STATES, SYNC_SLACK,
    TRACK_ENABLE, WINDOW_CYCLES, band_off_candidates, case, changes, closed_harness, counted_plant, first_change,
    lock_rises, nominal_target, plant_data, settle_reset, status, thermometer, timeout_target, unreachable_targets,
    value_at, window_clear_before,
)

CLOSE_CYCLES = SETTLE_CYCLES + SEARCH_WINDOWS * WINDOW_CYCLES


def nearest_bands(data, target):
    tuning = closed_loop.plant_model.Tuning(data)
    tuning.set_temperature(float(data["corner_temp"]))
    middle = float(data["force_mid_v"])
    ranked = sorted(range(8), key=lambda code: abs(tuning.band(code, middle) - target))
    return set(ranked[:2])


async def cold_start(dut, checks, corner):
    data = plant_data(corner)
    target = nominal_target(data)
    harness = await closed_harness(dut, data)
    release = harness.sync
    await harness.run(harness.cycles(40e-6))

    # settle with the preset codes
    settle_end = release + SETTLE_CYCLES
    checks.equal("coarse preset during settle", value_at(harness, "coarse", settle_end), 4)
    checks.equal("fine preset during settle", value_at(harness, "fine", settle_end), 8)
    checks.equal("force_mid high during settle", value_at(harness, "force_mid", settle_end), 1)
    checks.equal("pump off during settle", value_at(harness, "pump_en", settle_end), 0)

    # search windows, then close
    close = first_change(harness, "pump_en", 1, release)
    checks.within("cycles from reset release to close", None if close is None else close - release,
                  CLOSE_CYCLES, CLOSE_CYCLES + SYNC_SLACK)
    checks.equal("force_mid low at close", value_at(harness, "force_mid", close or 0), 0)
    trials = [at - release for at, _ in changes(harness, "coarse") if release < at < (close or 0)]
    checks.check("coarse trials move only at window ends",
                 all((at - SETTLE_CYCLES) % WINDOW_CYCLES <= SYNC_SLACK for at in trials), f"trial changes at {trials}")
    kept = value_at(harness, "coarse", close or 0)
    checks.check("kept band is one of the two nearest the target", kept in nearest_bands(data, target),
                 f"kept {kept}, nearest {sorted(nearest_bands(data, target))}")

    # lock
    rises = lock_rises(harness)
    checks.equal("lock asserted once and never cleared", [value for _, value in harness.lock_events], [1])
    if rises:
        checks.within("lock time (us)", (rises[-1] - harness.reset_release_s) * 1e6, 0, LOCK_LIMIT_S * 1e6)
        checks.check("lock asserted only after a clean window (SR-3)", window_clear_before(harness, rises[0]),
                     f"inputs {harness.input_history[-6:]}")
    flags = await status(harness)
    checks.equal("cal_done", flags["cal_done"], 1)
    checks.equal("cal_fail", flags["cal_fail"], 0)
    checks.equal("lost_lock", flags["lost_lock"], 0)
    checks.equal("state track", await harness.read(REGISTERS["state"]), STATES["track"])
    checks.within("last window count", await harness.read(REGISTERS["count"]), 124, 132)
    checks.check("fine is a thermometer code throughout", all(thermometer(entry[2]) for entry in harness.history))
    checks.equal("outputs known after reset", harness.unknown_controls, 0)


@case
async def cold_start_typical(dut, checks):
    await cold_start(dut, checks, "typical")


@case
async def cold_start_slow(dut, checks):
    await cold_start(dut, checks, "slow")


@case
async def cold_start_fast(dut, checks):
    await cold_start(dut, checks, "fast")


@case
async def search_order_and_tie(dut, checks):
    """Counts 129, 125 and 127 on trials 4, 6 and 5, then 129 again on 4: the tie goes to the lower code."""
    target = 4.0e9
    counts = [137.01, 135.01, 133.01, 131.01, 129.01, 127.01, 125.01, 123.01]
    harness = await closed_harness(dut, counted_plant(plant_data("typical"), counts, target), target)
    release = harness.sync
    await harness.run(CLOSE_CYCLES + SYNC_SLACK + 2)
    close = first_change(harness, "pump_en", 1, release)
    trials = [code for at, code in changes(harness, "coarse") if at <= (close or 0)]
    checks.equal("trial codes", trials, [4, 6, 5, 4])
    checks.equal("kept band on a tie", value_at(harness, "coarse", harness.sync), 4)
    checks.equal("last window count", await harness.read(REGISTERS["count"]), 129)
    checks.equal("cal_fail", (await status(harness))["cal_fail"], 0)


@case
async def search_band_off(dut, checks):
    """The search keeps a band whose vctrl leaves the window, and the correction runs during acquire (DR-6, LR-3)."""
    data, candidates = band_off_candidates(plant_data("typical"))
    checks.check("plant has band-off targets", candidates, "none found")
    found = None
    for target, kept, corrected in candidates:
        harness = await closed_harness(dut, data, target)
        release = harness.sync
        await harness.run(closed_loop.COLD_START_RUN_S / harness.logic_period_s)
        close = first_change(harness, "pump_en", 1, release)
        if close is not None and value_at(harness, "coarse", close) == kept:
            found = (harness, release, close, kept, corrected, target)
            break
    if not checks.check("a search ended a band off", found, f"tried {len(candidates)} targets"):
        return
    harness, release, close, kept, corrected, target = found
    moves = [(at, code) for at, code in changes(harness, "coarse") if at > close]
    checks.equal("one coarse correction after close", [code for _, code in moves], [corrected])
    if moves:
        checks.check("correction at least 40 cycles into acquire", moves[0][0] - close >= 32 + 8,
                     f"{moves[0][0] - close} cycles")
        rises = lock_rises(harness)
        checks.check("lock only after the correction (SR-3)",
                     rises and rises[0] / harness.logic_period_s > moves[0][0], f"lock at {rises}, move {moves[0][0]}")
    flags = await status(harness)
    checks.equal("locked", flags["lock"], 1)
    checks.equal("cal_fail", flags["cal_fail"], 0)
    checks.equal("lost_lock", flags["lost_lock"], 0)
    rises = lock_rises(harness)
    if rises:
        checks.within("lock time with the correction (us)", (rises[-1] - harness.reset_release_s) * 1e6, 0,
                      LOCK_LIMIT_S * 1e6)


async def unreachable(dut, checks, which):
    data = plant_data("typical")
    above, below = unreachable_targets(data)
    harness = await closed_harness(dut, data, above if which == "above" else below)
    release = harness.sync
    await harness.run(CLOSE_CYCLES + SYNC_SLACK + 2)
    close = first_change(harness, "pump_en", 1, release)
    checks.check("loop closes after the search", close is not None)
    flags = await status(harness)
    checks.equal("cal_fail after the search", flags["cal_fail"], 1)
    checks.equal("cal_done after the search", flags["cal_done"], 1)
    checks.equal("kept band", value_at(harness, "coarse", harness.sync), 0 if which == "above" else 7)
    checks.equal("force_mid low after close", value_at(harness, "force_mid", harness.sync), 0)

    # auto_restart searches again after the acquire time-out
    await harness.run(ACQUIRE_CYCLES + 64)
    again = first_change(harness, "force_mid", 1, close or release)
    checks.within("cycles from close to the next search", None if again is None else again - close,
                  ACQUIRE_CYCLES, ACQUIRE_CYCLES + SYNC_SLACK)
    checks.equal("never locked", lock_rises(harness), [])


@case
async def unreachable_above_band_0(dut, checks):
    await unreachable(dut, checks, "above")


@case
async def unreachable_below_band_7(dut, checks):
    await unreachable(dut, checks, "below")


@case
async def unreachable_without_restart(dut, checks):
    data = plant_data("typical")
    harness = await closed_harness(dut, data, unreachable_targets(data)[0])
    await settle_reset(harness)
    await harness.write(REGISTERS["ctrl"], ENABLE | TRACK_ENABLE)
    release = harness.sync
    await harness.run(CLOSE_CYCLES + ACQUIRE_CYCLES + 1000)
    close = first_change(harness, "pump_en", 1, release)
    checks.check("loop closes", close is not None)
    checks.equal("no second search", first_change(harness, "force_mid", 1, close or release), None)
    flags = await status(harness)
    checks.equal("cal_fail", flags["cal_fail"], 1)
    checks.equal("pump stays on", value_at(harness, "pump_en", harness.sync), 1)


@case
async def acquire_time_out(dut, checks):
    """Counts within 4 of 128 but no vctrl reaches the target: acquire times out after 512 cycles (DR-8)."""
    data = plant_data("typical")
    harness = await closed_harness(dut, data, timeout_target(data))
    release = harness.sync
    await harness.run(CLOSE_CYCLES + SYNC_SLACK + 2)
    close = first_change(harness, "pump_en", 1, release)
    flags = await status(harness)
    checks.equal("cal_fail clear at close", flags["cal_fail"], 0)
    checks.equal("kept band", value_at(harness, "coarse", harness.sync), 7)

    set_at = None
    while harness.sync - (close or release) < ACQUIRE_CYCLES + 64:
        await harness.run(2)
        if (await status(harness))["cal_fail"]:
            set_at = harness.sync
            break
    checks.within("cycles from close to cal_fail", None if set_at is None else set_at - close,
                  ACQUIRE_CYCLES, ACQUIRE_CYCLES + SYNC_SLACK)
    await harness.run(16)
    again = first_change(harness, "force_mid", 1, close or release)
    checks.check("search again with auto_restart", again is not None and again <= (set_at or 0) + 2,
                 f"force_mid at {again}, cal_fail at {set_at}")
    checks.equal("never locked", lock_rises(harness), [])


@case
async def enable_low_holds_idle(dut, checks):
    data = plant_data("typical")
    harness = await closed_harness(dut, data)
    await settle_reset(harness)
    await harness.write(REGISTERS["ctrl"], AUTO_RESTART | TRACK_ENABLE)
    await harness.run(2000)
    checks.equal("state idle", await harness.read(REGISTERS["state"]), STATES["idle"])
    checks.equal("force_mid high", value_at(harness, "force_mid", harness.sync), 1)
    checks.equal("pump off", value_at(harness, "pump_en", harness.sync), 0)
    checks.equal("never locked", lock_rises(harness), [])
    await harness.write(REGISTERS["ctrl"], ENABLE | AUTO_RESTART | TRACK_ENABLE)
    start = harness.sync
    await harness.run(harness.cycles(30e-6))
    checks.check("locks once enabled", lock_rises(harness), "no lock")
