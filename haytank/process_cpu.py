"""CPU time of the ngspice process that runs a deck, printed from the deck's own control block."""

import os
import sys
from pathlib import Path

PROC = Path("/proc")

# Fields of /proc/PID/stat after the command name: state is the first, so the
# parent is the second, utime the twelfth and stime the thirteenth.
PARENT = 1
USER_TICKS = 11
SYSTEM_TICKS = 12


class ProcessError(RuntimeError):
    pass


def read_stat(pid, proc=PROC):
    """(command, parent, user plus system ticks) of one process."""
    path = Path(proc) / str(pid) / "stat"
    try:
        text = path.read_text()
    except OSError as error:
        raise ProcessError(f"{path} cannot be read: {error}") from error

    # The command name sits in parentheses and may itself hold spaces and parentheses
    opening, closing = text.find("("), text.rfind(")")
    if opening < 0 or closing < opening:
        raise ProcessError(f"{path} has no command name in parentheses")
    fields = text[closing + 1:].split()
    try:
        parent = int(fields[PARENT])
        ticks = int(fields[USER_TICKS]) + int(fields[SYSTEM_TICKS])
    except (IndexError, ValueError) as error:
        raise ProcessError(f"{path} is garbled: {error}") from error
    return text[opening + 1:closing], parent, ticks


def ancestor_seconds(name="ngspice", pid=None, proc=PROC, ticks_per_second=None):
    """CPU seconds of the nearest ancestor process called name."""
    if ticks_per_second is None:
        ticks_per_second = os.sysconf("SC_CLK_TCK")
    pid = os.getpid() if pid is None else pid
    seen = set()
    while pid > 1 and pid not in seen:
        seen.add(pid)
        command, parent, ticks = read_stat(pid, proc)
        if command == name:
            return ticks / ticks_per_second
        pid = parent
    raise ProcessError(f"no ancestor process is called {name}")


def main():
    try:
        seconds = ancestor_seconds()
    except ProcessError as error:
        print(f"process_cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
