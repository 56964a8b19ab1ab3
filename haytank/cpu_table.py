"""CPU of a whole CI run by budget line, in units of the reference deck run on every core in the same CI run."""

import argparse
import re
import sys
from pathlib import Path

# Budget lines: (name, budget in reference units, (configuration, bench) pairs).
# A pair with bench None is the whole configuration's own time.
LINES = (
    ("loop", 24.0, (("haytank", "loop"),)),
    ("model and nominal", 12.5, (("haytank", "model"), ("haytank", "nominal"))),
    ("vco", 9.0, (("haytank", "vco"),)),
    ("pump", 4.5, (("haytank", "pump"),)),
    ("divider, both configurations", 6.5, (("haytank", "divider"), ("divider", None))),
    ("buffer, pump_dc, window, lockflop, lockwindow", 5.5,
     tuple(("haytank", bench) for bench in ("buffer", "pump_dc", "window", "lockflop", "lockwindow"))),
    ("logic and flow", 3.5, (("haytank", "logic"), ("haytank", "flow"))),
)
FAULTS_BUDGET = 1.5
REST_BUDGET = 0.5
WHOLE_BUDGET = 70.0

COMMAND_CPU = re.compile(r"^cpu_min = (\S+)\s*$", re.M)
DECK_CPU = re.compile(r"^cpu_s = (\S+)\s*$", re.M)
CORES = re.compile(r"^cores = (\S+)\s*$", re.M)
COPY = re.compile(r"^copy (\d+) (?:reference_cpu_s = (\S+)|failed: (.*))\s*$", re.M)
CONFIG_TIME = re.compile(r"^\S+: (\S+) s wall, (\S+) s user, (\S+) s sys\s*$", re.M)
SHELL_TIMES = re.compile(r"^(\d+)m([\d.]+)s (\d+)m([\d.]+)s\s*$", re.M)


class TableError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise TableError(f"garbled {what}: {text!r}") from error
    if value < 0:
        raise TableError(f"negative {what}: {value}")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path} cannot be read: {error}") from error


class Reference:
    """The copies of the reference deck run before and after sign-off."""

    def __init__(self, logs):
        self.cores = []
        self.copies = []
        for name in ("reference_before.txt", "reference_after.txt"):
            text = read(Path(logs) / name)
            found = CORES.findall(text)
            if len(found) != 1:
                raise TableError(f"{name} holds {len(found)} core lines, not one")
            cores = number(found[0], f"{name} core count")
            if cores < 1 or cores != int(cores):
                raise TableError(f"{name} gives {found[0]} cores")
            cores = int(cores)
            lines = COPY.findall(text)
            listed = [line for line in text.splitlines() if line.startswith("copy ")]
            if len(lines) != len(listed):
                raise TableError(f"{name} holds a copy line that cannot be read")
            if sorted(int(index) for index, _, _ in lines) != list(range(1, cores + 1)):
                raise TableError(f"{name} holds {len(lines)} copies for {cores} cores")
            for index, seconds, failure in lines:
                if failure:
                    raise TableError(f"{name}: copy {index} failed: {failure}")
                value = number(seconds, f"{name} copy {index}")
                if value <= 0:
                    raise TableError(f"{name}: copy {index} took no CPU time")
                self.copies.append(value)
            self.cores.append(cores)
        if self.cores[0] != self.cores[1]:
            raise TableError(f"the runs before and after sign-off used {self.cores[0]} and {self.cores[1]} cores")

    @property
    def unit(self):
        """Mean CPU seconds of every copy."""
        return sum(self.copies) / len(self.copies)

    @property
    def spread(self):
        """Largest less smallest copy, as a fraction of the unit."""
        return (max(self.copies) - min(self.copies)) / self.unit

    @property
    def total(self):
        """CPU seconds of every copy, which CI spent on the unit alone."""
        return sum(self.copies)


