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


def reference_text(copies):
    lines = [f"cores = {len(copies)}"] + [f"copy {index} reference_cpu_s = {value}" for index, value in enumerate(copies, 1)]
    return "\n".join(lines) + "\n"


def ci_tree(root, before=(50.0, 60.0), after=(70.0, 60.0), loop_minutes=8.0):
    """A CI build folder in which every bench run costs one minute, the loop loop_minutes."""
    logs = root / "logs"
    write(logs / "reference_before.txt", reference_text(before))
    write(logs / "reference_after.txt", reference_text(after))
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
    whole = benches + 120 + 180 + 60 + sum(before) + sum(after)
    write(logs / "ci_times.txt", f"0m0.100s 0m0.050s\n{int(whole // 60)}m{whole % 60:.3f}s 0m0.000s\n")
    return root


def by_name(rows):
    return {name: (seconds, units, budget) for name, seconds, units, budget in rows}


def test_known_tree(tmp_path):
    rows, reference = cpu_table.table(ci_tree(tmp_path))
    assert reference.unit == pytest.approx(60.0)
    assert reference.cores == [2, 2]
    lines = by_name(rows)
    assert lines["loop"][0] == pytest.approx(3 * 8 * 60)
    assert lines["loop"][1] == pytest.approx(24.0)
    assert lines["model and nominal"][1] == pytest.approx(6.0)
    # the divider line holds the haytank bench and the whole divider configuration
    assert lines["divider, both configurations"][0] == pytest.approx(180 + 180)
    assert lines["faults and the sign-off command's own work"][0] == pytest.approx(120)
    assert lines["unit tests and set-up"][0] == pytest.approx(60, abs=0.01)
    # the reference runs stand apart, outside the whole
    assert lines["reference runs, apart from the whole"][0] == pytest.approx(240, abs=0.01)
    assert lines["reference runs, apart from the whole"][1] == pytest.approx(4.0, abs=0.001)
    assert lines["reference runs, apart from the whole"][2] is None
    whole = lines["whole of .ci/run, less the reference runs"]
    parts = [value[1] for name, value in lines.items() if not name.startswith(("whole", "reference"))]
    assert whole[1] == pytest.approx(sum(parts))
    assert whole[2] == 70.0


def test_reference_is_the_mean_of_every_copy_in_either_order(tmp_path):
    first = cpu_table.Reference(ci_tree(tmp_path / "a", before=(40.0, 80.0), after=(30.0, 90.0)) / "logs")
    second = cpu_table.Reference(ci_tree(tmp_path / "b", before=(90.0, 30.0), after=(80.0, 40.0)) / "logs")
    assert first.unit == second.unit == pytest.approx(60.0)
    assert first.spread == second.spread == pytest.approx(1.0)
    assert first.total == second.total == pytest.approx(240.0)


def test_one_core_reference(tmp_path):
    reference = cpu_table.Reference(ci_tree(tmp_path, before=(50.0,), after=(70.0,)) / "logs")
    assert reference.unit == pytest.approx(60.0)
    assert reference.cores == [1, 1]
    assert reference.spread == pytest.approx(20 / 60)


def test_slower_reference_shrinks_every_line(tmp_path):
    fast = by_name(cpu_table.table(ci_tree(tmp_path / "a", before=(50.0, 50.0), after=(50.0, 50.0)))[0])
    slow = by_name(cpu_table.table(ci_tree(tmp_path / "b", before=(100.0, 100.0), after=(100.0, 100.0)))[0])
    assert slow["loop"][1] == pytest.approx(fast["loop"][1] / 2)


@pytest.mark.parametrize("text, match", [
    ("cores = 2\ncopy 1 reference_cpu_s = 60\ncopy 2 failed: ngspice exited 1: error\n", "failed"),
    ("cores = 2\ncopy 1 reference_cpu_s = 60\n", "1 copies for 2 cores"),
    ("cores = 2\ncopy 1 reference_cpu_s = 60\ncopy 1 reference_cpu_s = 60\n", "copies for 2 cores"),
    ("cores = 2\ncopy 1 reference_cpu_s = 60\ncopy 2 reference_cpu_s = slow\n", "garbled"),
    ("cores = 2\ncopy 1 reference_cpu_s = 60\ncopy 2 took 60 s\n", "cannot be read"),
    ("cores = 2\ncopy 1 reference_cpu_s = 60\ncopy 2 reference_cpu_s = 0\n", "no CPU"),
    ("copy 1 reference_cpu_s = 60\n", "core lines"),
    ("cores = two\ncopy 1 reference_cpu_s = 60\n", "garbled"),
])
def test_broken_reference_fails(tmp_path, text, match):
    root = ci_tree(tmp_path)
    write(root / "logs" / "reference_after.txt", text)
    with pytest.raises(TableError, match=match):
        cpu_table.table(root)


