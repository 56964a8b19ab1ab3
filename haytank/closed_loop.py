"""Control RTL in Icarus through cocotb, closed around the discrete-time plant."""

import json
import math
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, Timer

from haytank import plant as plant_model

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = "haytank_harness"
STATUS = 3
RESET_CYCLES = 4

# Chunk limits: the plant runs ahead of Icarus until an input to the logic
# changes, so most clk_logic cycles cost no await. clk_count follows the plant
# only at chunk ends, so a chunk also ends when its period drifts.
MAX_CHUNK = 1024
COUNT_TOLERANCE = 2e-5

TARGET_LOW, TARGET_HIGH = 3.9e9, 4.1e9
COLD_START_RUN_S = 40e-6
CALIBRATION_S = 60e-6
RAMP_S = 2e-3
EXCURSION_WINDOW_S = 8e-6
BASELINE_CYCLES = 16

HARNESS_SV = """\
// Written by haytank/closed_loop.py: clocks and ports of pll_logic for the cocotb harness.
`timescale 1fs/1fs
module haytank_harness;
  logic clk_logic = 1'b0;
  logic clk_count = 1'b0;
  logic reset_n = 1'b0;
  logic [2:0] plant_bits = 3'b000;
  logic [3:0] reg_addr = 4'd3;
  logic reg_write = 1'b0;
  logic [7:0] reg_wdata = 8'd0;
  logic [63:0] logic_half = 64'd8000000;
  logic [63:0] count_half = 64'd8000000;
  logic reference_running = 1'b1;
  logic restart = 1'b0;
  logic [2:0] coarse;
  logic [15:0] fine;
  logic force_mid, pump_en, half_en;
  logic [7:0] reg_rdata;
  logic [7:0] status_seen = 8'd0;
  logic control_toggle = 1'b0;
  wire above = plant_bits[2];
  wire below = plant_bits[1];
  wire in_window = plant_bits[0];
  wire [21:0] controls = {pump_en, force_mid, coarse, fine};
  wire lock_seen = status_seen[0];

  pll_logic dut (
    .clk_logic(clk_logic), .clk_count(clk_count), .reset_n(reset_n),
    .above(above), .below(below), .in_window(in_window),
    .coarse(coarse), .fine(fine), .force_mid(force_mid), .pump_en(pump_en), .half_en(half_en),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata)
  );

  // a stopped reference leaves clk_logic low
  always begin : logic_clock
    #(logic_half);
    if (reference_running || clk_logic) clk_logic = ~clk_logic;
  end

  always begin : count_clock
    #(count_half);
    clk_count = ~clk_count;
  end

  // both clocks start again from low, so every run begins alike
  always @(posedge restart) begin
    disable logic_clock;
    disable count_clock;
    clk_logic = 1'b0;
    clk_count = 1'b0;
  end

  // status as last read at its own address, so reads elsewhere do not look like a loss of lock
  always @(reg_addr or reg_rdata) if (reg_addr == 4'd3) status_seen = reg_rdata;

  always @(controls) control_toggle = ~control_toggle;
endmodule
"""


class HarnessError(RuntimeError):
    pass


# Runner side

def _runner():
    from cocotb_tools.runner import get_runner

    return get_runner("icarus")


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not any(path.name == "pll_logic.sv" for path in sources):
        raise HarnessError(f"no rtl/pll_logic.sv under {RTL}")
    return sources


def build(folder):
    """Compile the RTL and the harness top once into folder/build."""
    build_dir = Path(folder) / "build"
    build_dir.mkdir(parents=True, exist_ok=True)
    harness = build_dir / "haytank_harness.sv"
    if not harness.is_file() or harness.read_text() != HARNESS_SV:
        harness.write_text(HARNESS_SV)
    runner = _runner()
    try:
        runner.build(
            sources=[*rtl_sources(), harness], hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1fs"),
            log_file=build_dir / "build.log",
        )
    except (RuntimeError, SystemExit) as error:
        raise HarnessError(f"Icarus build failed, see {build_dir / 'build.log'}: {error}") from error
    return runner, build_dir


