"""Cases that fail on purpose, for the logic bench's own tests."""

from haytank.logic_bench import case


@case
async def failing_check(dut, checks):
    checks.check("passes", True)
    checks.equal("fails", 1, 2)


@case
async def crashing_case(dut, checks):
    checks.check("passes before the crash", True)
    raise RuntimeError("deliberate crash")


async def not_a_case(dut):
    return None
