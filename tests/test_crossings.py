import shutil
from pathlib import Path

import pytest

from haytank.crossings import (
    CrossingError,
    collect_run,
    is_miss,
    judge,
    load_configuration,
    main,
    read_cpu_seconds,
    read_pending,
    read_values,
)

CASES = Path("tests/cases")
CONFIG = CASES / "crossings_config.toml"


def make_run(folder, bench, corner, values=None, log=None, status="0", time="12.5 0.5"):
    run = folder / f"{bench}.{corner}"
    (run / "spec").mkdir(parents=True)
    if values:
        shutil.copy(CASES / values, run / "spec" / "values.csv")
    if log:
        (run / "spec" / bench / corner).mkdir(parents=True)
        shutil.copy(CASES / log, run / "spec" / bench / corner / "run.log")
    if status is not None:
        (folder / f"{bench}.{corner}.status").write_text(status + "\n")
    if time is not None:
        (folder / f"{bench}.{corner}.time").write_text(time + "\n")
    return run


def verdicts(run):
    return {result["row"]["name"]: result["verdict"] for result in run["rows"]}


def test_configuration_follows_its_include():
    rows, corners = load_configuration(CONFIG)
    assert set(corners) == {"cold", "hot"}
    assert corners["cold"]["temp"] == -40
    assert rows["range_high"]["min"] == 4.1
    assert rows["fine_step"]["max"] == -14


def test_known_values_read_exactly():
    values = read_values(CASES / "crossings_values.csv")
    assert values == {
        "range_high": [4.149],
        "stress": [1.47],
        "fine_step": [-16.2],
        "self_oscillation": [2.457],
    }


def test_garbled_values_fail(tmp_path):
    with pytest.raises(CrossingError, match="not a number"):
        read_values(CASES / "crossings_garbled.csv")

    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nstress,cold,1.47\n")
    with pytest.raises(CrossingError, match="expected 5 fields"):
        read_values(short)

    headless = tmp_path / "headless.csv"
    headless.write_text("stress,cold,1.47,V,schematic\n")
    with pytest.raises(CrossingError, match="header"):
        read_values(headless)


def test_limits_catch_factor_and_sign():
    rows, _ = load_configuration(CONFIG)
    assert judge(rows["range_high"], [4.149]) == "met"
    assert judge(rows["range_high"], [4.149 / 2]) == "missed"
    assert judge(rows["fine_step"], [-16.2]) == "met"
    assert judge(rows["fine_step"], [16.2]) == "missed"
    assert judge(rows["fine_step"], [-32.4]) == "missed"
    assert judge(rows["stress"], [2 * 1.47]) == "missed"
    assert judge(rows["self_oscillation"], [2.457]) == "printed"
    assert judge(rows["stress"], [float("nan")]) == "missed"


def test_worst_of_several_values_in_both_orders():
    rows, _ = load_configuration(CONFIG)
    assert judge(rows["stress"], [1.47, 2.1]) == "missed"
    assert judge(rows["stress"], [2.1, 1.47]) == "missed"
    assert judge(rows["range_high"], [4.2, 4.0]) == "missed"
    assert judge(rows["range_high"], [4.0, 4.2]) == "missed"


def test_run_with_known_values(tmp_path):
    rows, _ = load_configuration(CONFIG)
    run = collect_run(make_run(tmp_path, "vco", "cold", values="crossings_values.csv"), "vco", rows)
    assert verdicts(run) == {"range_high": "met", "stress": "met", "fine_step": "met", "self_oscillation": "printed"}
    assert run["cpu"] == pytest.approx(13.0)
    assert run["status"] == 0


def test_missing_values_are_misses(tmp_path):
    rows, _ = load_configuration(CONFIG)
    run = collect_run(make_run(tmp_path, "vco", "cold", status="1"), "vco", rows)
    assert set(verdicts(run).values()) == {"no figure"}
    assert all(is_miss(result) for result in run["rows"] if not result["row"].get("stretch"))


def test_absent_run_is_not_a_pass(tmp_path):
    rows, _ = load_configuration(CONFIG)
    run = collect_run(tmp_path / "vco.hot", "vco", rows)
    assert set(verdicts(run).values()) == {"not run"}
    assert run["cpu"] is None


