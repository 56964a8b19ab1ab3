"""Loop plant in discrete time, one step per reference cycle, from a plant file."""

import json
import math
from pathlib import Path

import numpy as np

CODES = 8
UNITS = 16
PRESET_FINE = 8
DIVIDE = 16
GRID_STEP = 0.005

# 10 to 90 % of a raised cosine (1 - cos(pi u)) / 2 spans this share of its length
RAISED_COSINE_10_90 = (math.acos(-0.8) - math.acos(0.8)) / math.pi

# The vco bench holds the forced transition to at most 1 us, and older plant
# files do not carry it, so we fall back on that bound.
FORCED_TRANSITION_S = 1e-6

KEYS = (
    "corner", "vdd", "corner_temp", "reference_hz", "divide", "bands", "fine_step_hz", "fine_transition_s",
    "icp_a", "icp_mismatch", "compliance_v", "filter", "vctrl_load_f", "window_v", "hysteresis_v",
    "force_mid_v", "lock_window_s",
)


class PlantError(ValueError):
    pass


def load(source):
    """Plant data from a path or a dict, checked for every field the plant uses."""
    if isinstance(source, dict):
        data = source
    else:
        path = Path(source)
        if not path.is_file():
            raise PlantError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PlantError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise PlantError("a plant file holds one JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise PlantError(f"plant file lacks {', '.join(missing)}")
    if int(data["divide"]) != DIVIDE:
        raise PlantError(f"divide is {data['divide']}, the loop divides by {DIVIDE}")
    for key in ("r_ohm", "c1_f"):
        if not data["filter"].get(key, 0) > 0:
            raise PlantError(f"filter {key} missing or not positive")
    if not data["filter"].get("c2_f", -1) >= 0 or not data["filter"]["c2_f"] + data["vctrl_load_f"] > 0:
        raise PlantError("filter c2_f missing or negative, or no capacitance on vctrl")
    for key in ("on", "off"):
        if not data["fine_transition_s"].get(key, 0) > 0:
            raise PlantError(f"fine_transition_s {key} missing or not positive")
    corner_key = temperature_key(data["corner_temp"])
    if corner_key not in data["bands"]:
        raise PlantError(f"bands lack the corner temperature {corner_key}")
    corner_codes = {int(code) for code in data["bands"][corner_key]}
    # A phase-step plant never leaves its band, so it may hold only the codes that found it
    if data.get("phase_step_only") and not corner_codes <= set(range(CODES)):
        raise PlantError(f"bands at {corner_key} C hold codes {sorted(corner_codes)}, outside 0 to {CODES - 1}")
    if not data.get("phase_step_only") and corner_codes != set(range(CODES)):
        raise PlantError(f"bands at {corner_key} C hold codes {sorted(corner_codes)}, not all {CODES}")
    if set(data["bands"]) != set(data["fine_step_hz"]):
        raise PlantError("bands and fine_step_hz are keyed by different temperatures")
    return data


def temperature_key(temp):
    return str(int(round(float(temp))))


def _curve_on_grid(points, grid):
    """Frequency on the vctrl grid, linear between points and along the end segments beyond them."""
    points = sorted((float(v), float(f)) for v, f in points)
    voltages = np.array([v for v, _ in points])
    values = np.array([f for _, f in points])
    if np.any(np.diff(voltages) <= 0) or not np.all(np.isfinite(values)):
        raise PlantError("a tuning curve has repeated or non-finite points")
    curve = np.interp(grid, voltages, values)
    low, high = grid < voltages[0], grid > voltages[-1]
    curve[low] = values[0] + (grid[low] - voltages[0]) * (values[1] - values[0]) / (voltages[1] - voltages[0])
    curve[high] = values[-1] + (grid[high] - voltages[-1]) * (values[-1] - values[-2]) / (voltages[-1] - voltages[-2])
    return curve


def _nearest(code, available):
    return min(available, key=lambda other: (abs(other - code), other))


def band_table(bands_at_temp, grid, fallback_step=None):
    """Eight curves on the grid from the measured codes at one temperature.

    A code measured at one vctrl only takes the shape of its nearest full
    curve through that point. A missing code is its nearest neighbour moved by
    the mean coarse step at this temperature, read at 0.9 V.
    """
    measured = {}
    for code, points in bands_at_temp.items():
        try:
            measured[int(code)] = [(float(v), float(f)) for v, f in points]
        except (TypeError, ValueError) as error:
            raise PlantError(f"band {code}: garbled points ({error})") from error
        if not measured[int(code)]:
            raise PlantError(f"band {code} has no points")
    full = {code: _curve_on_grid(points, grid) for code, points in measured.items() if len(points) >= 2}
    if not full:
        raise PlantError("no band has two or more points")

    curves = dict(full)
    for code, points in measured.items():
        if code not in full:
            voltage, frequency = points[0]
            shape = full[_nearest(code, full)]
            curves[code] = shape + frequency - np.interp(voltage, grid, shape)

    present = sorted(curves)
    middle = int(round((0.9 - grid[0]) / GRID_STEP))
    steps = [(curves[b][middle] - curves[a][middle]) / (b - a) for a, b in zip(present[:-1], present[1:])]
    step = float(np.mean(steps)) if steps else fallback_step
    if step is None and len(present) < CODES:
        raise PlantError("one code alone gives no coarse step to extrapolate with")
    for code in range(CODES):
        if code not in curves:
            near = _nearest(code, present)
            curves[code] = curves[near] + (code - near) * step
    return [curves[code] for code in range(CODES)], step


class Tuning:
    """Oscillator frequency against coarse code, fine units on, vctrl and temperature."""

    def __init__(self, data):
        self.grid = np.arange(0.0, float(data["vdd"]) + GRID_STEP / 2, GRID_STEP)
        self.temps = sorted(float(key) for key in data["bands"])
        corner_key = temperature_key(data["corner_temp"])
        _, corner_step = band_table(data["bands"][corner_key], self.grid)
        self.tables = []
        self.fine_steps = []
        for temp in self.temps:
            key = temperature_key(temp)
            curves, _ = band_table(data["bands"][key], self.grid, corner_step)
            self.tables.append([curve.tolist() for curve in curves])
            self.fine_steps.append(float(data["fine_step_hz"][key]))
        self.last_index = len(self.grid) - 2
        self.offset = 0.0
        self.set_temperature(float(data["corner_temp"]))

    def set_temperature(self, temp):
        self.temp = temp
        temps = self.temps
        if len(temps) == 1 or temp <= temps[0]:
            index, weight = 0, 0.0
        elif temp >= temps[-1]:
            index, weight = len(temps) - 2, 1.0
        else:
            index = 0
            while temps[index + 1] <= temp:
                index += 1
            weight = (temp - temps[index]) / (temps[index + 1] - temps[index])
        upper = min(index + 1, len(temps) - 1)
        self.lower_table, self.upper_table = self.tables[index], self.tables[upper]
        self.weight = weight
        self.fine_step = (1 - weight) * self.fine_steps[index] + weight * self.fine_steps[upper]

    def band(self, coarse, vctrl):
        """Frequency at fine 8."""
        position = vctrl / GRID_STEP
        index = min(max(int(position), 0), self.last_index)
        fraction = position - index
        low = self.lower_table[coarse]
        high = self.upper_table[coarse]
        f_low = low[index] + fraction * (low[index + 1] - low[index])
        f_high = high[index] + fraction * (high[index + 1] - high[index])
        return f_low + self.weight * (f_high - f_low)

    def frequency(self, coarse, units_on, vctrl):
        # band() written out, since the plant calls this once a reference cycle
        position = vctrl / GRID_STEP
        index = min(max(int(position), 0), self.last_index)
        fraction = position - index
        low = self.lower_table[coarse]
        high = self.upper_table[coarse]
        f_low = low[index] + fraction * (low[index + 1] - low[index])
        f_high = high[index] + fraction * (high[index + 1] - high[index])
        return f_low + self.weight * (f_high - f_low) + (units_on - PRESET_FINE) * self.fine_step + self.offset

    def gain(self, coarse, vctrl, delta=0.01):
        return (self.band(coarse, vctrl + delta) - self.band(coarse, vctrl - delta)) / (2 * delta)


class Plant:
    """Oscillator, detector, pump, filter, comparators and lock flop, stepped once a reference cycle.

    State is vctrl (on C2), the C1 node, the phase error (fb minus ref at the
    PFD, in seconds) and the progress of each fine unit along its transition.
    """

    def __init__(self, source, temp=None, reference_hz=None):
        data = load(source)
        self.data = data
        self.tuning = Tuning(data)
        self.reference_hz = float(reference_hz or data["reference_hz"])
        self.period = 1.0 / self.reference_hz

        # Filter
        self.r = float(data["filter"]["r_ohm"])
        self.c1 = float(data["filter"]["c1_f"])
        self.c2 = float(data["filter"]["c2_f"]) + float(data["vctrl_load_f"])
        self.c_total = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.c_total
        self.c1_tau = self.r * self.c1

        # Pump
        icp = float(data["icp_a"])
        mismatch = float(data["icp_mismatch"])
        self.i_up = icp * (1 + mismatch / 2)
        self.i_down = icp * (1 - mismatch / 2)
        self.v_min, self.v_max = (float(v) for v in data["compliance_v"])

        # Both pump halves stay on for the PFD's reset delay, so mismatch gives a static offset.
        # A plant file without it leaves the offset out.
        self.reset_delay = float(data.get("pfd_reset_s", 0.0))

        # Window comparators and lock flop
        self.window_low, self.window_high = (float(v) for v in data["window_v"])
        self.hysteresis = float(data["hysteresis_v"])
        self.v_mid = float(data["force_mid_v"])
        self.lock_window = float(data["lock_window_s"])

        # Fine-unit transitions, as raised-cosine lengths
        transition = data["fine_transition_s"]
        self.length_on = float(transition["on"]) / RAISED_COSINE_10_90
        self.length_off = float(transition["off"]) / RAISED_COSINE_10_90
        self.length_forced = float(transition.get("forced", FORCED_TRANSITION_S)) / RAISED_COSINE_10_90

        self.coarse = 4
        self.targets = [0] * UNITS
        self.progress = [0.0] * UNITS
        self.moving = set()
        self.units_on = 0.0
        self.force_mid = True
        self.pump_en = False
        self.vctrl = self.v_mid
        self.v_c1 = self.v_mid
        self.error = 0.0
        self.above = False
        self.below = False
        self.in_window = False
        self.time = 0.0
        self.trace = None
        self.set_temperature(float(data["corner_temp"]) if temp is None else float(temp))

    # State

    def set_temperature(self, temp):
        self.tuning.set_temperature(temp)

    @property
    def temperature(self):
        return self.tuning.temp

    def set_controls(self, coarse, fine_mask, force_mid, pump_en):
        """Logic outputs: coarse code, fine gate bits (bit i drives unit i), force_mid, pump_en."""
        self.coarse = int(coarse) & 7
        for unit in range(UNITS):
            target = (fine_mask >> unit) & 1
            if target != self.targets[unit]:
                self.targets[unit] = target
                self.moving.add(unit)
        self.force_mid = bool(force_mid)
        self.pump_en = bool(pump_en)

    def settle_units(self, fine_mask):
        """Fine gates already at their levels, as after a long hold."""
        self.set_controls(self.coarse, fine_mask, self.force_mid, self.pump_en)
        self.progress = [float(target) for target in self.targets]
        self.moving.clear()
        self.units_on = float(sum(self.targets))

    def frequency(self, vctrl=None):
        return self.tuning.frequency(self.coarse, self.units_on, self.vctrl if vctrl is None else vctrl)

    def snapshot(self):
        return (
            self.coarse, list(self.targets), list(self.progress), set(self.moving), self.units_on, self.force_mid,
            self.pump_en, self.vctrl, self.v_c1, self.error, self.above, self.below, self.in_window, self.time,
            self.tuning.temp, None if self.trace is None else len(self.trace),
        )

    def restore(self, saved):
        (
            self.coarse, targets, progress, moving, self.units_on, self.force_mid, self.pump_en, self.vctrl,
            self.v_c1, self.error, self.above, self.below, self.in_window, self.time, temp, traced,
        ) = saved
        self.targets, self.progress, self.moving = list(targets), list(progress), set(moving)
        if traced is not None:
            del self.trace[traced:]
        if temp != self.tuning.temp:
            self.tuning.set_temperature(temp)

    # Steps

    def _move_units(self, duration):
        if self.force_mid:
            rise = fall = duration / self.length_forced
        else:
            rise, fall = duration / self.length_on, duration / self.length_off
        total = 0.0
        done = []
        for unit in self.moving:
            if self.targets[unit]:
                value = min(1.0, self.progress[unit] + rise)
                if value >= 1.0:
                    done.append(unit)
            else:
                value = max(0.0, self.progress[unit] - fall)
                if value <= 0.0:
                    done.append(unit)
            self.progress[unit] = value
        for unit in done:
            self.moving.discard(unit)
        for unit in range(UNITS):
            value = self.progress[unit]
            if value >= 1.0:
                total += 1.0
            elif value > 0.0:
                total += 0.5 - 0.5 * math.cos(math.pi * value)
        self.units_on = total

    def _filter(self, pulses, period):
        """Exact filter response to current pulses (current, length) in turn; returns the mean vctrl over the period.

        vm is the charge-weighted mean of both nodes and d the drop across R.
        """
        c1, c2, ct, tau = self.c1, self.c2, self.c_total, self.tau
        state = ((c1 * self.v_c1 + c2 * self.vctrl) / ct, self.vctrl - self.v_c1, 0.0, 0.0)
        rest = period

        # pump on
        for current, length in pulses:
            if length <= 0.0 or current == 0.0:
                continue
            state = _pulse(state, current, length, tau, c2, ct)
            rest -= length

        # charge sharing through R
        vm, d, area_vm, area_d = state
        decay = math.exp(-rest / tau)
        area_vm += vm * rest
        area_d += d * tau * (1 - decay)
        d *= decay

        self.vctrl = vm + d * c1 / ct
        self.v_c1 = vm - d * c2 / ct
        return (area_vm + area_d * c1 / ct) / period

    def _comparators(self):
        vctrl, half = self.vctrl, self.hysteresis
        if self.above:
            self.above = vctrl > self.window_high - half
        else:
            self.above = vctrl > self.window_high
        if self.below:
            self.below = vctrl < self.window_low + half
        else:
            self.below = vctrl < self.window_low

    def _pump(self, current, length, period):
        """_filter for one pulse and then both halves for the PFD's reset delay."""
        return self._filter(((current, length), (self.i_up - self.i_down, self.reset_delay)), period)

    def step(self):
        """One reference cycle, from one ref edge at the PFD to the next.

        The pump pulses, the filter and the comparators are written out here
        with the very operations of _pump, _filter and _comparators, because
        the temperature ramps take millions of steps.
        """
        period = self.period
        error = self.error

        # pump and filter
        if self.force_mid:
            self.vctrl = self.v_mid
            self.v_c1 = self.v_mid + (self.v_c1 - self.v_mid) * math.exp(-period / self.c1_tau)
            mean = self.v_mid
        else:
            # UP or DN alone for the phase error, then both for the PFD's reset delay
            c1, c2, ct, tau = self.c1, self.c2, self.c_total, self.tau
            vctrl, v_c1 = self.vctrl, self.v_c1
            vm, d, area_vm, area_d = (c1 * v_c1 + c2 * vctrl) / ct, vctrl - v_c1, 0.0, 0.0
            rest = period
            if self.pump_en:
                both = self.i_up - self.i_down
                first = (self.i_up, error) if error > 0.0 else (-self.i_down, -error)
                for current, length in (first, (both, self.reset_delay)):
                    if length <= 0.0 or current == 0.0:
                        continue
                    d_final = current * tau / c2
                    decay = math.exp(-length / tau)
                    area_vm += vm * length + current * length * length / (2 * ct)
                    area_d += d_final * length + (d - d_final) * tau * (1 - decay)
                    vm, d = vm + current * length / ct, d_final + (d - d_final) * decay
                    rest -= length
            decay = math.exp(-rest / tau)
            area_vm += vm * rest
            area_d += d * tau * (1 - decay)
            d *= decay
            vctrl = vm + d * c1 / ct
            self.v_c1 = vm - d * c2 / ct
            mean = (area_vm + area_d * c1 / ct) / period
            v_min, v_max = self.v_min, self.v_max
            if vctrl > v_max:
                vctrl = v_max
            elif vctrl < v_min:
                vctrl = v_min
            self.vctrl = vctrl
            if mean < v_min:
                mean = v_min
            elif mean > v_max:
                mean = v_max

        # oscillator and detector
        if self.moving:
            self._move_units(period)
        frequency = self.tuning.frequency(self.coarse, self.units_on, mean)
        error += DIVIDE / frequency - period
        while error >= period:
            error -= period
        while error <= -period:
            error += period
        self.error = error

        # comparators and lock flop
        vctrl, half = self.vctrl, self.hysteresis
        if self.above:
            self.above = vctrl > self.window_high - half
        else:
            self.above = vctrl > self.window_high
        if self.below:
            self.below = vctrl < self.window_low + half
        else:
            self.below = vctrl < self.window_low
        self.in_window = abs(error) < self.lock_window
        self.time += period
        if self.trace is not None:
            self.trace.append(error)

    def run_ahead(self, limit, bits, base_half, tolerance, temperature=None):
        """Cycles of four steps while the comparator bits and clk_count's period stand.

        This is the harness's look-ahead with step() written out over local
        variables, in the very operations of step(), since the temperature
        ramps spend most of their Python time here. It starts after one cycle
        already run and stops at limit cycles, or before the first cycle whose
        bits differ from bits or whose clk_count half period moves more than
        tolerance of base_half. It returns the snapshots after each cycle kept,
        and leaves the plant at the last. While a fine unit moves it returns
        None and leaves the plant alone.
        """
        if self.moving:
            return None
        period, tuning, trace = self.period, self.tuning, self.trace
        c1, c2, ct, tau = self.c1, self.c2, self.c_total, self.tau
        i_up, i_down, reset_delay = self.i_up, self.i_down, self.reset_delay
        both = i_up - i_down
        v_min, v_max, v_mid = self.v_min, self.v_max, self.v_mid
        window_low, window_high, half = self.window_low, self.window_high, self.hysteresis
        lock_window, force_mid, pump_en = self.lock_window, self.force_mid, self.pump_en
        mid_decay = math.exp(-period / self.c1_tau)

        # terms of step() that are fixed while the controls stand, each the same subexpression there
        up_final, down_final = i_up * tau / c2, -i_down * tau / c2
        both_on = not (reset_delay <= 0.0 or both == 0.0)
        both_final = both * tau / c2
        both_decay = math.exp(-reset_delay / tau)
        both_rest = 1 - both_decay
        both_area = both * reset_delay * reset_delay / (2 * ct)
        both_charge = both_final * reset_delay
        both_step = both * reset_delay / ct
        coarse, units_on = self.coarse, self.units_on
        targets, progress, moving = list(self.targets), list(self.progress), set()
        vctrl, v_c1, error = self.vctrl, self.v_c1, self.error
        above, below, in_window, now = self.above, self.below, self.in_window, self.time
        exp = math.exp
        last_index = tuning.last_index
        states = []
        stopped = False
        ahead = 1
        while ahead < limit:
            states.append((coarse, targets, progress, moving, units_on, force_mid, pump_en, vctrl, v_c1, error,
                           above, below, in_window, now, tuning.temp, None if trace is None else len(trace)))
            if temperature is not None:
                tuning.set_temperature(temperature(now))
            low, high = tuning.lower_table[coarse], tuning.upper_table[coarse]
            weight = tuning.weight
            shift = (units_on - PRESET_FINE) * tuning.fine_step
            offset = tuning.offset
            for _ in range(4):
                # pump and filter
                if force_mid:
                    vctrl = v_mid
                    v_c1 = v_mid + (v_c1 - v_mid) * mid_decay
                    mean = v_mid
                else:
                    vm, d, area_vm, area_d = (c1 * v_c1 + c2 * vctrl) / ct, vctrl - v_c1, 0.0, 0.0
                    rest = period
                    if pump_en:
                        if error > 0.0:
                            current, length, d_final = i_up, error, up_final
                        else:
                            current, length, d_final = -i_down, -error, down_final
                        if length > 0.0 and current != 0.0:
                            decay = exp(-length / tau)
                            area_vm += vm * length + current * length * length / (2 * ct)
                            area_d += d_final * length + (d - d_final) * tau * (1 - decay)
                            vm, d = vm + current * length / ct, d_final + (d - d_final) * decay
                            rest -= length
                        if both_on:
                            area_vm += vm * reset_delay + both_area
                            area_d += both_charge + (d - both_final) * tau * both_rest
                            vm, d = vm + both_step, both_final + (d - both_final) * both_decay
                            rest -= reset_delay
                    decay = exp(-rest / tau)
                    area_vm += vm * rest
                    area_d += d * tau * (1 - decay)
                    d *= decay
                    vctrl = vm + d * c1 / ct
                    v_c1 = vm - d * c2 / ct
                    mean = (area_vm + area_d * c1 / ct) / period
                    if vctrl > v_max:
                        vctrl = v_max
                    elif vctrl < v_min:
                        vctrl = v_min
                    if mean < v_min:
                        mean = v_min
                    elif mean > v_max:
                        mean = v_max

                # oscillator and detector, as Tuning.frequency
                position = mean / GRID_STEP
                index = min(max(int(position), 0), last_index)
                fraction = position - index
                f_low = low[index] + fraction * (low[index + 1] - low[index])
                f_high = high[index] + fraction * (high[index + 1] - high[index])
                frequency = f_low + weight * (f_high - f_low) + shift + offset
                error += DIVIDE / frequency - period
                while error >= period:
                    error -= period
                while error <= -period:
                    error += period

                # comparators and lock flop
                if above:
                    above = vctrl > window_high - half
                else:
                    above = vctrl > window_high
                if below:
                    below = vctrl < window_low + half
                else:
                    below = vctrl < window_low
                in_window = abs(error) < lock_window
                now += period
                if trace is not None:
                    trace.append(error)

            # clk_count's half period, as count_half_period()
            position = vctrl / GRID_STEP
            index = min(max(int(position), 0), last_index)
            fraction = position - index
            f_low = low[index] + fraction * (low[index + 1] - low[index])
            f_high = high[index] + fraction * (high[index + 1] - high[index])
            count_half = 2 * DIVIDE / (f_low + weight * (f_high - f_low) + shift + offset)
            if ((above << 2) | (below << 1) | in_window) != bits or abs(count_half - base_half) > tolerance * base_half:
                stopped = True
                break
            ahead += 1

        self.vctrl, self.v_c1, self.error = vctrl, v_c1, error
        self.above, self.below, self.in_window, self.time = above, below, in_window, now
        if stopped:
            self.restore(states[-1])
        else:
            states.append((coarse, targets, progress, moving, units_on, force_mid, pump_en, vctrl, v_c1, error,
                           above, below, in_window, now, tuning.temp, None if trace is None else len(trace)))
        return states

    def coast(self, duration):
        """Reference stopped: fb edges latch DN on, so the pump pulls vctrl down while pump_en is high."""
        current = -self.i_down if (self.pump_en and not self.force_mid) else 0.0
        if self.force_mid:
            self.vctrl = self.v_mid
        else:
            self._filter(((current, duration),), duration)
            self.vctrl = min(max(self.vctrl, self.v_min), self.v_max)
        if self.moving:
            self._move_units(duration)
        self._comparators()
        self.in_window = False
        self.time += duration

    def count_half_period(self):
        """Half period of clk_count (fb / 4), in seconds."""
        return 2 * DIVIDE / self.frequency()



def _pulse(state, current, length, tau, c2, ct):
    """(vm, d, area of vm, area of d) after a pump pulse of current for length."""
    vm, d, area_vm, area_d = state
    d_final = current * tau / c2
    decay = math.exp(-length / tau)
    area_vm += vm * length + current * length * length / (2 * ct)
    area_d += d_final * length + (d - d_final) * tau * (1 - decay)
    return vm + current * length / ct, d_final + (d - d_final) * decay, area_vm, area_d


def fine_mask(code):
    code = min(max(int(code), 0), UNITS)
    return (1 << code) - 1


def phase_step(plant, coarse, fine, vctrl, temp, start_error_s, cycles, start_hz=None):
    """Phase error at each reference edge, from start_error_s with the loop closed at the given codes and vctrl.

    start_hz moves the tuning curve so that the oscillator starts at that
    frequency, for example the open-loop frequency of a transistor run.
    """
    model = Plant(plant.data if isinstance(plant, Plant) else plant, temp=temp)
    model.set_controls(coarse, fine_mask(fine), force_mid=False, pump_en=True)
    model.settle_units(fine_mask(fine))
    model.vctrl = model.v_c1 = float(vctrl)
    if start_hz is not None:
        model.tuning.offset = float(start_hz) - model.frequency()
    model.error = float(start_error_s)
    errors = np.empty(int(cycles))
    for index in range(int(cycles)):
        errors[index] = model.error
        model.step()
    return errors
