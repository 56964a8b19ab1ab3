"""ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# gmin and source stepping print warnings on the way to a good operating
# point, so only a final failure counts
FATAL = re.compile(
    r"(?im)^\s*error(?![\w\s]*=)|timestep too small|simulation\(s\) aborted|could not find a valid modelname"
    r"|unknown subckt|no such vector|source stepping failed"
)


class SimulationError(RuntimeError):
    pass


def signoff_inputs():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set; run the bench through signoff")
        paths.append(Path(value))
    header, netlist, folder = paths
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def corner():
    """Corner name, supply and temperature of this run."""
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"corner variables missing or garbled: {error}") from error


def run(deck, folder, name):
    """Run one deck in batch mode and return its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    process = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {path}")
    match = FATAL.search(log)
    if match:
        line = log[max(0, match.start() - 200):match.end() + 200]
        raise SimulationError(f"ngspice failed on {path}: {line.strip()}")
    return log


def figures(log):
    """Values printed as 'name = number' in a log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def cpu_minutes():
    """CPU time of this process and its finished children, in minutes."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60
