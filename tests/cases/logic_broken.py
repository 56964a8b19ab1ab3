"""A bench module that cannot be imported, for the logic bench's own tests."""

from haytank.logic_bench import case

raise ImportError("deliberate import failure")


@case
async def never_runs(dut, checks):
    checks.check("unreachable", True)
