from pathlib import Path

import pytest

from haytank.crossings import CrossingError, is_miss, main, read_cpu_seconds, read_table

# Trimmed spec/table.md of signoff sim benches/crossings.toml BENCH --corner C --at temp=T --samples 0 -j 1,
# on the schematics of the working tree at commit d0a712c: lockflop at ss_cold (-40 C) and tt_rc_low (27 C), window at ss_cold
CASES = Path("tests/cases")
COLD = CASES / "crossings_lockflop_ss_cold.md"
LOW = CASES / "crossings_lockflop_tt_rc_low.md"
WINDOW = CASES / "crossings_window_ss_cold.md"

ALIGNED = "in_window with ref and fb aligned"
LATE_HOT = "in_window with fb 100 ps late, fast corner at 125 C and 1.71 V"


def make_run(folder, bench, corner, text, status="0", time="41.63 0.45"):
    run = folder / f"{bench}.{corner}"
    (run / "spec").mkdir(parents=True)
    if text is not None:
        (run / "spec" / "table.md").write_text(text)
    if status is not None:
        (folder / f"{bench}.{corner}.status").write_text(status + "\n")
    (folder / f"{bench}.{corner}.time").write_text(time + "\n")


def reversed_rows(text):
    lines = text.splitlines()
    return "\n".join(lines[:2] + lines[:1:-1]) + "\n"


def lockflop_pair(folder, low_text=None, low_status="1"):
    make_run(folder, "lockflop", "ss_cold", COLD.read_text())
    make_run(folder, "lockflop", "tt_rc_low", low_text or LOW.read_text(), low_status,
             "Command exited with non-zero status 1\n38.25 0.43")
    return [str(folder), "--corners", "ss_cold", "tt_rc_low", "--benches", "lockflop"]


def test_met_and_missed_statuses():
    rows = read_table(LOW)
    assert {label: row["Status"] for label, row in rows.items()} == {
        ALIGNED: "met on the schematic",
        "in_window with fb 100 ps early": "met on the schematic",
        "in_window with fb 200 ps early, slow corner at -40 C": "met on the schematic",
        LATE_HOT: "missed on the schematic",
    }
    assert [label for label, row in rows.items() if is_miss(row)] == [LATE_HOT]
    assert rows[LATE_HOT]["Worst"] == "0"
    assert not any(map(is_miss, read_table(COLD).values()))


def test_summary_and_exit(tmp_path, capsys):
    arguments = lockflop_pair(tmp_path)
    assert main(arguments + ["--output", str(tmp_path / "summary.md")]) == 1
    text = (tmp_path / "summary.md").read_text()
    assert text == capsys.readouterr().out
    assert f"| lockflop | {LATE_HOT} | 1, met on the schematic | 0, missed on the schematic |" in text
    assert f"| lockflop | {ALIGNED} | 1, met on the schematic | 1, met on the schematic |" in text
    assert "| lockflop | 0.70 | 0.64, exit 1 |" in text
    assert text.endswith("1 of 8 row cells missed or not measured, and 1 of 2 runs exited non-zero.\n")

    make_run(tmp_path, "lockflop", "tt_rc_high", COLD.read_text())
    assert main([str(tmp_path), "--corners", "ss_cold", "tt_rc_high", "--benches", "lockflop"]) == 0
    assert "0 of 8 row cells missed" in capsys.readouterr().out


def test_both_orders_of_rows(tmp_path, capsys):
    assert read_table(LOW) == read_table_text(tmp_path, reversed_rows(LOW.read_text()))

    outputs = []
    for low_text in (LOW.read_text(), reversed_rows(LOW.read_text())):
        folder = tmp_path / str(len(outputs))
        assert main(lockflop_pair(folder, low_text)) == 1
        outputs.append(sorted(capsys.readouterr().out.splitlines()))
    assert outputs[0] == outputs[1]


def read_table_text(folder, text):
    path = folder / "table.md"
    path.write_text(text)
    return read_table(path)


