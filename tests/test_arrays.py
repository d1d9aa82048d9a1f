import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from relevo import arrays
from relevo import layers as L
from relevo import template as T
from relevo.draw import nm
from relevo.schematic import SchematicError

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
FLIP_OF = {db.Trans.R0.rot: "N", db.Trans.M90.rot: "FN", db.Trans.M0.rot: "FS", db.Trans.R180.rot: "S"}


@pytest.fixture(scope="module")
def built():
    if not all((GDS / f"{name}.gds").is_file() for name in arrays.SITES):
        subprocess.run(["make", "views"], cwd=ROOT, check=True)
    return GDS


@pytest.fixture
def copies(tmp_path, built):
    """A folder holding copies of the built cells, to be damaged by a test."""
    for name in arrays.SITES:
        (tmp_path / f"{name}.gds").write_bytes((built / f"{name}.gds").read_bytes())
    return tmp_path


@pytest.fixture(scope="module")
def drawn(built):
    return arrays.draw(built)


def two_rows(upper, lower):
    """A lower flipped row and an upper row sharing its VSS edge."""
    return [lower, upper]


def held(kind):
    """Wanted pairings of one kind, (upper cell, lower cell), and those of them the placement lacks."""
    pairs = {pair for pair in arrays.wanted() if pair[0] != "side" and (pair[0], pair[2]) == kind}
    return pairs, pairs & arrays.missing(arrays.placement())


def shifter_pairs(rows):
    return {pair for pair in arrays.pairings(rows) if pair[0] in arrays.ZONE_SITES and pair[2] in arrays.ZONE_SITES}


# PLACEMENT
def test_placement_holds_every_dr1_pairing():
    assert not arrays.missing(arrays.placement())


@pytest.mark.parametrize("knob", ["VERNIER_UNITS", "LADDER_UNITS", "WIDE_VERNIER_UNITS", "WIDE_LADDER_UNITS"])
def test_one_unit_fewer_loses_pairings(monkeypatch, knob):
    monkeypatch.setattr(arrays, knob, getattr(arrays, knob) - 1)
    assert arrays.missing(arrays.placement())


@pytest.mark.parametrize("edge", [1, 2, 3])
def test_every_wide_edge_is_needed(monkeypatch, edge):
    monkeypatch.setattr(arrays, "WIDE_EDGES", tuple(one for one in arrays.WIDE_EDGES if one != edge))
    assert arrays.missing(arrays.placement())


# One case per LSCA_X1 pairing kind: the wanted offsets of every flip pair, from first to last, all held.
@pytest.mark.parametrize("kind, ranges", [
    (("HVTAP", "LSCA_X1"), {"FS": (-20, 4), "S": (-29, -5)}),
    (("LSCA_X1", "HVTAP"), {"N": (-4, 20), "FN": (5, 29)}),
    (("LSXC_X1", "LSCA_X1"), {"": (-29, 12)}),
    (("LSCA_X1", "LSXC_X1"), {"": (-12, 29)}),
    (("LSCA_X1", "LSCA_X1"), {"": (-29, 29)}),
])
def test_lsca_pairings_are_held_at_every_offset(kind, ranges):
    pairs, lacking = held(kind)
    for up in arrays.UPRIGHT:
        for low in arrays.FLIPPED:
            first, last = ranges.get(low, ranges.get(up, ranges.get("")))
            offsets = sorted(pair[4] for pair in pairs if pair[1] == up and pair[3] == low)
            assert offsets == list(range(first, last + 1))
    assert not lacking


def test_tap_offsets_follow_the_zone_in_both_flips():
    assert arrays.tap_offsets("LSCA_X1", "N") == arrays.tap_offsets("LSCA_X1", "FS") == range(-4, 21)
    assert arrays.tap_offsets("LSCA_X1", "FN") == arrays.tap_offsets("LSCA_X1", "S") == range(5, 30)
    assert arrays.tap_offsets("LSXC_X1", "N") == arrays.tap_offsets("LSXC_X1", "S") == range(-4, 13)


