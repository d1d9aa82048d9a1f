import pytest

from relevo import layers as L
from relevo.draw import Cell
from relevo.lef import track_access

# A Via1 cut is 0.19 um, so a pin must reach 0.095 um around a track crossing, here x = 0.48, y = 2.52.
LEFT, RIGHT, BOTTOM, TOP = 0.48 - 0.095, 0.48 + 0.095, 2.52 - 0.095, 2.52 + 0.095


def cell_with_pin(x0, y0, x1, y1):
    cell = Cell("PINS", 3)
    cell.frame()
    cell.pin("A", L.METAL1, x0, y0, x1, y1)
    return cell


def test_pin_that_holds_the_cut_passes():
    cell = cell_with_pin(LEFT, BOTTOM, RIGHT, TOP)
    assert track_access(cell.layout, cell.top, ["A", "VDD", "VSS"]) == []


@pytest.mark.parametrize("edges", [
    (LEFT + 0.005, BOTTOM, RIGHT + 0.1, TOP),
    (LEFT - 0.1, BOTTOM, RIGHT - 0.005, TOP),
    (LEFT, BOTTOM + 0.005, RIGHT, TOP + 0.1),
    (LEFT, BOTTOM - 0.1, RIGHT, TOP - 0.005),
])
def test_pin_just_short_of_the_cut_fails(edges):
    cell = cell_with_pin(*edges)
    assert track_access(cell.layout, cell.top, ["A"]) == ["A"]


def test_pin_on_the_cell_edge_track_fails():
    # x = 0 is the cell's side, shared with a neighbour, and is not a track of this cell.
    cell = cell_with_pin(-0.1, BOTTOM, 0.1, TOP)
    assert track_access(cell.layout, cell.top, ["A"]) == ["A"]


def test_port_without_metal_fails():
    cell = cell_with_pin(LEFT, BOTTOM, RIGHT, TOP)
    assert track_access(cell.layout, cell.top, ["A", "B"]) == ["B"]


def test_supplies_are_not_judged():
    cell = Cell("RAILS", 2)
    cell.frame()
    assert track_access(cell.layout, cell.top, ["VDD", "VSS"]) == []