def test_unreadable_tables_fail(tmp_path, capsys):
    make_run(tmp_path, "lockflop", "ss_cold", None, status="2")
    assert main([str(tmp_path), "--corners", "ss_cold", "--benches", "lockflop"]) == 2
    error = capsys.readouterr().err
    assert "table.md is missing" in error and "exited 2" in error

    text = LOW.read_text()
    with pytest.raises(CrossingError, match="status 'mett on the schematic'"):
        read_table_text(tmp_path, text.replace("| met on", "| mett on", 1))
    with pytest.raises(CrossingError, match="status ''"):
        read_table_text(tmp_path, text.replace("| missed on the schematic |", "|  |"))
    with pytest.raises(CrossingError, match="no column Status"):
        read_table_text(tmp_path, text.replace("| Status |", "| State |"))
    with pytest.raises(CrossingError, match="expected 8 cells, found 7"):
        read_table_text(tmp_path, text.replace(" 0 | 0 | missed", " 0 | missed"))
    with pytest.raises(CrossingError, match="line under the header"):
        read_table_text(tmp_path, "\n".join(text.splitlines()[::2]))
    with pytest.raises(CrossingError, match="appears twice"):
        read_table_text(tmp_path, text + text.splitlines()[2] + "\n")

    assert main(lockflop_pair(tmp_path / "garbled", text.replace("| met on", "| mett on", 1))) == 2
    assert "mett" in capsys.readouterr().err


def test_failed_run_with_rows_met_fails(tmp_path, capsys):
    assert main(lockflop_pair(tmp_path, COLD.read_text(), low_status="2")) == 1
    text = capsys.readouterr().out
    assert "| lockflop | 0.70 | 0.64, exit 2 |" in text
    assert "0 of 8 row cells missed or not measured, and 1 of 2 runs exited non-zero." in text

    (tmp_path / "lockflop.tt_rc_low.status").unlink()
    assert main([str(tmp_path), "--corners", "tt_rc_low", "--benches", "lockflop"]) == 2
    assert "status is missing" in capsys.readouterr().err


def test_stretch_absent_and_unmeasured_rows(tmp_path, capsys):
    stretch = LOW.read_text().replace("missed on the schematic", "missed on the schematic (stretch)")
    assert main(lockflop_pair(tmp_path / "stretch", stretch, low_status="0")) == 0
    capsys.readouterr()

    unmeasured = LOW.read_text().replace("| 0 |  | tt_rc_low temp=27.0 vdd=1.71 | 0 | 0 | missed on the schematic |", "|  |  |  |  |  | not measured |")
    assert read_table_text(tmp_path, unmeasured)[LATE_HOT]["Worst"] == ""
    assert main(lockflop_pair(tmp_path / "unmeasured", unmeasured, low_status="0")) == 1
    assert f"| {LATE_HOT} | 1, met on the schematic | not measured |" in capsys.readouterr().out

    absent = "\n".join(line for line in LOW.read_text().splitlines() if ALIGNED not in line) + "\n"
    assert main(lockflop_pair(tmp_path / "absent", absent, low_status="0")) == 1
    assert f"| {ALIGNED} | 1, met on the schematic | not in the table |" in capsys.readouterr().out


def test_escaped_bar_stays_in_its_cell(tmp_path):
    text = LOW.read_text().replace(ALIGNED, r"Largest \|Vgs\| of the pair")
    assert r"Largest \|Vgs\| of the pair" in read_table_text(tmp_path, text)


def test_empty_table_is_named(tmp_path, capsys):
    make_run(tmp_path, "window", "ss_cold", WINDOW.read_text(), time="2.36 0.16")
    assert read_table(WINDOW) == {}
    assert main([str(tmp_path), "--corners", "ss_cold", "--benches", "window"]) == 0
    text = capsys.readouterr().out
    assert "The tables of window hold no row" in text
    assert "| window | 0.04 |" in text


def test_time_file(tmp_path):
    path = tmp_path / "run.time"
    path.write_text("Command exited with non-zero status 1\n61.5 1.25\n")
    assert read_cpu_seconds(path) == pytest.approx(62.75)
    path.write_text("61.5\n")
    with pytest.raises(CrossingError, match="user system"):
        read_cpu_seconds(path)
    with pytest.raises(CrossingError, match="missing"):
        read_cpu_seconds(tmp_path / "absent.time")