def test_core_count_that_changes_fails(tmp_path):
    root = ci_tree(tmp_path, before=(60.0, 60.0), after=(60.0,))
    with pytest.raises(TableError, match="cores"):
        cpu_table.table(root)


def test_reference_report_reads_back(tmp_path):
    text = reference_cpu.report([(61.234, 7.3e-9), (58.0, 7.3e-9), (63.5, 7.3e-9)])
    write(tmp_path / "logs" / "reference_before.txt", text)
    write(tmp_path / "logs" / "reference_after.txt", text)
    reference = cpu_table.Reference(tmp_path / "logs")
    assert reference.cores == [3, 3]
    assert reference.unit == pytest.approx((61.23 + 58.0 + 63.5) / 3)


def test_failed_copy_is_reported_and_fails_the_table(tmp_path):
    text = reference_cpu.report([(61.0, 7.3e-9), ReferenceError("ngspice exited 1: no models")])
    assert "copy 2 failed: ngspice exited 1" in text
    root = ci_tree(tmp_path)
    write(root / "logs" / "reference_before.txt", text)
    with pytest.raises(TableError, match="copy 2 failed"):
        cpu_table.table(root)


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
    ("reference_after.txt", "reference_cpu_s = 60\n"),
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

def test_main_prints_the_unit_and_every_line(tmp_path, capsys):
    assert cpu_table.main([str(ci_tree(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "run on 2 cores at once" in out
    assert "unit 60.0 s, the mean of 4 copies from 50.0 to 70.0 s" in out
    loop = next(line for line in out.splitlines() if line.startswith("loop "))
    assert loop.split()[1:4] == ["24.00", "24.00", "24.0"]
    reference = next(line for line in out.splitlines() if line.startswith("reference runs"))
    assert reference.split()[-1] == "4.00"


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


def fake_kit(root):
    combined = root / "sky130A" / "libs.tech" / "combined"
    for name in reference_cpu.MODEL_FILES:
        write(combined / name, "")
    return root


def fake_ngspice(path, body):
    write(path, "#!/bin/sh\n" + body)
    path.chmod(0o755)
    return str(path)


def test_copies_run_at_once_and_read_their_own_cpu(tmp_path):
    # copy N counts 4 ** (N - 1) times as far, so a copy that read another's
    # time, or the sum of all, would break the order 1 : 4 : 16. The bounds
    # are wide, since the CPU time of a count moves with what else the
    # machine runs: a copy beside another on the same core's second thread
    # runs about half as fast, and ratios from 1.3 to 2.8 were seen here with
    # 1 : 2 : 3.
    spin = ("index=$(basename \"$PWD\" | tr -dc 0-9); count=0; limit=$((40000 << (2 * (index - 1)))); "
            "while [ $count -lt $limit ]; do count=$((count + 1)); done\n")
    ngspice = fake_ngspice(tmp_path / "ngspice", spin + "echo 'period = 7.303e-09'\n")
    results = reference_cpu.copies(fake_kit(tmp_path / "kit"), 3, ngspice=ngspice)
    assert len(results) == 3
    seconds = [result[0] for result in results]
    assert all(result[1] == pytest.approx(7.303e-9) for result in results)
    assert seconds[0] > 0.02
    assert 1.8 < seconds[1] / seconds[0] < 9.0
    assert 1.8 < seconds[2] / seconds[1] < 9.0


def test_a_failing_copy_is_an_error_not_a_figure(tmp_path):
    ngspice = fake_ngspice(tmp_path / "ngspice", "echo 'period = 7.303e-09'\nexit 1\n")
    results = reference_cpu.copies(fake_kit(tmp_path / "kit"), 2, ngspice=ngspice)
    assert all(isinstance(result, ReferenceError) for result in results)
    assert "exited 1" in str(results[0])


def test_main_fails_without_a_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    output = tmp_path / "reference.txt"
    assert reference_cpu.main(["--copies", "2", "--output", str(output)]) == 1
    text = output.read_text()
    assert text.startswith("cores = 2\n")
    assert text.count("failed: the kit under") == 2
