from pathlib import Path

import pytest

from haytank import cpu_table, reference_cpu
from haytank.cpu_table import TableError
from haytank.reference_cpu import ReferenceError

HAYTANK_BENCHES = ("loop", "model", "nominal", "vco", "pump", "divider", "buffer", "pump_dc", "window",
                   "lockflop", "lockwindow", "logic", "flow")
COMMANDS = {"loop", "model", "nominal", "vco", "pump", "divider", "logic", "flow"}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def ci_tree(root, reference=(50.0, 70.0), loop_minutes=8.0):
    """A CI build folder in which every bench run costs one minute, the loop loop_minutes."""
    logs = root / "logs"
    write(logs / "reference_before.txt", f"reference_cpu_s = {reference[0]}\n")
    write(logs / "reference_after.txt", f"reference_cpu_s = {reference[1]}\n")
    for bench in HAYTANK_BENCHES:
        minutes = loop_minutes if bench == "loop" else 1.0
        for corner in ("typical", "slow", "fast"):
            folder = root / "signoff" / "haytank" / "spec" / bench / corner
            if bench in COMMANDS:
                # the model prints partial totals before its last
                write(folder / "command.log", f"cpu_measure_min = 0.2\ncpu_min = 0.5\nx = 1\ncpu_min = {minutes}\n")
            else:
                write(folder / "run.log", f"duty_pct = 50\ncpu_s = {minutes * 60}\n")
    benches = (3 * 13 - 3 + 3 * loop_minutes) * 60
    write(logs / "haytank.time", f"haytank: 900.000 s wall, {benches + 110:.3f} s user, 10.000 s sys\n")
    write(logs / "divider.time", "divider: 100.000 s wall, 170.000 s user, 10.000 s sys\n")
    whole = benches + 120 + 180 + 60
    write(logs / "ci_times.txt", f"0m0.100s 0m0.050s\n{int(whole // 60)}m{whole % 60:.3f}s 0m0.000s\n")
    return root


def by_name(rows):
    return {name: (seconds, units, budget) for name, seconds, units, budget in rows}


def test_known_tree(tmp_path):
    rows, reference = cpu_table.table(ci_tree(tmp_path))
    assert reference == pytest.approx(60.0)
    lines = by_name(rows)
    assert lines["loop"][0] == pytest.approx(3 * 8 * 60)
    assert lines["loop"][1] == pytest.approx(24.0)
    assert lines["model and nominal"][1] == pytest.approx(6.0)
    # the divider line holds the haytank bench and the whole divider configuration
    assert lines["divider, both configurations"][0] == pytest.approx(180 + 180)
    assert lines["faults and the sign-off command's own work"][0] == pytest.approx(120)
    assert lines["unit tests, reference runs and set-up"][0] == pytest.approx(60, abs=0.01)
    whole = lines["whole of .ci/run"]
    assert whole[1] == pytest.approx(sum(value[1] for name, value in lines.items() if name != "whole of .ci/run"))


def test_reference_is_the_mean_in_either_order(tmp_path):
    first = cpu_table.reference_seconds(ci_tree(tmp_path / "a", reference=(40.0, 80.0)) / "logs")
    second = cpu_table.reference_seconds(ci_tree(tmp_path / "b", reference=(80.0, 40.0)) / "logs")
    assert first == second == pytest.approx(60.0)


def test_a_larger_loop_costs_more_units(tmp_path):
    small = by_name(cpu_table.table(ci_tree(tmp_path / "a", loop_minutes=4.0))[0])["loop"][1]
    large = by_name(cpu_table.table(ci_tree(tmp_path / "b", loop_minutes=8.0))[0])["loop"][1]
    assert large == pytest.approx(2 * small)


def test_run_without_cpu_line_fails(tmp_path):
    root = ci_tree(tmp_path)
    write(root / "signoff" / "haytank" / "spec" / "window" / "slow" / "run.log", "above_rising_v = 1.2\n")
    with pytest.raises(TableError, match="no CPU"):
        cpu_table.table(root)


def test_missing_bench_fails(tmp_path):
    root = ci_tree(tmp_path)
    for log in (root / "signoff" / "haytank" / "spec" / "lockwindow").rglob("run.log"):
        log.unlink()
    with pytest.raises(TableError, match="no run"):
        cpu_table.table(root)


@pytest.mark.parametrize("name, text", [
    ("reference_after.txt", "reference_cpu_s = fast\n"),
    ("reference_before.txt", ""),
    ("haytank.time", "haytank took a while\n"),
    ("ci_times.txt", "0m0.1s 0m0.0s\n"),
])
def test_garbled_logs_fail(tmp_path, name, text):
    root = ci_tree(tmp_path)
    write(root / "logs" / name, text)
    with pytest.raises(TableError):
        cpu_table.table(root)


def test_main_reports_a_missing_folder(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path / "nothing")]) == 1
    assert "cpu_table" in capsys.readouterr().err


# reference deck runner

def test_period_from_a_whole_log():
    log = "Note: no compatibility mode\nperiod              =  7.303196e-09 targ=  3.65e-08 trig=  2.92e-08\n"
    assert reference_cpu.period(log) == pytest.approx(7.303196e-9)


@pytest.mark.parametrize("log", [
    "",
    "period = failed\n",
    "period = 3.6e-09\n",
    "period = 7.3e-09\nperiod = 7.3e-09\n",
])
def test_period_from_a_broken_log_fails(log):
    with pytest.raises(ReferenceError):
        reference_cpu.period(log)


def test_models_of_a_missing_kit_fail(tmp_path):
    with pytest.raises(ReferenceError, match="lacks"):
        reference_cpu.models(tmp_path / "nokit")


def test_models_name_every_file(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in reference_cpu.MODEL_FILES:
        write(combined / name, "")
    text = reference_cpu.models(tmp_path)
    assert text.count(".include") == len(reference_cpu.MODEL_FILES)
    assert ".param mismatch_factor=1" in text


def test_committed_deck_is_the_reference():
    text = Path(reference_cpu.DECK).read_text()
    assert text.startswith("* CPU reference")
    assert ".tran 2p 700n 0 5p" in text
    assert text.count("stage\n") >= 31
