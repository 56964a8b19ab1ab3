from pathlib import Path

import pytest

from haytank.reset_test import ResetTestError, parse, run, simulate

CASES = Path(__file__).parent / "cases"


def test_counts_read_back():
    text = "power-up: 2 unknown output bits\nreset_unknowns = 7\nreset_checks = 3\n"
    assert parse(text) == (7, 3)
    assert parse("reset_checks = 3\nreset_unknowns = 0\n") == (0, 3)


@pytest.mark.parametrize("text", [
    "reset_checks = 3\n",
    "reset_unknowns = 0\n",
    "",
    "reset_unknowns = x\nreset_checks = 3\n",
    "reset_unknowns = -1\nreset_checks = 3\n",
    "reset_unknowns = 1.5\nreset_checks = 3\n",
    "reset_unknowns =\nreset_checks = 3\n",
    "reset_unknowns = 0\nreset_unknowns = 4\nreset_checks = 3\n",
    "reset_unknowns = 0\nreset_checks = 0\n",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(ResetTestError):
        parse(text)


def test_compile_error_fails(tmp_path):
    with pytest.raises(ResetTestError, match="iverilog"):
        simulate(tmp_path, [CASES / "reset_broken.sv"])


def test_fatal_stop_fails(tmp_path):
    with pytest.raises(ResetTestError, match="vvp"):
        simulate(tmp_path, [CASES / "reset_fatal.sv"])


def test_logic_resets_cleanly(tmp_path):
    assert run(tmp_path) == (0, 3)
