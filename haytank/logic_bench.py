"""Self-checking logic bench: the control RTL closed around the plant in Icarus, and the reset test."""

import copy
import functools
import itertools
import json
import os
import sys
import traceback
from pathlib import Path

from haytank import closed_loop, plant as plant_model, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases"

STATES = {"idle": 0, "settle": 1, "search": 2, "close": 3, "acquire": 4, "track": 5}
REGISTERS = {"ctrl": 0, "coarse_force": 1, "fine_force": 2, "status": 3, "coarse": 4, "fine": 5, "count": 6, "state": 7}
CTRL_RESET = 0x07
ENABLE, AUTO_RESTART, TRACK_ENABLE, FORCE_CODES, HALF_ENABLE = 1, 2, 4, 8, 16
LOST_LOCK, REF_LOST = 2, 4

SETTLE_CYCLES = 64
WINDOW_CYCLES = 16 + 128
SEARCH_WINDOWS = 4
ACQUIRE_CYCLES = 512
INTERVAL_CYCLES = 1024
LOCK_CYCLES = 64
SYNC_SLACK = 4
RESET_RELEASE_CYCLES = 3
LOCK_LIMIT_S = 20e-6


# Checks

class Checks:
    """Named pass/fail checks of one case, saved as CASE.json in the run folder."""

    def __init__(self, case):
        self.case = case
        self.items = []

    def check(self, name, passed, detail=""):
        self.items.append({"name": name, "passed": bool(passed), "detail": str(detail)})
        return bool(passed)

    def equal(self, name, got, expected):
        return self.check(name, got == expected, f"got {got}, expected {expected}")

    def within(self, name, got, low, high):
        return self.check(name, got is not None and low <= got <= high, f"got {got}, expected {low} to {high}")

    def save(self, folder="."):
        Path(folder, f"{self.case}.json").write_text(json.dumps({"case": self.case, "checks": self.items}, indent=1))


def case(function):
    """A cocotb test whose checks are saved even when it stops early; a crash is one more failed check."""
    import cocotb

    @functools.wraps(function)
    async def wrapper(dut):
        checks = Checks(function.__name__)
        try:
            await function(dut, checks)
            checks.check("case ran to its end", True)
        except Exception as error:
            checks.check("case ran to its end", False, f"{type(error).__name__}: {error}")
            traceback.print_exc()
        checks.save()

    return cocotb.test()(wrapper)


# Plants and targets

def plant_data(corner):
    return plant_model.load(CASES / f"plant_{corner}.json")


def nominal_target(data):
    return float(data["reference_hz"]) * plant_model.DIVIDE


def scaled_gain(data, factor):
    """Copy of a plant with every band's slope about force_mid_v scaled, as an oscillator with lower Kvco."""
    data = copy.deepcopy(data)
    middle = float(data["force_mid_v"])
    for bands in data["bands"].values():
        for code, points in bands.items():
            points = sorted(points)
            voltages = [v for v, _ in points]
            values = [f for _, f in points]
            centre = plant_model.np.interp(middle, voltages, values)
            bands[code] = [[v, centre + factor * (f - centre)] for v, f in points]
    return data


def unreachable_targets(data):
    """Targets beyond band 0 at the top of compliance with fine 0, and below band 7 at the bottom with fine 16."""
    tuning = plant_model.Tuning(data)
    tuning.set_temperature(float(data["corner_temp"]))
    low, high = data["compliance_v"]
    fastest = tuning.frequency(0, 0, high)
    slowest = tuning.frequency(7, plant_model.UNITS, low)
    return fastest * 1.06, slowest * 0.94


def timeout_target(data):
    """110 MHz below band 7's centre: counts within 4 of 128, but no vctrl reaches it (DR-8)."""
    tuning = plant_model.Tuning(data)
    tuning.set_temperature(float(data["corner_temp"]))
    return tuning.band(7, float(data["force_mid_v"])) - 110e6