def test_shifts_run_two_sites_clear_either_way():
    assert arrays.shifts("LSXC_X1", "LSXC_X1") == range(-12, 13)
    assert arrays.shifts("LSXC_X1", "LSCA_X1") == range(-29, 13)
    assert arrays.shifts("LSCA_X1", "LSXC_X1") == range(-12, 30)


@pytest.mark.parametrize("sites", [0, 1, 44, 45, 46, 91])
def test_pad_fills_exactly_and_ends_each_pitch_in_a_tap(sites):
    row = arrays.pad("N", sites)
    assert arrays.width(row) == sites
    assert sum(1 for name, _ in row if name == "HVTAP") == sites // arrays.PAD_PITCH


def test_rows_are_one_length_with_taps_at_the_ends():
    rows = arrays.placement()
    assert len({arrays.width(row) for row in rows}) == 1
    for row in rows:
        assert row[0][0] == "HVTAP" and row[-1][0] == "HVTAP"


def test_taps_stand_within_the_tap_pitch():
    for row in arrays.placement():
        centres = [(site + arrays.SITES[name] / 2) * T.SITE_WIDTH
                   for name, _, site in arrays.positions(row) if name == "HVTAP"]
        assert max(b - a for a, b in zip(centres, centres[1:])) <= T.TAP_PITCH


def test_rows_alternate_flips_from_a_flipped_bottom_row():
    for number, row in enumerate(arrays.placement()):
        family = arrays.FLIPPED if number % 2 == 0 else arrays.UPRIGHT
        assert {flip for _, flip in row} <= set(family)


# PAIRINGS
@pytest.mark.parametrize("fill, offset, counted", [(10, 10, True), (12, 12, True), (13, 13, False)])
def test_tap_right_of_shifter_counts_up_to_two_sites_clear(fill, offset, counted):
    rows = two_rows([("LSXC_X1", "N"), ("HVFILL1", "N")] + [("HVFILL1", "N")] * 5,
                    [("HVFILL1", "FS")] * fill + [("HVTAP", "FS")])
    assert (("LSXC_X1", "N", "HVTAP", "FS", offset) in arrays.pairings(rows)) is counted


@pytest.mark.parametrize("fill, offset, counted", [(4, -4, True), (5, -5, False)])
def test_tap_left_of_shifter_counts_up_to_two_sites_clear(fill, offset, counted):
    rows = two_rows([("HVFILL1", "N")] * fill + [("LSXC_X1", "N")], [("HVTAP", "FS")])
    assert (("LSXC_X1", "N", "HVTAP", "FS", offset) in arrays.pairings(rows)) is counted


def test_shift_is_lower_minus_upper_in_both_orders():
    rows = two_rows([("LSXC_X1", "N"), ("HVFILL1", "N"), ("HVFILL1", "N")],
                    [("HVFILL1", "S"), ("HVFILL1", "S"), ("LSXC_X1", "S")])
    assert ("LSXC_X1", "N", "LSXC_X1", "S", 2) in arrays.pairings(rows)
    rows = two_rows([("HVFILL1", "N"), ("HVFILL1", "N"), ("LSXC_X1", "N")],
                    [("LSXC_X1", "S"), ("HVFILL1", "S"), ("HVFILL1", "S")])
    assert ("LSXC_X1", "N", "LSXC_X1", "S", -2) in arrays.pairings(rows)


@pytest.mark.parametrize("gap, counted", [(2, True), (3, False)])
def test_side_by_side_counts_up_to_two_sites(gap, counted):
    row = [("LSXC_X1", "FN")] + [("HVFILL1", "N")] * gap + [("LSXC_X1", "N")]
    rows = two_rows(row, [("HVFILL1", "FS")] * arrays.width(row))
    assert (("side", "FN", "N", gap) in arrays.pairings(rows)) is counted


def test_rows_sharing_vdd_give_no_vss_pairings():
    rows = [[("HVFILL1", "FS")] * 10, [("LSXC_X1", "N")], [("LSXC_X1", "S")], [("HVFILL1", "N")] * 10]
    found = arrays.pairings(rows)
    assert not any(pair[0] == "LSXC_X1" and pair[2] == "LSXC_X1" for pair in found)


