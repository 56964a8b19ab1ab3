"""Reference watchdog: a stopped reference after lock (DR-7)."""

from haytank.logic_bench import (
    LOST_LOCK, REF_LOST, REGISTERS, case, closed_harness, plant_data, run_until, status,
)

COUNT_PERIOD_S = 16e-9


@case
async def reference_stopped(dut, checks):
    harness = await closed_harness(dut, plant_data("typical"))
    await run_until(harness, lambda: harness.lock, harness.cycles(40e-6))
    checks.check("locked before the stop", harness.lock)
    await harness.run(200)
    before = harness.plant.vctrl
    stop_s = harness.time_s()
    harness.stop_reference()
    await harness.coast(1e-6)
    held = harness.plant.vctrl
    await harness.coast(1e-6)

    falls = [entry[0] for entry in harness.history if entry[0] > stop_s and entry[4] == 0]
    checks.equal("pump_en low", harness.history[-1][4], 0)
    checks.within("ns from the last clk_logic edge to pump_en low", (falls[0] - stop_s) * 1e9 if falls else None,
                  8 * COUNT_PERIOD_S * 1e9, 12 * COUNT_PERIOD_S * 1e9)
    flags = await status(harness)
    checks.equal("lock cleared", flags["lock"], 0)
    checks.equal("ref_lost set", flags["ref_lost"], 1)
    checks.equal("lost_lock set", flags["lost_lock"], 1)
    # DN stays latched by fb edges until the watchdog acts, so vctrl moves before it holds
    checks.check("vctrl holds once pump_en clears", abs(harness.plant.vctrl - held) < 1e-3,
                 f"{held:.4f} V at 1 us, {harness.plant.vctrl:.4f} V at 2 us, {before:.4f} V before the stop")

    # both sticky bits clear on write once the reference is back
    await harness.resume_reference()
    await harness.run(20)
    checks.equal("ref_lost sticky after the reference returns", (await status(harness))["ref_lost"], 1)
    await harness.write(REGISTERS["status"], REF_LOST)
    flags = await status(harness)
    checks.equal("ref_lost clears on write", flags["ref_lost"], 0)
    checks.equal("lost_lock left set", flags["lost_lock"], 1)
    await harness.write(REGISTERS["status"], LOST_LOCK)
    checks.equal("lost_lock clears on write", (await status(harness))["lost_lock"], 0)
