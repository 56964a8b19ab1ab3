"""CPU time of the fixed reference deck, run once on every core at once: the unit of the run-time budget."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cpu_reference.sp"

# typical models, included as signoff's own header does, without the kit's .lib call
MODEL_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "rescap/res_typical__cap_typical.spice",
)
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")

# The ring's period at typical, with room for another ngspice build
PERIOD_RANGE = (5e-9, 10e-9)
PERIOD = re.compile(r"^period\s*=\s*(\S+)", re.M)


class ReferenceError(RuntimeError):
    pass


def models(pdk_root):
    """Model lines for the typical corner of the kit under pdk_root."""
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in MODEL_FILES if not (combined / name).is_file()]
    if missing:
        raise ReferenceError(f"the kit under {pdk_root} lacks {', '.join(missing)}")
    lines = [f".param {switch}" for switch in SWITCHES]
    lines += [f".include {combined / name}" for name in MODEL_FILES]
    return "\n".join(lines) + "\n"


def period(log):
    """The ring's period in s from the ngspice log, which proves that the run was whole."""
    found = PERIOD.findall(log)
    if len(found) != 1:
        raise ReferenceError(f"the log holds {len(found)} period lines, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise ReferenceError(f"garbled period: {found[0]}") from error
    if not PERIOD_RANGE[0] <= value <= PERIOD_RANGE[1]:
        raise ReferenceError(f"period {value:.4g} s lies outside {PERIOD_RANGE}, so the deck did not run as committed")
    return value


def start(pdk_root, folder, deck=DECK, ngspice="ngspice"):
    """One ngspice run of the deck in folder, one thread, not waited for."""
    if shutil.which(ngspice) is None:
        raise ReferenceError(f"{ngspice} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(models(pdk_root))
    shutil.copy(deck, folder / "cpu_reference.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen([ngspice, "-b", "cpu_reference.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(process, folder):
    """(CPU seconds, period) of a started run, from the usage of its own process.

    The Popen object is held until its child is reaped here, since the
    subprocess module reaps the children of dropped objects by itself.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (Path(folder) / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise ReferenceError(f"ngspice exited {process.returncode}: {log.strip()[-300:]}")
    return usage.ru_utime + usage.ru_stime, period(log)


def copies(pdk_root, count, deck=DECK, ngspice="ngspice"):
    """(CPU seconds, period) or the error of each of count runs started together."""
    results = [None] * count
    with tempfile.TemporaryDirectory() as folder:
        runs = []
        for index in range(count):
            place = Path(folder) / f"copy{index + 1}"
            try:
                runs.append((index, start(pdk_root, place, deck, ngspice), place))
            except (ReferenceError, OSError) as error:
                results[index] = ReferenceError(str(error))
        for index, process, place in runs:
            try:
                results[index] = finish(process, place)
            except (ReferenceError, OSError) as error:
                results[index] = ReferenceError(str(error))
    return results


def cores():
    """Cores this process may run on, which is what a pinned CI run uses."""
    return len(os.sched_getaffinity(0))


def report(results):
    """Lines of the reference file: the core count and one line a copy."""
    lines = [f"cores = {len(results)}"]
    for number, result in enumerate(results, 1):
        if isinstance(result, Exception):
            lines.append(f"copy {number} failed: {result}")
        else:
            lines.append(f"copy {number} reference_cpu_s = {result[0]:.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, help="also write the figures to this file")
    parser.add_argument("--copies", type=int, default=None, help="runs at once (default: one a core this process may use)")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    count = args.copies or cores()
    if not pdk_root:
        results = [ReferenceError("PDK_ROOT is not set")] * count
    else:
        try:
            models(pdk_root)
            results = copies(pdk_root, count)
        except ReferenceError as error:
            results = [error] * count
    text = report(results)
    print(text, end="")
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
    failed = [result for result in results if isinstance(result, Exception)]
    for error in failed:
        print(f"reference_cpu: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