def test_images_match_the_pairings_of_turned_rows():
    """An LSCA_X1 over an LSXC_X1, 17 sites apart, and the rows mirrored, reflected in the VSS edge and both."""
    rows = two_rows([("HVFILL1", "N")] * 3 + [("LSCA_X1", "N")] + [("HVFILL1", "N")] * 26,
                    [("HVFILL1", "FS")] * 20 + [("LSXC_X1", "FS")] + [("HVFILL1", "FS")] * 26)

    def mirror(rows):
        return [[(name, arrays.MIRROR[flip]) for name, flip in reversed(row)] for row in rows]

    def reflect(rows):
        return [[(name, arrays.REFLECT[flip]) for name, flip in row] for row in reversed(rows)]

    (pair,) = shifter_pairs(rows)
    assert pair == ("LSCA_X1", "N", "LSXC_X1", "FS", 17)
    turned = shifter_pairs(mirror(rows)) | shifter_pairs(reflect(rows)) | shifter_pairs(mirror(reflect(rows)))
    assert turned | {pair} == arrays.images(pair)
    assert len(arrays.images(pair)) == 4


def test_only_lsca_pairings_count_through_their_images():
    lsca = two_rows([("LSCA_X1", "FN")], [("LSCA_X1", "S")])
    lsxc = two_rows([("LSXC_X1", "FN")], [("LSXC_X1", "S")])
    assert ("LSCA_X1", "N", "LSCA_X1", "FS", 0) not in arrays.missing(lsca)
    assert ("LSXC_X1", "N", "LSXC_X1", "FS", 0) in arrays.missing(lsxc)
    assert ("LSXC_X1", "FN", "LSXC_X1", "S", 0) not in arrays.missing(lsxc)


def test_unknown_cell_in_a_row_fails():
    with pytest.raises(KeyError):
        arrays.pairings([[("HVINV_X9", "FS")], [("LSXC_X1", "N")]])


# LAYOUT
def test_drawn_instances_give_the_placed_pairings(drawn):
    """Reads cells, flips and sites back from the drawn instances, so a wrong transform or row shows."""
    top = drawn.cell(arrays.NAME)
    height, site = nm(T.ROW_HEIGHT), nm(T.SITE_WIDTH)
    rows = {}
    for instance in top.each_inst():
        box = instance.bbox_per_layer(drawn.layer(*L.PRBOUNDARY))
        assert box.bottom % height == 0 and box.left % site == 0
        flip = FLIP_OF[instance.trans.rot]
        rows.setdefault(box.bottom // height, []).append((box.left // site, instance.cell.name, flip))
    read = [[(name, flip) for _, name, flip in sorted(rows[number])] for number in sorted(rows)]
    assert read == arrays.placement()
    assert arrays.pairings(read) == arrays.pairings(arrays.placement())


def test_drawn_cells_tile_the_array(drawn):
    top = drawn.cell(arrays.NAME)
    boundary = drawn.layer(*L.PRBOUNDARY)
    region = db.Region()
    total = 0
    for instance in top.each_inst():
        box = instance.bbox_per_layer(boundary)
        region.insert(box)
        total += box.area()
    rows = arrays.placement()
    outline = db.Box(0, 0, nm(arrays.width(rows[0]) * T.SITE_WIDTH), nm(len(rows) * T.ROW_HEIGHT))
    assert region.merged().area() == total == outline.area()
    assert region.bbox() == outline


def test_every_rail_piece_is_labelled(drawn):
    top = drawn.cell(arrays.NAME)
    rows = arrays.placement()
    length = nm(arrays.width(rows[0]) * T.SITE_WIDTH)

    def labels(layer, name):
        return [text.text_pos for text in top.shapes(drawn.layer(*L.TEXT_OF[layer])).each() if text.text_string == name]

    # VDD and VSS: one rail along each row edge, from end to end
    metal = db.Region(top.begin_shapes_rec(drawn.layer(*L.METAL1))).merged()
    for name, edges in (("VDD", range(0, len(rows) + 1, 2)), ("VSS", range(1, len(rows), 2))):
        points = labels(L.METAL1, name)
        assert sorted(point.y for point in points) == [nm(edge * T.ROW_HEIGHT) for edge in edges]
        for point in points:
            piece = next(polygon for polygon in metal.each() if polygon.inside(point))
            assert piece.bbox().left <= 0 and piece.bbox().right >= length

    # VDDL: every piece of Metal3 on a VSS edge holds a label
    points = labels(L.METAL3, "VDDL")
    pieces = [piece for piece in db.Region(top.begin_shapes_rec(drawn.layer(*L.METAL3))).merged().each()
              if any(piece.bbox().bottom < nm(edge * T.ROW_HEIGHT) < piece.bbox().top for edge in range(1, len(rows), 2))]
    assert len(pieces) >= len(rows) // 2
    assert all(any(piece.inside(point) for point in points) for piece in pieces)


@pytest.mark.parametrize("name", ["LSXC_X1", "LSCA_X1"])
def test_zone_sites_cover_the_thick_oxide_hole(built, name):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    oxide = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*L.THICKGATEOX))).merged()
    (hole,) = list((db.Region(oxide.bbox()) - oxide).each())
    site = nm(T.SITE_WIDTH)
    assert (arrays.ZONE_SITES[name] - 1) * site < hole.bbox().right <= arrays.ZONE_SITES[name] * site


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        arrays.draw(tmp_path)


