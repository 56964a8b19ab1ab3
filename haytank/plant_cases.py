"""Plant files of the logic bench, tests/cases/plant_{slow,typical,fast}.json.

python3 -m haytank.plant_cases runs FOLDER...   copies the plant.json of model-bench runs (the logic bench's plants)
python3 -m haytank.plant_cases provisional      builds plant_provisional_*.json from the figures typed in below,
                                                the fixed plants of the unit tests
python3 -m haytank.plant_cases drift-wide       builds drift_wide_typical.json, the provisional typical plant with
                                                more drift than the fine bank's reach from a window edge
"""

import json
import subprocess
import sys
from pathlib import Path

from haytank import plant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("typical", "slow", "fast")
VCTRL_POINTS = (0.45, 0.675, 0.9, 1.125, 1.35)

# Bands at fine 8, typical corner, 27 C: loop bench band runs (schematic), GHz
TYPICAL_BANDS_GHZ = (
    (4.1638, 4.2132, 4.2682, 4.3234, 4.3753),
    (4.0721, 4.1170, 4.1685, 4.2202, 4.2669),
    (3.9864, 4.0277, 4.0758, 4.1243, 4.1668),
    (3.9064, 3.9441, 3.9891, 4.0351, 4.0737),
    (3.8312, 3.8659, 3.9083, 3.9514, 3.9867),
    (3.7605, 3.7926, 3.8324, 3.8733, 3.9057),
    (3.6937, 3.7235, 3.7612, 3.7998, 3.8296),
    (3.6307, 3.6584, 3.6940, 3.7306, 3.7583),
)
TYPICAL_VCTRL_LOAD_F = 0.672e-12

# Corner figures from the vco and pump benches (schematic). scale matches the
# top of the range, gain the corner's extreme Kvco, and the fine step and
# vctrl load are the corner's worst figures, used at every temperature.
CORNER_FIGURES = {
    "typical": {"vdd": 1.8, "temp": 27, "scale": 1.0, "gain": 1.0, "fine_step_hz": -16.0e6,
                "vctrl_load_f": TYPICAL_VCTRL_LOAD_F, "icp_r_v": 1.61},
    "slow": {"vdd": 1.71, "temp": 125, "scale": 4.168 / 4.3753, "gain": 0.86, "fine_step_hz": -20.3e6,
             "vctrl_load_f": 0.90e-12, "icp_r_v": 1.55},
    "fast": {"vdd": 1.89, "temp": -40, "scale": 4.561 / 4.3753, "gain": 1.06, "fine_step_hz": -13.8e6,
             "vctrl_load_f": 0.42e-12, "icp_r_v": 1.67},
}

# Drift at the architecture's budget of 100 MHz over -40 to 125 C, falling when hot
DRIFT_PER_C = -100e6 / 165 / 4.0e9
TEMPS = (-40, 27, 125)
FILTER = {"r_ohm": 12.5e3, "c1_f": 15e-12, "c2_f": 0.43e-12}
TRANSITION = {"on": 2.13e-6, "off": 2.13e-6, "forced": 0.51e-6}
PFD_PULSE_S = 0.44e-9


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return result.stdout.strip() or "unknown"


def provisional(corner):
    figures = CORNER_FIGURES[corner]
    vdd = figures["vdd"]
    bands = {}
    for temp in TEMPS:
        drift = 1 + DRIFT_PER_C * (temp - figures["temp"])
        table = {}
        for code, row in enumerate(TYPICAL_BANDS_GHZ):
            centre = row[2] * 1e9
            points = []
            for vctrl, value in zip(VCTRL_POINTS, row):
                frequency = figures["scale"] * drift * (centre + figures["gain"] * (value * 1e9 - centre))
                points.append([vctrl, round(frequency, -3)])
            table[str(code)] = points
        bands[str(temp)] = table
    return {
        "source": (
            f"provisional, python3 -m haytank.plant_cases provisional at {commit()}: typical bands from the loop"
            f" bench's band runs at 27 C scaled to the {corner} corner's range and Kvco from the vco bench, drift at"
            " the 100 MHz budget, Icp*R and the PFD pulse from the pump bench (schematic); a fixed plant for the unit tests"
        ),
        "corner": corner,
        "vdd": vdd,
        "corner_temp": figures["temp"],
        "reference_hz": 250e6,
        "divide": 16,
        "bands": bands,
        "fine_step_hz": {str(temp): figures["fine_step_hz"] for temp in TEMPS},
        "fine_transition_s": dict(TRANSITION),
        "icp_a": round(figures["icp_r_v"] / FILTER["r_ohm"], 9),
        "icp_mismatch": 0.02,
        "pfd_reset_s": PFD_PULSE_S,
        "compliance_v": [0.45, 1.35],
        "filter": dict(FILTER),
        "vctrl_load_f": figures["vctrl_load_f"],
        "window_v": [round(vdd / 3, 4), round(2 * vdd / 3, 4)],
        "hysteresis_v": 0.015,
        "force_mid_v": vdd / 2,
        "lock_window_s": 150e-12,
    }


def from_run(folder):
    path = Path(folder) / "plant.json"
    data = plant.load(path)
    if data["corner"] not in CORNERS:
        raise plant.PlantError(f"{path}: corner {data['corner']!r} is not one of {CORNERS}")
    try:
        name = path.resolve().relative_to(ROOT)
    except ValueError:
        name = path.name
    data = dict(data)
    data["source"] = f"python3 -m haytank.plant_cases runs from {name} at {commit()}; that run: {data['source']}"
    return data


# Extra drift of the wide plant at each end, on top of the provisional 100 MHz
WIDE_SHIFT_HZ = {"-40": 10e6, "125": -10e6}


def drift_wide():
    data = plant.load(CASES / "plant_provisional_typical.json")
    data = json.loads(json.dumps(data))
    for temp, shift in WIDE_SHIFT_HZ.items():
        for points in data["bands"][temp].values():
            for point in points:
                point[1] += shift
    data["source"] = (
        "tests/cases/plant_provisional_typical.json with every band at -40 C moved 10 MHz up and at 125 C "
        "10 MHz down, 122 MHz of drift over the range against the 100 MHz budget; a fixed plant for the drift "
        "tests, written by python3 -m haytank.plant_cases drift-wide"
    )
    return data


def write(data, kind="", name=None):
    plant.load(data)
    path = CASES / (name or f"plant_{kind}{data['corner']}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in data.items()]
    path.write_text("{\n" + ",\n".join(lines) + "\n}\n")
    return path


def main(argv):
    if argv[:1] == ["provisional"] and len(argv) == 1:
        paths = [write(provisional(corner), "provisional_") for corner in CORNERS]
    elif argv[:1] == ["drift-wide"] and len(argv) == 1:
        paths = [write(drift_wide(), name="drift_wide_typical.json")]
    elif argv[:1] == ["runs"] and len(argv) > 1:
        paths = [write(from_run(folder)) for folder in argv[1:]]
    else:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
