import pytest

from haytank import spice
from haytank.spice import Pipe, SimulationError, corner, figures, run, signoff_inputs

DIVIDER = """divider check
vin in 0 1.8
r1 in out 1k
r2 out 0 2k
{extra}
.op
.control
run
let vout = v(out)
print vout
{command}
.endc
.end
"""

LOG = """
Note: Compatibility modes selected: hs a

Circuit: divider check

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
vout = 1.200000e+00
Lock_Time = 1.5e-06
  power_mw =  3.24
offset_mv = -3.1
phase_error_ps = +12.5
tcross              =   1.74357e-09
Error: &vmax: no such variable.
vpeak = 
vin#branch                       -6.00000e-04
Total elapsed time (seconds) = 0.004
Maximum ngspice program size =   16.805 MB.
Note: Simulation executed from .control section
"""


# figures

def test_figures_reads_name_value_lines_only():
    assert figures(LOG) == {
        "vout": 1.2,
        "lock_time": 1.5e-6,
        "power_mw": 3.24,
        "offset_mv": -3.1,
        "phase_error_ps": 12.5,
        "tcross": 1.74357e-9,
    }


def test_figures_of_empty_log():
    assert figures("") == {}


# run

def test_run_divider(tmp_path):
    log = run(DIVIDER.format(extra="", command=""), tmp_path / "runs", "divider")
    assert figures(log)["vout"] == pytest.approx(1.2, rel=1e-9)
    assert (tmp_path / "runs" / "divider.log").read_text() == log


@pytest.mark.parametrize(
    "extra, command",
    [
        ("x1 out 0 nosuchcell", ""),
        ("m1 out in 0 0 nosuchmos w=1u l=1u", ""),
        ("q1 out in 0 nosuchbjt", ""),
        ("", "let missing = v(nosuchnode)"),
    ],
    ids=["unknown subcircuit", "unknown mos model", "unknown bjt model", "unknown vector"],
)
def test_run_deck_with_error_fails(tmp_path, extra, command):
    with pytest.raises(SimulationError):
        run(DIVIDER.format(extra=extra, command=command), tmp_path, "broken")


# signoff_inputs

@pytest.fixture
def signoff_paths(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    folder = tmp_path / "runs" / "loop"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return header, netlist, folder


def test_signoff_inputs_makes_run_folder(signoff_paths):
    assert signoff_inputs() == signoff_paths
    assert signoff_paths[2].is_dir()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_signoff_inputs_unset_variable_fails(signoff_paths, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SimulationError):
        signoff_inputs()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_signoff_inputs_empty_variable_fails(signoff_paths, monkeypatch, name):
    monkeypatch.setenv(name, "")
    with pytest.raises(SimulationError):
        signoff_inputs()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_signoff_inputs_missing_file_fails(signoff_paths, monkeypatch, tmp_path, name):
    monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    with pytest.raises(SimulationError):
        signoff_inputs()


# corner

@pytest.fixture
def slow_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")


def test_corner_reads_variables(slow_corner):
    assert corner() == ("slow", 1.71, 125.0)


def test_corner_garbled_supply_fails(slow_corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71V")
    with pytest.raises(SimulationError):
        corner()


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_corner_missing_variable_fails(slow_corner, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SimulationError):
        corner()


def test_stepping_warnings_on_the_way_to_a_good_point_pass():
    log = (
        "Warning: Dynamic gmin stepping failed\n"
        "Note: Starting true gmin stepping\n"
        "Warning: True gmin stepping failed\n"
        "Note: Source stepping completed\n"
    )
    assert spice.FATAL.search(log) is None
    assert spice.FATAL.search(log + "Warning: source stepping failed\n") is not None


NETLIST = """* two cells
.subckt first a b
r1 a b 1k ; wire
.ends
.subckt SECOND a b w=1
c1 a
+ b 2f $ plate
x1 a b first
.ends second
"""


def test_subcircuit_joins_continuations_and_keeps_line_numbers():
    assert spice.subcircuit(NETLIST, "second") == [(6, "c1 a b 2f"), (8, "x1 a b first")]
    assert spice.subcircuit(NETLIST, "first") == [(3, "r1 a b 1k")]


@pytest.mark.parametrize("text, name", [
    (NETLIST.replace(".subckt first", ".subckt third"), "first"),
    (NETLIST + NETLIST, "first"),
    (NETLIST.replace(".ends second", ""), "second"),
    (NETLIST.replace(".ends\n", "", 1), "first"),
    ("+ leading continuation\n" + NETLIST, "first"),
])
def test_subcircuit_missing_twice_or_garbled_fails(text, name):
    with pytest.raises(spice.NetlistError):
        spice.subcircuit(text, name)


def test_subcircuit_errors_name_the_source():
    with pytest.raises(spice.NetlistError, match=r"^cells/x\.spice line 1: continuation"):
        spice.subcircuit("+ a\n", "first", "cells/x.spice")
    with pytest.raises(spice.NetlistError, match=r"^subcircuit first found 0 times"):
        spice.subcircuit("", "first")


def test_print_figures_adds_cpu_time(capsys):
    spice.print_figures({"gain_db": 12.5, "offset_mv": -0.25})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["gain_db = 12.5", "offset_mv = -0.25"]
    assert lines[2].startswith("cpu_min = ")


def test_print_figures_refuses_non_finite():
    for value in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            spice.print_figures({"gain_db": value})


# Pipe

def test_pipe_takes_runs_in_turn(tmp_path):
    deck = "* divider\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 2k\n.end\n"
    with Pipe(deck, tmp_path, "divider") as pipe:
        first = pipe.send(["op", "let vo = v(out)", "print vo"])
        second = pipe.send(["alter r2 1k", "op", "let vo = v(out)", "print vo"])
    assert figures(first)["vo"] == pytest.approx(1.2, rel=1e-9)
    assert figures(second)["vo"] == pytest.approx(0.9, rel=1e-9)
    assert "alter r2 1k" in (tmp_path / "divider.log").read_text()


def test_pipe_fails_on_an_error_or_a_control_block(tmp_path):
    deck = "* divider\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 2k\n.end\n"
    with pytest.raises(SimulationError, match="failed"):
        with Pipe(deck, tmp_path, "broken") as pipe:
            pipe.send(["op", "let missing = v(nosuchnode)"])
    assert (tmp_path / "broken.log").is_file()
    with pytest.raises(SimulationError, match="control block"):
        Pipe(deck.replace(".end", ".control\nop\n.endc\n.end"), tmp_path, "control")
