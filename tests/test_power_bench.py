import numpy as np
import pytest

from haytank import loop_deck, power_bench
from haytank.measure import MeasureError
from haytank.power_bench import SplitError

PORTS = {"buffer": ["in", "out", "vdd", "vss"], "filter": ["node", "vss"]}

TWO_BLOCKS = """\
* two buffers and a filter
.subckt top a b vdd vss
xfirst a middle vdd vss buffer
xsecond middle b
+ vdd vss buffer
xfilter b vss filter
cwire middle vss 5f
.ends top
"""

SPLIT = """\
.subckt top_supplies a b vdd vss vdd_first vdd_second
xfirst a middle vdd_first vss buffer
xsecond middle b vdd_second vss buffer
xfilter b vss filter
cwire middle vss 5f
.ends top_supplies
"""


def split(text, ports=PORTS):
    return power_bench.split_supplies(text, ports, top="top", split="top_supplies")


# Netlist parsing

def test_ports_of_every_subcircuit():
    netlist = ".subckt buffer in out\n+ vdd vss w=1\nm1 out in vss vss nfet\n.ends\n.SUBCKT Filter node vss\n.ends\n"
    assert power_bench.subcircuit_ports(netlist) == {"buffer": ["in", "out", "vdd", "vss"], "filter": ["node", "vss"]}


def test_two_blocks_split_exactly():
    text, nodes, own = split(TWO_BLOCKS)
    assert text == SPLIT
    assert nodes == {"xfirst": "vdd_first", "xsecond": "vdd_second"}
    assert own == {}


OWN_PIN = TWO_BLOCKS.replace(".subckt top a b vdd vss", ".subckt top a b c vdd vdd_out vss").replace(
    "xfilter b vss filter", "xfilter b vss filter\nxthird b c vdd_out vss buffer"
)


def test_block_on_its_own_pin_stays_there():
    text, nodes, own = split(OWN_PIN)
    assert nodes == {"xfirst": "vdd_first", "xsecond": "vdd_second"}
    assert own == {"xthird": "vdd_out"}
    assert "xthird b c vdd_out vss buffer" in text.splitlines()
    assert text.splitlines()[0] == ".subckt top_supplies a b c vdd vdd_out vss vdd_first vdd_second"


def test_own_pin_misused_fails():
    # unused, shared by two blocks, touched outside a block, or on a port that is not the supply
    with pytest.raises(SplitError):
        split(OWN_PIN.replace("xthird b c vdd_out vss buffer", "xthird b c vdd vss buffer"))
    with pytest.raises(SplitError):
        split(OWN_PIN.replace("+ vdd vss buffer", "+ vdd_out vss buffer"))
    with pytest.raises(SplitError):
        split(OWN_PIN.replace("cwire middle vss", "cwire middle vdd_out"))
    with pytest.raises(SplitError):
        split(OWN_PIN.replace("xthird b c vdd_out vss buffer", "xthird vdd_out c vdd vss buffer"))


def test_supply_port_found_by_position():
    ports = {**PORTS, "inverter": ["vdd", "in", "out", "vss"]}
    text, nodes, _ = split(TWO_BLOCKS.replace("a middle vdd vss buffer", "vdd a middle vss inverter"), ports)
    assert "xfirst vdd_first a middle vss inverter" in text
    assert nodes == {"xfirst": "vdd_first", "xsecond": "vdd_second"}
    with pytest.raises(SplitError):
        split(TWO_BLOCKS.replace("a middle vdd vss buffer", "a middle vdd vss inverter"), ports)


def test_missing_supply_port_fails():
    with pytest.raises(SplitError):
        split(TWO_BLOCKS.replace("+ vdd vss buffer", "+ vss vss buffer"))
    with pytest.raises(SplitError):
        split(TWO_BLOCKS.replace(".subckt top a b vdd vss", ".subckt top a b vcc vss"))


def test_garbled_lines_fail():
    with pytest.raises(SplitError):
        split(TWO_BLOCKS.replace("xfirst a middle vdd vss buffer", "xfirst a vdd vss buffer"))
    with pytest.raises(SplitError):
        split(TWO_BLOCKS.replace("vss buffer\nxfilter", "vss bufer\nxfilter"))
    with pytest.raises(SplitError):
        split(TWO_BLOCKS.replace(".ends top\n", ""))
    with pytest.raises(SplitError):
        split(TWO_BLOCKS.replace("cwire middle vss", "cwire middle vdd"))
    with pytest.raises(SplitError):
        split(TWO_BLOCKS.replace("xfilter b vss", "xfilter vdd vss"))
    with pytest.raises(SplitError):
        split("")