def counted_plant(data, counts, target):
    """Copy of a plant whose bands give these ideal window counts at force_mid_v, fine 8 and the target."""
    data = copy.deepcopy(data)
    middle = float(data["force_mid_v"])
    for bands in data["bands"].values():
        for code, points in bands.items():
            points = sorted(points)
            centre = plant_model.np.interp(middle, [v for v, _ in points], [f for _, f in points])
            shift = target * counts[int(code)] / 128 - centre
            bands[code] = [[v, f + shift] for v, f in points]
    return data


def kept_for_every_count(tuning, target, v_mid):
    """Bands the search can keep when each window's count is its ideal value rounded down or up."""
    ideal = [128 * tuning.band(code, v_mid) / target for code in range(plant_model.CODES)]
    kept = set()
    for rounding in itertools.product((0, 1), repeat=plant_model.CODES):
        counts = [int(value) + up for value, up in zip(ideal, rounding)]
        kept.add(closed_loop.search(counts))
    return kept


def band_off_candidates(data, gain=0.7, margin=0.03, most=12):
    """Plant with Kvco scaled to gain, and targets where the search can keep a band off.

    At such a target some rounding of the counts keeps a band whose vctrl
    leaves the window, while the band next to it toward the window settles
    inside. Which rounding a run meets depends on the count's phase, so the
    case tries them in turn (LR-3). 0.7 of the typical Kvco is about the
    least gain measured at the operating points.
    """
    data = scaled_gain(data, gain)
    tuning = plant_model.Tuning(data)
    tuning.set_temperature(float(data["corner_temp"]))
    v_mid = float(data["force_mid_v"])
    low, high = data["window_v"]
    floor, ceiling = data["compliance_v"]
    found = []
    for step in range(401):
        target = 3.6e9 + step * 2e6
        for code in sorted(kept_for_every_count(tuning, target, v_mid)):
            needed = closed_loop.vctrl_needed(tuning, code, target)
            if high + margin < needed < ceiling - margin:
                corrected = code - 1
            elif floor + margin < needed < low - margin:
                corrected = code + 1
            else:
                continue
            if 0 <= corrected < plant_model.CODES:
                settled = closed_loop.vctrl_needed(tuning, corrected, target)
                if low + margin < settled < high - margin:
                    found.append((target, code, corrected))
    stride = max(1, len(found) // most)
    return data, found[::stride][:most]


# Helpers for the cases

async def closed_harness(dut, data, target_hz=None, temp=None):
    plant = plant_model.Plant(data, temp=temp, reference_hz=(target_hz or nominal_target(data)) / plant_model.DIVIDE)
    harness = closed_loop.Harness(dut, plant)
    await harness.start()
    await harness.reset()
    return harness


async def settle_reset(harness):
    """The logic leaves reset three clk_logic cycles after reset_n rises, so register writes wait that long."""
    await harness.run(RESET_RELEASE_CYCLES)


async def run_until(harness, condition, limit_cycles, step=16):
    """Run in steps until condition() holds; returns the cycles run, or None at the limit."""
    run = 0
    while run < limit_cycles:
        if condition():
            return run
        await harness.run(step)
        run += step
    return run if condition() else None


async def status(harness):
    return closed_loop.status_bits(await harness.read(REGISTERS["status"]))


def changes(harness, field):
    """(sync index, value) wherever one control output changed: coarse, fine (code), force_mid or pump_en."""
    position = {"coarse": 1, "fine": 2, "force_mid": 3, "pump_en": 4}[field]
    found = []
    for entry in harness.history:
        value = entry[position]
        if field == "fine":
            value = bin(value).count("1")
        if not found or found[-1][1] != value:
            found.append((int(round(entry[0] / harness.logic_period_s)), value))
    return found


def value_at(harness, field, index):
    """A control output as the plant saw it at one sync point."""
    value = None
    for at, found in changes(harness, field):
        if at <= index:
            value = found
    return value


def first_change(harness, field, value, after):
    """Sync index at which a control output first took a value after a sync point, or None."""
    for at, found in changes(harness, field):
        if at > after and found == value:
            return at
    return None


def half_en(harness):
    """half_en at the port of pll_logic, or None while unknown.

    The harness top leaves this port open, so we read it on the instance.
    """
    value = harness.dut.dut.half_en.value
    return int(value) if value.is_resolvable else None


def thermometer(mask):
    code = bin(mask).count("1")
    return mask == (1 << code) - 1


def lock_rises(harness):
    return [time_s for time_s, value in harness.lock_events if value == 1]


def window_clear_before(harness, rise_s, cycles=LOCK_CYCLES - 4, delay=3):
    """True if the logic's inputs held in_window with above and below clear before lock rose.

    The inputs take about three cycles through the synchroniser to the lock
    flag, so we look at the cycles ending that long before the rise.
    """
    index = int(rise_s / harness.logic_period_s) - delay
    bits = None
    for at, value in harness.input_history:
        if at <= index - cycles:
            bits = value
    if bits != 0b001:
        return False
    return all(value == 0b001 for at, value in harness.input_history if index - cycles < at <= index)


# Command

def module_names():
    return sorted(path.stem for path in BENCHES.glob("test_*.py"))


def expected_cases(module, benches=BENCHES):
    """Names of the cocotb cases in one module, read from its source."""
    text = (Path(benches) / f"{module}.py").read_text()
    names = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "@case" and index + 1 < len(lines):
            name = lines[index + 1].split("def ", 1)[-1].split("(", 1)[0]
            names.append(name)
    return names


def run_module(folder, module, benches=BENCHES):
    """One cocotb module in its own folder; returns the checks of each expected case and any simulator error."""
    benches = Path(benches).resolve()
    runner, build_dir = closed_loop.build(folder)
    test_dir = Path(folder) / module
    test_dir.mkdir(parents=True, exist_ok=True)
    for stale in test_dir.glob("*.json"):
        stale.unlink()
    for path in (str(ROOT), str(benches)):
        if path not in sys.path:
            sys.path.insert(0, path)
    error = None
    try:
        runner.test(test_module=module, hdl_toplevel=closed_loop.TOP, build_dir=build_dir, test_dir=test_dir,
                    log_file=test_dir / "sim.log", results_xml=str(test_dir / "results.xml"))
    except (RuntimeError, SystemExit) as failure:
        error = f"simulation failed, see {test_dir / 'sim.log'}: {failure}"
    results = {}
    for name in expected_cases(module, benches):
        path = test_dir / f"{name}.json"
        if path.is_file():
            results[name] = json.loads(path.read_text())["checks"]
        else:
            results[name] = [{"name": "case ran to its end", "passed": False, "detail": error or "no result written"}]
    return results, error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        closed_loop.build(folder)
    except closed_loop.HarnessError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    modules = module_names()
    if not modules:
        print(f"logic bench: no test modules in {BENCHES}", file=sys.stderr)
        return 1
    failures = 0
    checks = 0
    errors = []
    for module in modules:
        results, error = run_module(folder, module)
        if error:
            errors.append(f"{module}: {error}")
        for name, items in results.items():
            failed = [item for item in items if not item["passed"]]
            checks += len(items)
            failures += len(failed)
            print(f"{module}.{name}: {len(items) - len(failed)} of {len(items)} checks passed")
            for item in failed:
                print(f"  FAILED {item['name']}: {item['detail']}")

    from haytank import reset_test

    try:
        unknowns, reset_checks = reset_test.run(folder / "reset_test")
    except Exception as error:
        print(f"reset test could not run: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_checks = {reset_checks}")
    print(f"cpu_min = {spice.cpu_minutes():.3f}")
    for error in errors:
        print(f"logic bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