def run_test(folder, run_name, module, testcase, config):
    """One cocotb test in its own folder; returns what the test wrote to result.json."""
    runner, build_dir = build(folder)
    test_dir = Path(folder) / run_name
    test_dir.mkdir(parents=True, exist_ok=True)
    result_path = test_dir / "result.json"
    if result_path.exists():
        result_path.unlink()
    config_path = test_dir / "config.json"
    config_path.write_text(json.dumps(config, indent=1))
    for path in (str(ROOT), str(ROOT / "benches" / "logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    start = _child_cpu()
    try:
        runner.test(
            test_module=module, hdl_toplevel=TOP, testcase=testcase, build_dir=build_dir, test_dir=test_dir,
            extra_env={"HAYTANK_CONFIG": str(config_path)}, log_file=test_dir / "sim.log",
            results_xml=str(test_dir / "results.xml"),
        )
    except (RuntimeError, SystemExit) as error:
        raise HarnessError(f"simulation {run_name} failed, see {test_dir / 'sim.log'}: {error}") from error
    if not result_path.is_file():
        raise HarnessError(f"simulation {run_name} wrote no result, see {test_dir / 'sim.log'}")
    result = json.loads(result_path.read_text())
    if "error" in result:
        raise HarnessError(f"simulation {run_name}: {result['error']}")
    result["cpu_s"] = _child_cpu() - start
    return result


def _child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def cold_start(plant_file, folder, temp, target_hz, initial_fine=0):
    """Lock time from reset release to the final assertion of lock, search and correction included.

    The fine gates start settled at initial_fine units on: 0 is every gate at
    0 V (SR-1), and 16 is a restart after the tracker has used the whole bank.
    """
    plant_model.load(plant_file)
    config = {"plant": str(Path(plant_file).resolve()), "temp": temp, "target_hz": target_hz, "run_s": COLD_START_RUN_S,
              "initial_fine": initial_fine}
    name = f"cold_start_{temp:g}C_{target_hz / 1e6:.0f}MHz_fine{initial_fine}"
    return run_test(folder, name, "haytank.closed_loop", "cold_start_test", config)


def drifts(plant_file, folder, starts, ramp_s=RAMP_S, name="drifts"):
    """Calibration at each (start_temp, target_hz), then a ramp to the other end of -40 to 125 C and back.

    Every ramp runs in one simulation, one after another from reset, which
    spares the simulator's start-up for all but the first.
    """
    data = plant_model.load(plant_file)
    nominal = data["reference_hz"] * data["divide"]
    ramps = []
    for start_temp, target_hz in starts:
        if start_temp not in (-40, 125):
            raise HarnessError(f"a drift starts at -40 or 125 C, not {start_temp}")
        ramps.append({"start_temp": start_temp, "target_hz": target_hz or nominal})
    if not ramps:
        raise HarnessError("no drift to run")
    config = {"plant": str(Path(plant_file).resolve()), "ramps": ramps, "ramp_s": ramp_s}
    return run_test(folder, name, "haytank.closed_loop", "drift_test", config)["runs"]


def drift(plant_file, folder, start_temp, target_hz=None, ramp_s=RAMP_S):
    """Calibration at start_temp, then a ramp to the other end of -40 to 125 C and back, 2 ms each way."""
    target = f"_{target_hz / 1e6:.0f}MHz" if target_hz else ""
    name = f"drift_from_{start_temp:g}C{target}"
    return drifts(plant_file, folder, [(start_temp, target_hz)], ramp_s, name)[0]


# Search and target

def search_counts(tuning, target_hz, v_mid):
    """Window count of every band at force_mid_v and fine 8: whole clk_count cycles in 128 clk_logic cycles."""
    return [math.floor(128 * tuning.band(code, v_mid) / target_hz + 1e-9) for code in range(plant_model.CODES)]


def search(counts):
    """The specified search: three trials MSB first, then the third trial's neighbour; nearest 128, ties lower.

    A count above 128 is fast, so a fast trial keeps its bit and its
    neighbour is the next (slower) code.
    """
    measured = {}
    trial = 4
    for bit in (2, 1):
        measured[trial] = counts[trial]
        trial = (trial if counts[trial] > 128 else trial & ~(bit << 1)) | bit
    measured[trial] = counts[trial]
    neighbour = min(trial + 1, plant_model.CODES - 1) if counts[trial] > 128 else trial - 1
    measured[neighbour] = counts[neighbour]
    return min(measured, key=lambda code: (abs(measured[code] - 128), code))


def vctrl_needed(tuning, code, target_hz):
    """vctrl at which a band reaches the target at fine 8, along its curve and its end slopes."""
    low, high = -1.0, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        if tuning.band(code, middle) < target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def kept_bands(plant_file, temp):
    """{target: band kept by the search with ideal counts}, targets 1 MHz apart over 3.9 to 4.1 GHz."""
    data = plant_model.load(plant_file)
    tuning = plant_model.Tuning(data)
    tuning.set_temperature(float(temp))
    v_mid = float(data["force_mid_v"])
    kept = {}
    for step in range(int(round((TARGET_HIGH - TARGET_LOW) / 1e6)) + 1):
        target = TARGET_LOW + step * 1e6
        kept[target] = search(search_counts(tuning, target, v_mid))
    return kept


def candidate_targets(plant_file, temp):
    """Targets 8 MHz apart within 24 MHz of each change of kept band, and both ends of the range.

    A count's phase moves those changes by up to about 30 MHz, which is
    where the search keeps a band off (LR-3).
    """
    kept = kept_bands(plant_file, temp)
    targets = sorted(kept)
    candidates = {TARGET_LOW, TARGET_HIGH}
    for lower, upper in zip(targets[:-1], targets[1:]):
        if kept[lower] != kept[upper]:
            for offset in range(-3, 4):
                target = upper + offset * 8e6
                if TARGET_LOW <= target <= TARGET_HIGH:
                    candidates.add(target)
    return sorted(candidates)


def target_sweep(plant_file, folder, temp):
    """Cold start through the RTL at every candidate target, in one simulation."""
    plant_model.load(plant_file)
    config = {"plant": str(Path(plant_file).resolve()), "temp": temp, "run_s": COLD_START_RUN_S,
              "targets": candidate_targets(plant_file, temp)}
    return run_test(folder, f"target_sweep_{temp:g}C", "haytank.closed_loop", "target_sweep_test", config)


def calibration(plant_file, folder, corner_temp, temps):
    """Cold starts over the candidate targets at corner_temp and at each of temps, in one simulation.

    The worst target at corner_temp is also started from fine 16. Its start
    from fine 0 is the sweep's own run there.
    """
    plant_model.load(plant_file)
    sweeps = [{"temp": temp, "targets": candidate_targets(plant_file, temp)}
              for temp in dict.fromkeys([corner_temp, *temps])]
    config = {"plant": str(Path(plant_file).resolve()), "run_s": COLD_START_RUN_S, "sweeps": sweeps}
    result = run_test(folder, "calibration", "haytank.closed_loop", "calibration_test", config)
    return {
        "sweeps": {float(sweep["temp"]): sweep["runs"] for sweep in result["sweeps"]},
        "worst_target_hz": result["worst_target_hz"],
        "starts": {int(fine): start for fine, start in result["starts"].items()},
    }


def edge_targets(runs, window):
    """{"upper": run, "lower": run}: the calibrated runs whose vctrl lies nearest each window edge.

    Only runs that end in lock with cal_done and no cal_fail count. Ties go
    to the lower target, as for the worst target.
    """
    low, high = (float(edge) for edge in window)
    if not low < high:
        raise HarnessError(f"window edges {window} are out of order")
    held = [run for run in runs if run["locked"] and run["cal_done"] and not run["cal_fail"]]
    if not held:
        raise HarnessError("no target ends calibrated and in lock")
    return {
        "upper": min(held, key=lambda run: (abs(run["vctrl"] - high), run["target_hz"])),
        "lower": min(held, key=lambda run: (abs(run["vctrl"] - low), run["target_hz"])),
    }


def worst_of(runs):
    """Target of the cold start with the longest lock time, ties to the lower target."""
    if not runs:
        raise HarnessError("no cold start to choose from")
    return max(runs, key=lambda run: (run["lock_time_s"], -run["target_hz"]))["target_hz"]


def worst_target(plant_file, temp, folder=None):
    """The candidate target with the longest lock time from cold start, ties to the lower target."""
    if folder is None:
        import tempfile

        with tempfile.TemporaryDirectory() as scratch:
            return worst_target(plant_file, temp, scratch)
    return worst_of(target_sweep(plant_file, folder, temp)["runs"])


def lowest_bandwidth_point(data):
    """Operating point of least Kvco: every band, -40/27/125 C and vctrl 0.45 to 1.35 V holding 3.9 to 4.1 GHz.

    Icp, R and C are fixed at a corner, so the least gain gives the least bandwidth.
    """
    tuning = plant_model.Tuning(data)
    best = None
    for temp in tuning.temps:
        tuning.set_temperature(temp)
        for code in range(plant_model.CODES):
            for step in range(91):
                vctrl = 0.45 + 0.01 * step
                frequency = tuning.band(code, vctrl)
                if TARGET_LOW <= frequency <= TARGET_HIGH:
                    gain = tuning.gain(code, vctrl)
                    if best is None or gain < best[0]:
                        best = (gain, temp, code, vctrl, frequency)
    if best is None:
        raise HarnessError("no band holds 3.9 to 4.1 GHz within 0.45 to 1.35 V")
    gain, temp, code, vctrl, frequency = best
    return {"kvco_hz_v": gain, "temp": temp, "coarse": code, "vctrl": vctrl, "frequency_hz": frequency}


def forced_move_excursion(data, settle_cycles=500):
    """Peak phase excursion of a one-unit fine move at the lowest bandwidth, with the plant alone.

    The unit moves the way the tracker would move it there: off above
    force_mid_v and on below it, so vctrl heads back toward the middle.
    """
    point = lowest_bandwidth_point(data)
    before = plant_model.PRESET_FINE
    after = before - 1 if point["vctrl"] >= float(data["force_mid_v"]) else before + 1
    model = plant_model.Plant(data, temp=point["temp"], reference_hz=point["frequency_hz"] / plant_model.DIVIDE)
    model.set_controls(point["coarse"], plant_model.fine_mask(before), False, True)
    model.settle_units(plant_model.fine_mask(before))
    model.vctrl = model.v_c1 = point["vctrl"]
    for _ in range(settle_cycles):
        model.step()
    baseline = model.error
    model.set_controls(point["coarse"], plant_model.fine_mask(after), False, True)
    peak = 0.0
    length = max(model.length_on, model.length_off)
    for _ in range(int((EXCURSION_WINDOW_S + length) * model.reference_hz)):
        model.step()
        peak = max(peak, abs(model.error - baseline))
    return {"phase_peak_s": peak, "fine_after": after, **point}


# Simulator side

def _sim_fs():
    return int(get_sim_time("step"))


def _bits(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class Harness:
    """pll_logic with the plant, stepped four reference cycles per clk_logic cycle.

    Python meets the simulator at falling edges of clk_logic (sync points). At
    each one it reads the codes, steps the plant through the next clk_logic
    cycle and writes above, below and in_window, which the logic samples at
    the next rising edge.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.logic_half = int(round(2.0 / plant.reference_hz / 1e-15))
        plant.period = self.logic_half / 2 * 1e-15
        plant.reference_hz = 1.0 / plant.period
        self.logic_period = 2 * self.logic_half
        self.logic_period_s = self.logic_period * 1e-15
        self.origin = 0
        self.sync = 0
        self.controls = None
        self.unknown_controls = 0
        self.history = []
        self.lock_events = []
        self.lock = 0
        self.written = None
        self.count_half = 0
        self.temperature = None
        self.reset_release_s = None
        self.awaits = 0
        self.reference_running = True
        self.override = None
        self.input_history = []

    def time_s(self):
        return self.sync * self.logic_period_s

    def cycles(self, seconds):
        return int(round(seconds / self.logic_period_s))

    async def start(self):
        """Reset asserted and both clocks started again at their periods; the run's time counts from here."""
        dut = self.dut
        dut.reset_n.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        dut.reference_running.value = 1
        dut.logic_half.value = self.logic_half
        self._write_count()
        self._write_inputs(0)
        await Timer(1, unit="fs")
        dut.restart.value = 1
        await Timer(1, unit="fs")
        self.origin = _sim_fs() - 1
        dut.restart.value = 0
        await self._to_sync(1)

    async def reset(self, cycles=RESET_CYCLES):
        self.dut.reset_n.value = 0
        await self.run(cycles)
        self.dut.reset_n.value = 1
        self.reset_release_s = self.time_s()

    async def _to_sync(self, index):
        now = _sim_fs()
        target = self.origin + index * self.logic_period
        if target > now:
            await Timer(target - now, unit="fs")
            self.awaits += 1
        self.sync = index

    def _write_count(self):
        half = int(round(self.plant.count_half_period() / 1e-15))
        if half != self.count_half:
            self.dut.count_half.value = half
            self.count_half = half

    def _write_inputs(self, bits):
        if bits != self.written:
            self.dut.plant_bits.value = bits
            self.written = bits
            self.input_history.append((self.sync, bits))

    def _read_controls(self, time_s=None):
        raw = _bits(self.dut.controls)
        if raw is None:
            self.unknown_controls += 1
            raw = 0
        if raw != self.controls:
            self.controls = raw
            coarse, fine, force_mid, pump_en = split_controls(raw)
            self.plant.set_controls(coarse, fine, force_mid, pump_en)
            self.history.append((self.time_s() if time_s is None else time_s, coarse, fine, force_mid, pump_en))

    def _cycle(self, index):
        """Four reference cycles of the plant; returns the input bits for the logic at sync point index."""
        plant = self.plant
        if self.temperature is not None:
            plant.set_temperature(self.temperature(plant.time))
        plant.step()
        plant.step()
        plant.step()
        plant.step()
        bits = (plant.above << 2) | (plant.below << 1) | plant.in_window
        if self.override is not None:
            return self.override(index, bits)
        return bits

    def _note_lock(self):
        value = _bits(self.dut.lock_seen) or 0
        if value != self.lock:
            self.lock = value
            self.lock_events.append(((_sim_fs() - self.origin) * 1e-15, value))

    async def run(self, cycles):
        """Closed loop for a number of clk_logic cycles, from one sync point to another."""
        if not self.reference_running:
            raise HarnessError("run() needs the reference; use coast() while it is stopped")
        dut = self.dut
        plant = self.plant
        end = self.sync + int(cycles)
        while self.sync < end:
            start = self.sync
            self._read_controls()
            states = [plant.snapshot()]
            bits = self._cycle(start)
            self._write_inputs(bits)
            self._write_count()
            base_half = self.count_half * 1e-15

            # run the plant ahead while the logic's inputs stand
            ahead = 1
            limit = min(end - start, MAX_CHUNK)
            kept = None
            if self.override is None:
                kept = plant.run_ahead(limit, bits, base_half, COUNT_TOLERANCE, self.temperature)
            if kept is not None:
                states += kept
                ahead = len(kept)
            while kept is None and ahead < limit:
                states.append(plant.snapshot())
                next_bits = self._cycle(start + ahead)
                if next_bits != bits or abs(plant.count_half_period() - base_half) > COUNT_TOLERANCE * base_half:
                    plant.restore(states[ahead])
                    break
                ahead += 1
            if len(states) == ahead:
                states.append(plant.snapshot())

            target = self.origin + (start + ahead) * self.logic_period
            changed_at = None
            while True:
                now = _sim_fs()
                if now >= target:
                    break
                await First(Timer(target - now, unit="fs"), dut.control_toggle.value_change, dut.lock_seen.value_change)
                self.awaits += 1
                self._note_lock()
                if (_bits(dut.controls) or 0) != self.controls:
                    changed_at = _sim_fs()
                    break

            if changed_at is None:
                self.sync = start + ahead
                continue

            # new codes from a rising edge take effect from the next sync point
            index = -(-(changed_at - self.origin) // self.logic_period)
            await self._to_sync(index)
            self._note_lock()
            plant.restore(states[index - start])

    async def read(self, address):
        """Combinational read of one register, back at status afterwards."""
        dut = self.dut
        dut.reg_addr.value = address
        await Timer(1, unit="fs")
        value = _bits(dut.reg_rdata)
        dut.reg_addr.value = STATUS
        await Timer(1, unit="fs")
        self._note_lock()
        return value

    async def write(self, address, value):
        """One register write, taking one clk_logic cycle."""
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await self.run(1)
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        await Timer(1, unit="fs")
        self._note_lock()

    def stop_reference(self):
        """clk_logic stops low at its next rising edge; the oscillator and clk_count run on."""
        self.dut.reference_running.value = 0
        self.reference_running = False

    async def resume_reference(self):
        """clk_logic runs again on its old grid; the next sync point is its next falling edge."""
        self.dut.reference_running.value = 1
        self.reference_running = True
        now = _sim_fs()
        await self._to_sync(-(-(now - self.origin) // self.logic_period) + 1)
        self.controls = None

    async def coast(self, seconds):
        """Time passing with the reference stopped, the plant stepped once a nominal reference period."""
        plant = self.plant
        for _ in range(int(round(seconds / plant.period))):
            self._read_controls((_sim_fs() - self.origin) * 1e-15)
            plant.coast(plant.period)
            self._write_inputs((plant.above << 2) | (plant.below << 1) | plant.in_window)
            self._write_count()
            await Timer(int(round(plant.period / 1e-15)), unit="fs")
            self.awaits += 1
            self._note_lock()

    def lock_time(self, end_s):
        """Reset release to the last assertion of lock, or the run's length when lock is not held at the end."""
        if self.lock and self.lock_events and self.lock_events[-1][1] == 1:
            return self.lock_events[-1][0] - self.reset_release_s
        return end_s - self.reset_release_s


def split_controls(raw):
    return (raw >> 16) & 7, raw & 0xFFFF, (raw >> 19) & 1, (raw >> 20) & 1


def status_bits(value):
    names = ("lock", "lost_lock", "ref_lost", "cal_done", "cal_fail", "fine_limit", "above", "below")
    return {name: (value >> bit) & 1 for bit, name in enumerate(names)}


def _config():
    path = os.environ.get("HAYTANK_CONFIG")
    if not path:
        raise HarnessError("HAYTANK_CONFIG is not set")
    return json.loads(Path(path).read_text())


def _write_result(result):
    Path("result.json").write_text(json.dumps(result, indent=1))


async def _guarded(body):
    """Run a test body and leave its result, or its error, in result.json."""
    started = time.process_time()
    try:
        result = await body(_config())
    except Exception as error:
        _write_result({"error": f"{type(error).__name__}: {error}"})
        raise
    result["sim_cpu_s"] = time.process_time() - started
    _write_result(result)


async def _cold_start(dut, plant_file, temp, target_hz, run_s, initial_fine=0):
    """Reset release to lock with vctrl at force_mid_v and the fine gates settled at initial_fine."""
    plant = plant_model.Plant(plant_file, temp=temp, reference_hz=target_hz / plant_model.DIVIDE)
    plant.settle_units(plant_model.fine_mask(initial_fine))
    harness = Harness(dut, plant)
    await harness.start()
    await harness.reset()
    await harness.run(harness.cycles(run_s))
    end = harness.time_s()
    status = status_bits(await harness.read(STATUS))
    return {
        "target_hz": target_hz,
        "lock_time_s": harness.lock_time(end),
        "locked": status["lock"],
        "cal_done": status["cal_done"],
        "cal_fail": status["cal_fail"],
        "coarse": await harness.read(4),
        "fine": await harness.read(5),
        "vctrl": plant.vctrl,
        "run_s": end - harness.reset_release_s,
        "lock_events": harness.lock_events,
        "unknown_controls": harness.unknown_controls,
        "awaits": harness.awaits,
    }


@cocotb.test()
async def cold_start_test(dut):
    async def body(config):
        return await _cold_start(dut, config["plant"], config["temp"], config["target_hz"], config["run_s"],
                                 config["initial_fine"])

    await _guarded(body)


@cocotb.test()
async def target_sweep_test(dut):
    async def body(config):
        runs = []
        for target in config["targets"]:
            runs.append(await _cold_start(dut, config["plant"], config["temp"], target, config["run_s"]))
        return {"runs": runs}

    await _guarded(body)


@cocotb.test()
async def calibration_test(dut):
    async def body(config):
        sweeps = []
        for sweep in config["sweeps"]:
            runs = [await _cold_start(dut, config["plant"], sweep["temp"], target, config["run_s"])
                    for target in sweep["targets"]]
            sweeps.append({"temp": sweep["temp"], "runs": runs})
        corner = sweeps[0]
        worst = worst_of(corner["runs"])
        restart = await _cold_start(dut, config["plant"], corner["temp"], worst, config["run_s"], plant_model.UNITS)
        starts = {"0": next(run for run in corner["runs"] if run["target_hz"] == worst), str(plant_model.UNITS): restart}
        return {"sweeps": sweeps, "worst_target_hz": worst, "starts": starts}

    await _guarded(body)


def excursions(trace, first_step, period, moves):
    """Largest |phase error - its value just before| after each fine move, within the excursion window.

    The output's phase in radians is 16 times the fb phase, so in seconds of
    the 4 GHz output it equals the fb phase error in seconds. That time is
    the output phase excursion we report.
    """
    window = int(EXCURSION_WINDOW_S / period)
    peaks = []
    for move_s in moves:
        index = int(round(move_s / period)) - first_step
        if index < BASELINE_CYCLES:
            continue
        baseline = sum(trace[index - BASELINE_CYCLES:index]) / BASELINE_CYCLES
        after = trace[index:index + window]
        if len(after):
            peaks.append(max(abs(value - baseline) for value in after))
    return peaks


async def _held(harness):
    """Lock with cal_done and no cal_fail, as the drift rows require at each ramp's start and end."""
    status = status_bits(await harness.read(STATUS))
    return bool(status["lock"] and status["cal_done"] and not status["cal_fail"])


def temperature_ramp(begin, finish, start_s, length_s):
    """Temperature against plant time, linear from begin to finish and then held."""
    return lambda now: begin + (finish - begin) * min(1.0, (now - start_s) / length_s)


def phase_peak(peaks):
    """Largest excursion of a list, 0 when no fine unit moved."""
    return max(peaks, default=0.0)


async def _drift(dut, plant_file, start_temp, target_hz, ramp_s):
    """Calibration at start_temp, then the ramp out to the other end of -40 to 125 C and back."""
    from array import array

    start_temp = float(start_temp)
    other = 125.0 if start_temp < 0 else -40.0
    plant = plant_model.Plant(plant_file, temp=start_temp, reference_hz=target_hz / plant_model.DIVIDE)
    harness = Harness(dut, plant)
    await harness.start()
    await harness.reset()
    await harness.run(harness.cycles(CALIBRATION_S))
    start_vctrl = plant.vctrl

    checks = [await _held(harness)]
    ramps = []
    plant.trace = array("d")
    first_step = int(round(plant.time / plant.period))
    for begin, finish in ((start_temp, other), (other, start_temp)):
        harness.temperature = temperature_ramp(begin, finish, plant.time, ramp_s)
        falls_before = sum(1 for _, value in harness.lock_events if value == 0)
        entries_before = len(harness.history)
        begin_s = harness.time_s()
        await harness.run(harness.cycles(ramp_s))
        checks.append(await _held(harness))

        # fine moves are entries whose mask differs from the one before
        entries = harness.history[entries_before - 1:]
        moves = [entries[i][0] for i in range(1, len(entries)) if entries[i][2] != entries[i - 1][2]]
        ramps.append({
            "from": begin, "to": finish,
            "lock_falls": sum(1 for _, value in harness.lock_events if value == 0) - falls_before,
            "fine_moves": len(moves),
            "move_times_s": [move - begin_s for move in moves],
            "peaks_s": excursions(plant.trace, first_step, plant.period, moves),
        })
    losses = sum(item["lock_falls"] for item in ramps) + sum(1 for held in checks if not held)
    final = await harness.read(5)
    return {
        "start_temp": start_temp,
        "target_hz": target_hz,
        "start_vctrl": start_vctrl,
        "losses": losses,
        "fine_moves": [item["fine_moves"] for item in ramps],
        "phase_peak_s": phase_peak([peak for item in ramps for peak in item["peaks_s"]]),
        "held_at_checks": [bool(held) for held in checks],
        "ramps": ramps,
        "final_fine": final,
        "lock_events": harness.lock_events,
        "unknown_controls": harness.unknown_controls,
        "awaits": harness.awaits,
        "run_s": harness.time_s(),
    }


@cocotb.test()
async def drift_test(dut):
    async def body(config):
        runs = []
        for ramp in config["ramps"]:
            runs.append(await _drift(dut, config["plant"], ramp["start_temp"], ramp["target_hz"], float(config["ramp_s"])))
        return {"runs": runs}

    await _guarded(body)
