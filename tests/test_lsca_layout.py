import itertools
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
    assert cell.width == pytest.approx(27 * T.SITE_WIDTH)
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


# THE ROUTER
def box(x, y0, y1):
    return (x - 0.10, y0, x + 0.10, y1)


@pytest.mark.parametrize("gap, kept", [(0.21, True), (0.205, False)])
def test_metal2_boxes_keep_m2b_side_by_side_and_end_to_end(gap, kept):
    assert lsca.apart(box(1.0, 0.0, 1.0), box(1.2 + gap, 0.0, 1.0)) is kept
    assert lsca.apart(box(1.2 + gap, 0.0, 1.0), box(1.0, 0.0, 1.0)) is kept
    assert lsca.apart(box(1.0, 0.0, 1.0), box(1.0, 1.0 + gap, 2.0)) is kept
    assert lsca.apart(box(1.0, 1.0 + gap, 2.0), box(1.0, 0.0, 1.0)) is kept


@pytest.mark.parametrize("gap, kept", [(0.0, True), (0.21, True), (0.205, False), (0.1, False)])
def test_one_net_on_one_x_touches_or_keeps_m2b(gap, kept):
    assert lsca.joinable(box(1.0, 0.0, 1.0), box(1.0, 1.0 + gap, 2.0)) is kept
    assert lsca.joinable(box(1.0, 1.0 + gap, 2.0), box(1.0, 0.0, 1.0)) is kept


def test_one_net_joins_touching_but_not_side_by_side():
    assert lsca.joinable(box(1.0, 0.0, 1.0), (1.0, 0.5, 1.5, 0.7))
    assert not lsca.joinable(box(1.0, 0.0, 1.0), box(1.3, 0.0, 1.0))


def test_terminals_closer_than_a_pitch_share_one_column_and_one_via():
    near = [lsca.Terminal("N", 1.0, 2.0, "gap"), lsca.Terminal("N", 1.3, 3.0, "above")]
    boxes, vias, spans = lsca.shapes(near, ("one", 1.52, 0))
    assert vias == [(1.0, 1.52)]
    assert boxes[0] == lsca.column(1.0, 1.52, 3.0)
    assert boxes[1] == (0.9, 2.855, 1.4, 3.145)          # the jog as tall as the Via1 cover
    _, vias, _ = lsca.shapes(near, ("one", 1.52, -1))
    assert vias == [(1.3, 1.52)]
    apart_ = [lsca.Terminal("N", 1.0, 2.0, "gap"), lsca.Terminal("N", 1.415, 3.0, "above")]
    boxes, vias, spans = lsca.shapes(apart_, ("one", 1.52, 0))
    # A stretch shorter than M3.d allows widens evenly about its vias.
    assert vias == [(1.0, 1.52), (1.415, 1.52)] and spans == ((1.52, 0.99, 1.42),)


def test_a_net_on_two_tracks_has_one_riser():
    mine = [lsca.Terminal("N", 1.0, 2.5, "diff_n"), lsca.Terminal("N", 3.0, 3.6, "diff_p")]
    boxes, vias, spans = lsca.shapes(mine, ("two", 1.11, 4.39, 3.0, 3.3, 3.6, 0))
    assert (3.0, 1.11) in vias and (3.0, 4.39) in vias
    assert lsca.column(3.0, 1.11, 4.39) in boxes
    assert sorted(spans) == [(1.11, 1.0, 3.0), (4.39, 2.785, 3.215)]


def test_a_short_column_grows_for_m2d_and_turns_down_near_vdd():
    low = lsca.column(1.0, 1.0, 1.2)
    assert low[3] - low[1] == pytest.approx(lsca.M2_LEAST) and low[1] == pytest.approx(0.855)
    high = lsca.column(1.0, 4.8, 4.9)
    assert high[3] == pytest.approx(5.045) and high[3] - high[1] == pytest.approx(lsca.M2_LEAST)


def test_router_orders_crossing_nets_and_fails_where_none_can_pass():
    crossing = [lsca.Terminal("LOW", 1.0, 2.5, "diff_n"), lsca.Terminal("LOW", 3.0, 2.5, "diff_n"),
                lsca.Terminal("HIGH", 1.0, 3.6, "diff_p"), lsca.Terminal("HIGH", 3.0, 3.6, "diff_p")]
    plans = lsca.route(crossing, [], ("LOW", "HIGH"))
    assert plans["LOW"][1] < plans["HIGH"][1]
    blocked = [lsca.Terminal("LOW", 1.0, 2.5, "diff_n"), lsca.Terminal("HIGH", 1.05, 2.5, "diff_n")]
    assert lsca.route(blocked, [], ("LOW", "HIGH")) is None


def test_router_keeps_off_fixed_metal2():
    one = [lsca.Terminal("N", 1.0, 2.5, "diff_n")]

    def tracks(fixed):
        return {way[2][1] for way in lsca.options("N", one, fixed) if way[2][0] == "one"}

    assert min(tracks([("OTHER", 0.8, 0.0, 1.2, 2.0)])) == 2.75
    assert min(tracks([("N", 0.8, 0.0, 1.2, 2.0)])) == lsca.TRACKS[0]
    assert lsca.route(one, [("OTHER", 0.8, 0.0, 1.2, 2.0)], ("N",))["N"][1] >= 2.34


def test_router_takes_the_shortest_way_first():
    one = [lsca.Terminal("N", 1.0, 2.5, "diff_n"), lsca.Terminal("N", 2.0, 2.5, "diff_n")]
    assert lsca.route(one, [], ("N",))["N"][1] == 2.34


def test_drawn_routes_keep_every_net_apart(cell):
    zone, stacks = cell.zone, cell.stacks
    terms = lsca.terminals(zone, stacks)
    shapes = {net: lsca.shapes([t for t in terms if t.net == net], plan) for net, plan in cell.routes.items()}
    assert sorted(shapes) == sorted(lsca.NETS)
    for a, b in itertools.combinations(shapes, 2):
        assert all(lsca.apart(p, q) for p in shapes[a][0] for q in shapes[b][0]), (a, b)
        for track, x0, x1 in shapes[a][2]:
            assert all(other != track or x1 + lsca.M3_APART <= u0 or u1 + lsca.M3_APART <= x0
                       for other, u0, u1 in shapes[b][2]), (a, b, track)
    fixed = lsca.fixed_metal2(zone, stacks)
    for net, (boxes, _, _) in shapes.items():
        assert all(lsca.apart(p, q) for p in boxes for other, *q in fixed if other != net), net


def test_no_track_assignment_is_refused(monkeypatch):
    monkeypatch.setattr(lsca, "TRACKS", (1.11,))
    with pytest.raises(ValueError, match="no Metal3 track assignment"):
        lsca.lsca(SCHEMATIC)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("XMN2 D QB P1 VSS sg13_hv_nmos w=0.5u", "XMN2 D QB P1 VSS sg13_hv_nmos w=0.6u"),
    lambda text: text.replace("XMPQ Q QB VDD VDD sg13_hv_pmos w=0.3u l=2u", "XMPQ Q QB VDD VDD sg13_hv_pmos w=0.3u l=1u"),
    lambda text: text.replace("w=1.84u l=0.45u ng=2\nXMN4", "w=1.84u l=0.45u ng=1\nXMN4"),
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
    with pytest.raises(ValueError, match="do not fit in 26 sites"):
        lsca.lsca(SCHEMATIC, sites=26)
