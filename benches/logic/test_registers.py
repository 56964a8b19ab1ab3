"""Register port: reset values, every register written and read, read-only and unused addresses."""

from haytank.logic_bench import (
    AUTO_RESTART, CTRL_RESET, ENABLE, REGISTERS, STATES, TRACK_ENABLE, case, closed_harness, plant_data,
    settle_reset, value_at,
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
    checks.equal("ctrl upper bits read 0", await read(REGISTERS["ctrl"]), CTRL_RESET)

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
