"""Reset test of the control logic in Icarus."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RTL = ROOT / "rtl"
TOP = "reset_tb"

# A simulator that hangs is a failure, never a pass. The whole run takes well under a second.
TIME_LIMIT_S = 120

FIGURES = ("reset_unknowns", "reset_checks")


class ResetTestError(RuntimeError):
    pass


def parse(text):
    """Read (unknowns, checks) from the testbench's output."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(reset_\w+)\s*=\s*(\S*)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise ResetTestError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ResetTestError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ResetTestError(f"no {', '.join(missing)} line in the testbench output")
    if values["reset_checks"] == 0:
        raise ResetTestError("the testbench made no check")
    return values["reset_unknowns"], values["reset_checks"]


def simulate(folder, sources, top=TOP):
    """Compile the sources with iverilog in folder, run them with vvp and return the output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=TIME_LIMIT_S,
    )
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr}")
    ran = subprocess.run(
        ["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S,
    )
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def run(folder):
    """Run the reset test in folder and return (unknowns, checks)."""
    sources = [BENCH, *sorted(RTL.glob("*.sv"))]
    return parse(simulate(folder, sources))


if __name__ == "__main__":
    try:
        unknowns, checks = run(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "reset_test")
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_checks = {checks}")
