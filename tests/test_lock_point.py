"""The lock-point search of the lock-window decks on the real detector and pump, from a clean and a stuck start."""

import os
from pathlib import Path

import pytest

from haytank.spice import figures, run

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("bias", "pfd", "pump", "lock_flop")

# typical corner, nominal devices, as signoff's header lists them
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
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")


def header():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit's models cannot be read"
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    lines = [f".param {switch}" for switch in SWITCHES]
    for name in MODEL_FILES:
        assert (combined / name).is_file(), f"the kit lacks {name}"
        lines.append(f".include {combined / name}")
    cells = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    lines += [".temp 27", ".param vdd=1.8", f'.include "{cells}"']
    lines += [f".include {ROOT / 'cells' / f'{cell}.spice'}" for cell in CELLS]
    return "\n".join(lines) + "\n"


def search_deck(name, initial):
    """The deck's circuit and its lock-point search alone, with an optional .ic on the detector."""
    text = (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))
    circuit = text[:text.index(".control")]
    control = text[text.index(".control"):text.index("if $lock_found = 1")]
    report = """let up_start = v(up)[0]
echo up_start_v = $&up_start
if $lock_found = 1
  echo lock_point_ps = $lock
end
.endc
.end
"""
    return circuit.replace("\n", "\n" + header(), 1) + initial + "\n" + control + report


def test_lock_point_from_a_detector_stuck_with_up_set(tmp_path):
    # The .ic holds up high through the operating point, as a mismatch
    # sample's DC solution did, so the first cycle carries about 185 fC.
    # lockflop.sp holds the same search, which test_bench_decks compares.
    clean = figures(run(search_deck("lockwindow.sp", ""), tmp_path / "clean", "search"))
    stuck = figures(run(search_deck("lockwindow.sp", ".ic v(up)={vdd}"), tmp_path / "stuck", "search"))
    assert clean["up_start_v"] < 0.18
    assert stuck["up_start_v"] > 1.62
    assert abs(clean["lock_point_ps"]) < 100
    assert stuck["lock_point_ps"] == pytest.approx(clean["lock_point_ps"], abs=1.0)
