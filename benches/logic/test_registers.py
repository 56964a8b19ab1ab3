"""Register port: reset values, every register written and read, read-only and unused addresses, half_enable."""

from haytank.logic_bench import (
    AUTO_RESTART, CTRL_RESET, ENABLE, FORCE_CODES, HALF_ENABLE, REGISTERS, STATES, TRACK_ENABLE, case, changes,
    closed_harness, half_en, plant_data, run_until, settle_reset, status, value_at,
)


@case
async def register_port(dut, checks):
    harness = await closed_harness(dut, plant_data("typical"))
    await settle_reset(harness)
    read, write = harness.read, harness.write

    # reset values
    checks.equal("ctrl after reset", await read(REGISTERS["ctrl"]), CTRL_RESET)
    checks.equal("coarse_force after reset", await read(REGISTERS["coarse_force"]), 4)
    checks.equal("fine_force after reset", await read(REGISTERS["fine_force"]), 8)
    checks.equal("status after reset", await read(REGISTERS["status"]), 0)
    checks.equal("coarse after reset", await read(REGISTERS["coarse"]), 4)
    checks.equal("fine after reset", await read(REGISTERS["fine"]), 8)
    checks.equal("count after reset", await read(REGISTERS["count"]), 0)
    checks.equal("state settles after reset", await read(REGISTERS["state"]), STATES["settle"])
    for address in range(8, 16):
        checks.equal(f"unused address {address} reads 0", await read(address), 0)

    # read and write
    for value, expected in ((3, 3), (0xFD, 5), (0, 0), (7, 7)):
        await write(REGISTERS["coarse_force"], value)
        checks.equal(f"coarse_force after writing {value:#04x}", await read(REGISTERS["coarse_force"]), expected)
    for value, expected in ((12, 12), (16, 16), (17, 16), (0x1F, 16), (0xE3, 16), (0, 0), (8, 8)):
        await write(REGISTERS["fine_force"], value)
        checks.equal(f"fine_force after writing {value:#04x}", await read(REGISTERS["fine_force"]), expected)
    await write(REGISTERS["ctrl"], 0xF7)
    checks.equal("ctrl upper bits read 0", await read(REGISTERS["ctrl"]), CTRL_RESET | HALF_ENABLE)

    # read-only and unused addresses ignore writes
    before = [await read(address) for address in range(8)]
    for address, value in ((REGISTERS["coarse"], 0x55), (REGISTERS["fine"], 0x03), (REGISTERS["count"], 0x12),
                           (REGISTERS["state"], 0x03), (REGISTERS["status"], 0xF9)):
        await write(address, value)
    for address in range(8, 16):
        await write(address, 0xFF)
    after = [await read(address) for address in range(8)]
    for address, name in enumerate(REGISTERS):
        if name not in ("count", "state", "coarse"):
            checks.equal(f"{name} unchanged by writes elsewhere", after[address], before[address])
    checks.equal("coarse_force unchanged", after[REGISTERS["coarse_force"]], 7)

    # enable low holds the sequencer idle
    await write(REGISTERS["ctrl"], AUTO_RESTART | TRACK_ENABLE)
    checks.equal("ctrl reads back", await read(REGISTERS["ctrl"]), AUTO_RESTART | TRACK_ENABLE)
    await harness.run(8)
    checks.equal("state idle with enable low", await read(REGISTERS["state"]), STATES["idle"])
    checks.equal("force_mid high with enable low", value_at(harness, "force_mid", harness.sync), 1)
    checks.equal("pump off with enable low", value_at(harness, "pump_en", harness.sync), 0)
    await write(REGISTERS["ctrl"], ENABLE | AUTO_RESTART | TRACK_ENABLE)
    await harness.run(8)
    checks.equal("state settle once enabled", await read(REGISTERS["state"]), STATES["settle"])


@case
async def half_enable_bit(dut, checks):
    harness = await closed_harness(dut, plant_data("typical"))
    await settle_reset(harness)
    read, write = harness.read, harness.write
    ctrl = REGISTERS["ctrl"]

    # reset value
    checks.equal("half_enable after reset", await read(ctrl) & HALF_ENABLE, 0)
    checks.equal("half_en low after reset", half_en(harness), 0)

    # toggled in lock
    await run_until(harness, lambda: harness.lock, harness.cycles(40e-6))
    checks.check("locked before half_enable is written", harness.lock)
    locked_at = harness.sync
    coarse = await read(REGISTERS["coarse"])
    for toggle, value in enumerate((1, 0, 1, 0), 1):
        word = CTRL_RESET | (HALF_ENABLE if value else 0)
        await write(ctrl, word)
        checks.equal(f"toggle {toggle}: ctrl reads {word:#04x}", await read(ctrl), word)
        checks.equal(f"toggle {toggle}: half_en {value}", half_en(harness), value)
        await harness.run(32)
        checks.equal(f"toggle {toggle}: half_en still {value} 32 cycles later", half_en(harness), value)
    checks.equal("lock held while half_enable toggled", [value for _, value in harness.lock_events], [1])
    checks.equal("state track after the toggles", await read(REGISTERS["state"]), STATES["track"])
    checks.equal("coarse unchanged by the toggles", await read(REGISTERS["coarse"]), coarse)
    checks.equal("lost_lock clear after the toggles", (await status(harness))["lost_lock"], 0)
    checks.equal("pump_en and force_mid steady", [(at, field) for field in ("pump_en", "force_mid")
                                                  for at, _ in changes(harness, field) if at > locked_at], [])

    # other ctrl bits written with half_enable held, each bit alone
    for held in (HALF_ENABLE, 0):
        for bit in (ENABLE, AUTO_RESTART, TRACK_ENABLE, FORCE_CODES):
            await write(ctrl, held | bit)
            checks.equal(f"ctrl reads {held | bit:#04x} after writing it", await read(ctrl), held | bit)
            checks.equal(f"half_en {held >> 4} after writing {held | bit:#04x}", half_en(harness), held >> 4)

    # half_enable written with the other bits held
    for others in (ENABLE | AUTO_RESTART | TRACK_ENABLE | FORCE_CODES, ENABLE | TRACK_ENABLE,
                   AUTO_RESTART | FORCE_CODES, 0):
        for word in (others | HALF_ENABLE, others):
            await write(ctrl, word)
            checks.equal(f"ctrl reads {word:#04x} after writing it", await read(ctrl), word)
            checks.equal(f"half_en {int(bool(word & HALF_ENABLE))} after writing {word:#04x}", half_en(harness),
                         int(bool(word & HALF_ENABLE)))

    # bit 4 written to every other address
    for held in (HALF_ENABLE, 0):
        await write(ctrl, CTRL_RESET | held)
        moved = []
        for address in range(1, 16):
            await write(address, HALF_ENABLE ^ held)
            if half_en(harness) != held >> 4 or await read(ctrl) != CTRL_RESET | held:
                moved.append(address)
        checks.equal(f"half_enable {held >> 4} kept through writes to addresses 1 to 15", moved, [])