def run_seconds(log):
    """CPU seconds that one bench run printed: cpu_min of a command, cpu_s of a deck."""
    text = read(log)
    pattern, scale = (COMMAND_CPU, 60.0) if log.name == "command.log" else (DECK_CPU, 1.0)
    found = pattern.findall(text)
    if not found:
        raise TableError(f"{log} prints no CPU time")
    # a command prints its running total last
    return number(found[-1], str(log)) * scale


def bench_seconds(signoff, config, bench):
    """CPU seconds of every run of one bench of one configuration's sign-off."""
    folder = Path(signoff) / config / "spec" / bench
    logs = sorted(folder.rglob("command.log")) + sorted(folder.rglob("run.log"))
    if not logs:
        raise TableError(f"{folder} holds no run of the bench")
    return sum(run_seconds(log) for log in logs)


def config_seconds(logs, config):
    """User plus system seconds of one configuration's whole sign-off run."""
    found = CONFIG_TIME.findall(read(Path(logs) / f"{config}.time"))
    if len(found) != 1:
        raise TableError(f"{config}.time holds {len(found)} time lines, not one")
    _, user, system = found[0]
    return number(user, f"{config} user time") + number(system, f"{config} system time")


def shell_seconds(logs):
    """Children's user plus system seconds from the shell's `times` at the end of CI."""
    found = SHELL_TIMES.findall(read(Path(logs) / "ci_times.txt"))
    if len(found) != 2:
        raise TableError(f"ci_times.txt holds {len(found)} time lines, not two")
    minutes_user, user, minutes_system, system = found[1]
    return 60 * (number(minutes_user, "minutes") + number(minutes_system, "minutes")) + number(
        user, "user time") + number(system, "system time")


def table(build):
    """Rows of (line, CPU seconds, reference units, budget) and the reference runs.

    The reference runs are a row of their own with no budget and stand
    outside the whole, which is what the rest of .ci/run cost.
    """
    logs = Path(build) / "logs"
    signoff = Path(build) / "signoff"
    reference = Reference(logs)
    rows = []
    benches_in = {"haytank": 0.0}
    configs = {name: config_seconds(logs, name) for name in ("haytank", "divider")}
    for name, budget, parts in LINES:
        seconds = 0.0
        for config, bench in parts:
            if bench is None:
                seconds += configs[config]
            else:
                part = bench_seconds(signoff, config, bench)
                seconds += part
                benches_in[config] = benches_in.get(config, 0.0) + part
        rows.append((name, seconds, budget))

    faults = configs["haytank"] - benches_in["haytank"]
    if faults < 0:
        raise TableError("the haytank benches printed more CPU than the whole configuration took")
    rows.append(("faults and the sign-off command's own work", faults, FAULTS_BUDGET))
    whole = shell_seconds(logs) - reference.total
    rest = whole - sum(configs.values())
    if rest < 0:
        raise TableError("the configurations and the reference runs took more CPU than the whole of CI")
    rows.append(("unit tests and set-up", rest, REST_BUDGET))
    rows.append(("whole of .ci/run, less the reference runs", whole, WHOLE_BUDGET))
    rows.append(("reference runs, apart from the whole", reference.total, None))
    unit = reference.unit
    return [(name, seconds, seconds / unit, budget) for name, seconds, budget in rows], reference


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="the build folder of the CI run")
    args = parser.parse_args(argv)
    try:
        rows, reference = table(args.build)
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(f"CPU by budget line, in units of the reference deck run on {reference.cores[0]} cores at once "
          f"before and after sign-off")
    print(f"unit {reference.unit:.1f} s, the mean of {len(reference.copies)} copies from "
          f"{min(reference.copies):.1f} to {max(reference.copies):.1f} s (spread {100 * reference.spread:.1f} %)")
    print(f"{'line':<48} {'CPU min':>8} {'units':>7} {'budget':>7}")
    for name, seconds, units, budget in rows:
        if budget is None:
            print(f"{name:<48} {seconds / 60:8.2f} {units:7.2f} {'':>7}")
            continue
        mark = "  over" if units > budget else ""
        print(f"{name:<48} {seconds / 60:8.2f} {units:7.2f} {budget:7.1f}{mark}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
