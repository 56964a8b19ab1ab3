"""ngspice runs, figures and netlist reading for the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from haytank import measure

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


class NetlistError(ValueError):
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


class Pipe:
    """One ngspice process that loads a deck once and then takes commands a batch at a time.

    A bench can pick its next runs from the last ones' results without
    paying for the netlist and models again. The deck must hold no control
    block. Any ngspice error in a batch raises, and the whole log is written
    to NAME.log when the pipe closes.
    """

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        if re.search(r"(?im)^\s*\.control\b", deck):
            raise SimulationError("a pipe deck takes its commands from the bench, not from a control block")
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = []
        self.batches = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.path.name], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )
        self.send([])

    def send(self, commands):
        """Run the commands and return their part of the log."""
        self.batches += 1
        marker = f"@@ batch {self.batches} done @@"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            self._fail(f"ngspice stopped taking commands: {error}")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self._fail("ngspice ended in the middle of a batch")
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.append(text)
        match = FATAL.search(text)
        if match:
            self._fail(f"ngspice failed: {text[max(0, match.start() - 200):match.end() + 200].strip()}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            self.log.append(self.process.stdout.read())
        code = self.process.wait()
        (self.folder / f"{self.path.stem}.log").write_text("".join(self.log))
        if code != 0:
            raise SimulationError(f"ngspice exited {code} on {self.path}")

    def _fail(self, message):
        self.process.kill()
        self.process.wait()
        (self.folder / f"{self.path.stem}.log").write_text("".join(self.log))
        raise SimulationError(f"{message} ({self.path})")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        elif self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        return False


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


def print_figures(figures):
    """Add the CPU time so far and print every figure as a `name = value` line."""
    figures["cpu_min"] = cpu_minutes()
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# Netlist reading

def logical_lines(text, source=None):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{_line(source, number)}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return [(number, line) for number, line in lines]


def subcircuit(text, name, source=None):
    """Logical lines between .subckt NAME and its .ends, which must appear exactly once."""
    found = []
    body = None
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise NetlistError(f"{_line(source, number)}: .subckt inside a subcircuit")
            if len(words) > 1 and words[1].lower() == name.lower():
                body = []
        elif keyword == ".ends":
            if body is not None:
                found.append(body)
                body = None
        elif body is not None:
            body.append((number, line))

    prefix = f"{source}: " if source else ""
    if body is not None:
        raise NetlistError(f"{prefix}subcircuit {name} has no .ends")
    if len(found) != 1:
        raise NetlistError(f"{prefix}subcircuit {name} found {len(found)} times, not once")
    return found[0]


def _line(source, number):
    return f"{source} line {number}" if source else f"line {number}"