def test_nominal_buffer_from_its_log(tmp_path):
    rows, _ = load_configuration(CONFIG)
    run = collect_run(make_run(tmp_path, "buffer", "cold", log="crossings_buffer.log"), "buffer", rows)
    assert verdicts(run) == {"duty_cycle_min": "met", "duty_cycle_max": "missed"}
    assert run["rows"][0]["values"] == [53.2]


def test_nominal_figures_of_several_runs_are_all_judged(tmp_path):
    rows, _ = load_configuration(CONFIG)
    folder = make_run(tmp_path, "buffer", "cold", log="crossings_buffer.log")
    second = folder / "spec" / "buffer" / "cold_vdd_1.71"
    second.mkdir(parents=True)
    (second / "run.log").write_text("duty_pct = 50.1\n")
    run = collect_run(folder, "buffer", rows)
    assert sorted(run["rows"][0]["values"]) == [50.1, 53.2]
    assert verdicts(run) == {"duty_cycle_min": "met", "duty_cycle_max": "missed"}


def test_time_file(tmp_path):
    path = tmp_path / "run.time"
    path.write_text("Command exited with non-zero status 1\n61.5 1.25\n")
    assert read_cpu_seconds(path) == pytest.approx(62.75)
    path.write_text("61.5\n")
    with pytest.raises(CrossingError):
        read_cpu_seconds(path)
    assert read_cpu_seconds(tmp_path / "absent.time") is None


def test_summary_and_exit(tmp_path, capsys):
    arguments = [str(CONFIG), str(tmp_path), "--corners", "cold", "hot", "--benches", "vco"]
    make_run(tmp_path, "vco", "cold", values="crossings_values.csv")
    make_run(tmp_path, "vco", "hot", values="crossings_values.csv")
    assert main(arguments + ["--output", str(tmp_path / "summary.md")]) == 0
    text = (tmp_path / "summary.md").read_text()
    assert "| vco | fine_step | -18 to -14 | MHz | -16.2 | -16.2 |" in text
    assert "0 of 8 row figures missed" in text

    shutil.rmtree(tmp_path / "vco.hot")
    assert main(arguments) == 1
    assert "| vco | stress | at most 1.98 | V | 1.47 | no figure |" in capsys.readouterr().out

    (tmp_path / "vco.hot.status").unlink()
    (tmp_path / "vco.hot.time").unlink()
    assert main(arguments) == 1
    assert "| vco | stress | at most 1.98 | V | 1.47 | not run |" in capsys.readouterr().out


def test_failed_run_with_rows_met_fails(tmp_path):
    make_run(tmp_path, "vco", "cold", values="crossings_values.csv", status="1")
    assert main([str(CONFIG), str(tmp_path), "--corners", "cold", "--benches", "vco"]) == 1


def test_garbled_run_and_unknown_corner_fail(tmp_path):
    make_run(tmp_path, "vco", "cold", values="crossings_garbled.csv")
    assert main([str(CONFIG), str(tmp_path), "--corners", "cold", "--benches", "vco"]) == 2
    assert main([str(CONFIG), str(tmp_path), "--corners", "nokit_corner", "--benches", "vco"]) == 2


def test_pending_rows_are_marked_yet_still_missed(tmp_path, capsys):
    assert read_pending(CASES / "crossings_pending") == {"fine_step", "*"}
    with pytest.raises(CrossingError):
        read_pending(tmp_path / "absent")

    make_run(tmp_path, "vco", "cold", values="crossings_values.csv")
    values = tmp_path / "vco.cold" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("-16.2", "-20.5").replace("1.47", "2.5"))
    arguments = [str(CONFIG), str(tmp_path), "--corners", "cold", "--benches", "vco"]
    assert main(arguments + ["--pending", str(CASES / "crossings_pending")]) == 1
    text = capsys.readouterr().out
    assert "| vco | fine_step | -18 to -14 | MHz | -20.5, missed, pending |" in text
    assert "| vco | stress | at most 1.98 | V | 2.5, missed |" in text
    assert "2 of 4 row figures missed or absent (1 on rows already pending)" in text
