"""CPU time of the fixed reference deck, the unit of the run-time budget."""

import argparse
import os
import re
import resource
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


def run(pdk_root, deck=DECK, ngspice="ngspice"):
    """(CPU seconds, period) of one ngspice run of the deck, one thread."""
    if shutil.which(ngspice) is None:
        raise ReferenceError(f"{ngspice} is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "models.spice").write_text(models(pdk_root))
        shutil.copy(deck, folder / "cpu_reference.sp")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run([ngspice, "-b", "cpu_reference.sp"], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise ReferenceError(f"ngspice exited {result.returncode}: {result.stderr.strip()[-300:]}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return seconds, period(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, help="also write the figure to this file")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise ReferenceError("PDK_ROOT is not set")
        seconds, ring = run(pdk_root)
    except ReferenceError as error:
        print(f"reference_cpu: {error}", file=sys.stderr)
        return 1
    line = f"reference_cpu_s = {seconds:.2f}"
    print(f"{line} (ring period {ring * 1e9:.3f} ns)")
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(line + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
