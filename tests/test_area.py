import gdstk
import pytest

from haytank.area import (
    AreaError,
    Library,
    calibrate,
    drawn_area,
    entry,
    estimate,
    standard_cell_sizes,
    transistor_area,
)

CASES = "tests/cases"
LEF = "tests/cases/area_cells.lef"

LEAF = {"transistors": 3.74, "capacitors": 10.4 * 5.4, "resistors": 0.35 * 14.16, "standard cells": 0.0}
INVERTER = 1.38 * 2.72


def library():
    return Library(CASES, LEF)


def kinds(front, plates):
    return {"transistors": front, "capacitors": plates, "resistors": 0.0, "standard cells": 0.0}


def test_leaf_devices_exactly():
    assert library().devices("area_leaf") == pytest.approx(LEAF)


def test_nested_leaves_counted_per_instance():
    devices = library().devices("area_top")
    assert devices["transistors"] == pytest.approx(2 * 3.74)
    assert devices["capacitors"] == pytest.approx(2 * 56.16)
    assert devices["resistors"] == pytest.approx(2 * 4.956 + 2 * 1.41 * 6.76)


def test_transistor_diffusions_from_ad_and_as():
    assert transistor_area({"w": "1", "l": "0.15"}, "case") == pytest.approx(0.15 + 2 * 0.29)
    drain_wide = transistor_area({"w": "2", "l": "0.5", "ad": "3", "as": "1"}, "case")
    source_wide = transistor_area({"w": "2", "l": "0.5", "ad": "1", "as": "3"}, "case")
    assert drain_wide == pytest.approx(5.0)
    assert source_wide == pytest.approx(5.0)
    assert transistor_area({"w": "12", "l": "0.15", "nf": "4", "mult": "2"}, "case") == pytest.approx(
        2 * (1.8 + 5 * 0.29 * 3))


def test_standard_cells_from_the_lef():
    assert library().devices("area_standard")["standard cells"] == pytest.approx(2 * INVERTER)


def test_calibration_in_both_orders():
    mixed = ("mixed", kinds(10, 100), 10 * 8 + 100 * 1.2)
    front = ("front", kinds(50, 10), 50 * 8 + 10 * 1.2)
    for cells in ([mixed, front], [front, mixed]):
        factors = calibrate(cells)
        assert factors["front-end"] == pytest.approx(8)
        assert factors["MIM"] == pytest.approx(1.2)


def test_estimate_of_a_nested_block():
    drawn = {"area_leaf": 5 * 8.696 + 1.5 * 56.16, "area_standard": 5 * 2 * INVERTER}
    rows, _, factors = estimate(library(), drawn, top="area_ip")
    assert factors == pytest.approx({"front-end": 5, "MIM": 1.5})
    found = {row["block"]: row for row in rows}
    assert found["area_leaf"]["instances"] == 2
    assert found["area_leaf"]["total_um2"] == pytest.approx(2 * drawn["area_leaf"])
    assert found["area_leaf"]["source"] == "drawn"
    assert found["area_top"]["source"] == "estimated"
    assert found["area_top"]["each_um2"] == pytest.approx(5 * (7.48 + 28.9752) + 1.5 * 112.32)


def test_drawn_area_is_the_bounding_box(tmp_path):
    cell = gdstk.Cell("box")
    cell.add(gdstk.rectangle((1, 2), (4, 9)), gdstk.rectangle((0, 0), (1, 1)))
    path = tmp_path / "box.gds"
    gds = gdstk.Library()
    gds.add(cell)
    gds.write_gds(path)
    assert drawn_area(path) == pytest.approx(36)

    gds.add(gdstk.Cell("other"))
    gds.write_gds(path)
    with pytest.raises(AreaError):
        drawn_area(path)


@pytest.mark.parametrize("name", ["area_garbled", "area_missing_cell", "area_no_subcircuit", "area_absent",
                                  "area_no_flop"])
def test_broken_cells_fail(name):
    with pytest.raises(AreaError):
        library().devices(name)


@pytest.mark.parametrize("cells", [
    [("one", kinds(10, 100), 200)],
    [("one", kinds(10, 100), 200), ("same mix", kinds(20, 200), 400)],
    [("mixed", kinds(10, 100), 90), ("front", kinds(50, 10), 410)],
])
def test_calibration_that_cannot_hold_fails(cells):
    with pytest.raises(AreaError):
        calibrate(cells)


def test_garbled_lef_fails():
    with pytest.raises(AreaError):
        standard_cell_sizes("MACRO inverter\n  SIZE 1.38 BY\nEND inverter\n", "case")
    with pytest.raises(AreaError):
        standard_cell_sizes("VERSION 5.7 ;\n", "case")


def test_missing_gds_fails(tmp_path, capsys):
    assert entry(["--gds", str(tmp_path), "--lef", LEF]) == 1
    assert "missing" in capsys.readouterr().err