def test_project_top_level_splits_every_supplied_block():
    netlist = "".join(path.read_text() for path in sorted((power_bench.ROOT / "cells").glob("*.spice")))
    text, nodes, own = power_bench.split_supplies(
        power_bench.TOP_FILE.read_text(), power_bench.subcircuit_ports(netlist)
    )
    assert len(nodes) == 18 and "xfilter" not in nodes and "xhalfbuf" not in nodes
    assert own == {"xhalfbuf": "vdd_half"} and set(own.values()) <= set(power_bench.OWN_SOURCES)
    assert " vdd " not in "".join(line + " " for line in text.splitlines()[1:])


def test_deck_gets_an_ammeter_per_block():
    top = {"name": "pll_top", "coarse": 3}
    text = loop_deck.deck("h.spice", "n.spice", top, 1.8, 1.1, 3, 9e-9, 180.0, 15.0)
    nodes = {"xfirst": "vdd_first", "xsecond": "vdd_second"}
    deck = power_bench.supply_deck(text, "split.spice", nodes)
    assert "vsupply_first vdd vdd_first 0" in deck and "vsupply_coil vdd vdd_coil 0" in deck
    assert "clk_count vdd vdd_half 0\n+ vdd_first vdd_second pll_top_supplies\n" in deck
    assert deck.count("i(vsupply_second)") == 2
    with pytest.raises(SplitError):
        power_bench.supply_deck(text.replace("xcoil", "xwinding"), "split.spice", nodes)


# Power figures

def run(first=2e-3, second=3e-3, supply=-5e-3):
    time = np.linspace(0, 100e-9, 1001)
    ripple = 1e-3 * np.sin(2 * np.pi * 250e6 * time)
    return {
        "time": time,
        "i(vsupply_first)": first + ripple,
        "i(vsupply_second)": np.full_like(time, second),
        "i(vdd)": supply - ripple,
    }


def test_block_powers_of_known_currents():
    powers, added, total = power_bench.block_powers(run(), ["vdd_first", "vdd_second"], 1.8, 20e-9, 100e-9)
    assert powers == pytest.approx({"first": 3.6e-3, "second": 5.4e-3}, rel=1e-6)
    assert added == pytest.approx(9e-3, rel=1e-6)
    assert total == pytest.approx(9e-3, rel=1e-6)


def test_own_supply_is_its_own_line():
    table = run()
    table["i(vhalf)"] = np.full_like(table["time"], -3e-3)
    powers, added, total = power_bench.block_powers(
        table, ["vdd_first", "vdd_second"], 1.8, 20e-9, 100e-9, {"halfbuf": "i(vhalf)"}
    )
    assert powers == pytest.approx({"first": 3.6e-3, "second": 5.4e-3, "halfbuf": 5.4e-3}, rel=1e-6)
    assert added == pytest.approx(14.4e-3, rel=1e-6)
    assert total == pytest.approx(14.4e-3, rel=1e-6)

    # the vdd blocks still answer to vdd alone
    table["i(vhalf)"], table["i(vdd)"] = table["i(vdd)"], table["i(vhalf)"]
    with pytest.raises(MeasureError):
        power_bench.block_powers(table, ["vdd_first", "vdd_second"], 1.8, 20e-9, 100e-9, {"halfbuf": "i(vhalf)"})
    with pytest.raises(MeasureError):
        power_bench.block_powers(run(), ["vdd_first", "vdd_second"], 1.8, 20e-9, 100e-9, {"halfbuf": "i(vhalf)"})


def test_disagreeing_supply_fails_either_way():
    with pytest.raises(MeasureError):
        power_bench.block_powers(run(first=-2e-3), ["vdd_first", "vdd_second"], 1.8, 20e-9, 100e-9)
    with pytest.raises(MeasureError):
        power_bench.block_powers(run(supply=-10e-3), ["vdd_first", "vdd_second"], 1.8, 20e-9, 100e-9)
    with pytest.raises(MeasureError):
        power_bench.block_powers(run(supply=-4.99e-3), ["vdd_first", "vdd_second"], 1.8, 20e-9, 100e-9)


def test_missing_column_fails():
    table = run()
    del table["i(vsupply_second)"]
    with pytest.raises(MeasureError):
        power_bench.block_powers(table, ["vdd_first", "vdd_second"], 1.8, 20e-9, 100e-9)


def test_whole_cycles_take_the_last_edges():
    edges = 15e-9 + 4e-9 * np.arange(41)
    assert power_bench.whole_cycles(edges, 20) == pytest.approx((95e-9, 175e-9))
    with pytest.raises(MeasureError):
        power_bench.whole_cycles(edges[:20], 20)
