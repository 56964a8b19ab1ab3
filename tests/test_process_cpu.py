import pytest

from haytank import process_cpu


def stat_line(pid, command, parent, user, system):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 10
    return f"{pid} ({command}) " + " ".join(fields) + "\n"


def fake_proc(tmp_path, processes):
    for pid, command, parent, user, system in processes:
        folder = tmp_path / str(pid)
        folder.mkdir()
        (folder / "stat").write_text(stat_line(pid, command, parent, user, system))
    return tmp_path


# python3 under sh under ngspice under bash
CHAIN = [(40, "python3", 30, 5, 2), (30, "sh", 20, 0, 0), (20, "ngspice", 10, 322, 100), (10, "bash", 1, 7, 9)]


def test_nearest_ngspice_ancestor(tmp_path):
    proc = fake_proc(tmp_path, CHAIN)
    assert process_cpu.ancestor_seconds(pid=40, proc=proc, ticks_per_second=100) == pytest.approx(4.22)


def test_user_and_system_both_count(tmp_path):
    proc = fake_proc(tmp_path, [(40, "sh", 20, 0, 0), (20, "ngspice", 1, 100, 300)])
    assert process_cpu.ancestor_seconds(pid=40, proc=proc, ticks_per_second=100) == pytest.approx(4.0)
    proc_swapped = tmp_path / "swapped"
    proc_swapped.mkdir()
    fake_proc(proc_swapped, [(40, "sh", 20, 0, 0), (20, "ngspice", 1, 300, 100)])
    assert process_cpu.ancestor_seconds(pid=40, proc=proc_swapped, ticks_per_second=100) == pytest.approx(4.0)


def test_command_with_spaces_and_parentheses(tmp_path):
    proc = fake_proc(tmp_path, [(40, "sh", 20, 0, 0), (20, "odd (name) x", 1, 50, 50)])
    assert process_cpu.read_stat(20, proc) == ("odd (name) x", 1, 100)
    with pytest.raises(process_cpu.ProcessError, match="no ancestor"):
        process_cpu.ancestor_seconds(pid=40, proc=proc, ticks_per_second=100)


def test_no_ngspice_fails(tmp_path):
    proc = fake_proc(tmp_path, [(40, "python3", 30, 5, 2), (30, "bash", 1, 0, 0)])
    with pytest.raises(process_cpu.ProcessError, match="no ancestor"):
        process_cpu.ancestor_seconds(pid=40, proc=proc, ticks_per_second=100)


def test_missing_and_garbled_stat_fail(tmp_path):
    proc = fake_proc(tmp_path, [(40, "sh", 20, 0, 0)])
    with pytest.raises(process_cpu.ProcessError, match="cannot be read"):
        process_cpu.ancestor_seconds(pid=40, proc=proc, ticks_per_second=100)
    (tmp_path / "20").mkdir()
    (tmp_path / "20" / "stat").write_text("20 (ngspice) S 1 x y\n")
    with pytest.raises(process_cpu.ProcessError, match="garbled"):
        process_cpu.ancestor_seconds(pid=40, proc=proc, ticks_per_second=100)
    (tmp_path / "20" / "stat").write_text("20 ngspice S 1\n")
    with pytest.raises(process_cpu.ProcessError, match="parentheses"):
        process_cpu.read_stat(20, proc)


def test_this_process_is_read(tmp_path):
    command, parent, ticks = process_cpu.read_stat("self")
    assert parent > 0 and ticks >= 0 and command