def test_cell_of_the_wrong_size_fails(copies, built):
    layout = db.Layout()
    layout.read(str(built / "HVFILL1.gds"))
    layout.cell("HVFILL1").name = "HVTAP"
    layout.write(str(copies / "HVTAP.gds"))
    with pytest.raises(ValueError, match="HVTAP"):
        arrays.draw(copies)


def test_file_without_its_cell_fails(copies, built):
    (copies / "HVTAP.gds").write_bytes((built / "HVFILL1.gds").read_bytes())
    with pytest.raises(ValueError, match="holds no cell HVTAP"):
        arrays.draw(copies)


def test_garbled_cell_fails(copies, built):
    (copies / "LSXC_X1.gds").write_bytes((built / "LSXC_X1.gds").read_bytes()[:300])
    with pytest.raises(RuntimeError):
        arrays.draw(copies)


def test_flip_that_does_not_fit_its_row_fails(built):
    rows = [[("HVTAP", "N")], [("HVTAP", "N")]]
    with pytest.raises(ValueError, match="row 0"):
        arrays.draw(built, rows)


# SCHEMATIC
def test_schematic_has_one_instance_per_placed_cell():
    rows = arrays.placement()
    text = arrays.schematic(rows)
    assert text.startswith("* Generated by relevo.arrays")
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == sum(len(row) for row in rows)
    shifters = [words for words in instances if words[-1] in arrays.ZONE_SITES]
    assert {words[-1] for words in shifters} == set(arrays.ZONE_SITES)
    assert len({words[1] for words in shifters}) == len({words[2] for words in shifters}) == len(shifters)
    assert all(words[3:6] == ["VDD", "VDDL", "VSS"] for words in shifters)
    assert text.splitlines()[1] == f".subckt {arrays.NAME} VDD VDDL VSS"


def test_schematic_takes_ports_from_the_cell_schematics(tmp_path):
    for name in arrays.SITES:
        (tmp_path / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
    (tmp_path / "LSXC_X1.spice").write_text((ROOT / "cells" / "LSXC_X1.spice").read_text()
                                            .replace(".subckt LSXC_X1 A X VDD", ".subckt LSXC_X1 X A VDD"))
    shifter = next(line for line in arrays.schematic(folder=tmp_path).splitlines() if line.endswith("LSXC_X1"))
    assert shifter.split()[1].startswith("X_") and shifter.split()[2].startswith("A_")


def test_missing_cell_schematic_fails(tmp_path):
    with pytest.raises(SchematicError):
        arrays.schematic(folder=tmp_path)
