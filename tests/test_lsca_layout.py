from pathlib import Path

import klayout.db as db
import pytest

from relevo import layers as L
from relevo import lef
from relevo import template as T
from relevo.cells import lsca
from relevo.schematic import read

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "LSCA_X1.spice"


@pytest.fixture(scope="module")
def cell():
    return lsca.lsca(SCHEMATIC)


def shapes(cell, layer):
    return db.Region(cell.top.shapes(cell.layout.layer(*layer))).merged()


def test_width_and_pins(cell):
    assert cell.width == pytest.approx(33 * T.SITE_WIDTH)
    assert sorted(cell.pins) == ["A", "VDD", "VDDL", "VSS", "X"]


def test_signal_pins_have_track_access(cell):
    ports, _ = read(SCHEMATIC, "LSCA_X1")
    assert lef.track_access(cell.layout, cell.top, ports) == []


def test_thin_oxide_hole_keeps_off_the_edges(cell):
    hole = (db.Region(db.Box(0, 0, round(cell.width * 1000), round(T.ROW_HEIGHT * 1000)))
            - shapes(cell, L.THICKGATEOX)).bbox()
    assert hole.left / 1000 == pytest.approx(T.ZONE_SIDE_MARGIN)
    assert hole.right / 1000 <= cell.width - T.ZONE_SIDE_MARGIN + 1e-9
    assert (hole.bottom / 1000, hole.top / 1000) == pytest.approx((T.ZONE_BOTTOM, T.ZONE_TOP))


def test_metal3_stays_off_the_rail(cell):
    # Metal3 inside the cell is the VDDL rail along the VSS edge and the internal tracks, which keep clear of it.
    rail = T.VDDL_RAIL_WIDTH / 2
    for polygon in shapes(cell, L.METAL3).each():
        box = polygon.bbox()
        if box.bottom < 0:
            assert (box.bottom / 1000, box.top / 1000) == pytest.approx((-rail, rail))
        else:
            assert box.bottom / 1000 >= rail + 0.21 - 1e-9


def test_every_net_has_its_own_track():
    assert len(set(lsca.TRACK.values())) == len(lsca.TRACK)
    ys = sorted(lsca.TRACK.values())
    assert all(round(b - a, 3) >= 0.41 for a, b in zip(ys, ys[1:]))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("XMN2 D QB P1 VSS sg13_hv_nmos w=0.5u", "XMN2 D QB P1 VSS sg13_hv_nmos w=0.6u"),
    lambda text: text.replace("XMPQ Q QB VDD VDD sg13_hv_pmos w=0.3u l=2u", "XMPQ Q QB VDD VDD sg13_hv_pmos w=0.3u l=1u"),
    lambda text: text.replace("ng=2\nXMPA2", "ng=1\nXMPA2"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMN9 ")) + "\n",
    lambda text: text.replace(".ends", "XMN11 SET RESET VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1\n.ends"),
], ids=["wider", "shorter_keeper", "fewer_fingers", "missing", "extra"])
def test_schematic_that_differs_is_refused(tmp_path, edit):
    text = SCHEMATIC.read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "LSCA_X1.spice"
    path.write_text(changed)
    with pytest.raises(ValueError, match="differs from the drawing"):
        lsca.lsca(path)


def test_too_few_sites():
    with pytest.raises(ValueError, match="do not fit in 32 sites"):
        lsca.lsca(SCHEMATIC, sites=32)


@pytest.mark.parametrize("grow, expected", [(1, (1.0, 1.73)), (-1, (0.47, 1.2))])
def test_short_metal2_grows_the_given_way(grow, expected):
    from relevo.draw import Cell
    cell = Cell("PROBE", 4)
    lsca.rise(cell, 1.0, 1.0, 1.2, grow=grow)
    metal = [p.bbox() for p in shapes(cell, L.METAL2).each()]
    stem = [b for b in metal if b.width() == 200]
    assert stem and (min(b.bottom for b in stem) / 1000, max(b.top for b in stem) / 1000) == pytest.approx(
        (min(expected[0], 1.0 - 0.145), max(expected[1], 1.2 + 0.145)))
