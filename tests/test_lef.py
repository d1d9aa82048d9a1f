import re

import klayout.db as db
import pytest

from relevo import layers as L
from relevo import template as T
from relevo.draw import Cell
from relevo.lef import cell_lef, site_lef


def framed(name="PROBE", sites=4):
    cell = Cell(name, sites)
    cell.frame()
    return cell


def pins(text):
    """{pin: [(layer, rect)]} and the OBS [(layer, rect)] of a LEF macro."""
    found, obstructions, current, layer = {}, [], None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = found.setdefault(words[1], [])
        elif words[:1] == ["OBS"]:
            current = obstructions
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            current.append((layer, tuple(float(word) for word in words[1:5])))
        elif words[:1] == ["END"] and len(words) == 2 and words[1] in found:
            current = None
    return found, obstructions


def order(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


def test_pin_metal_and_obstruction():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    cell.box(L.METAL1, 1.20, 1.00, 1.36, 4.00)
    cell.pin("X", L.METAL2, 0.90, 1.00, 1.10, 4.00)
    cell.box(L.METAL2, 1.60, 1.00, 1.80, 4.00)
    text = cell_lef(cell.layout, cell.top, ["A", "X", "VDD", "VSS"])
    found, obstructions = pins(text)
    assert found["A"] == [("Metal1", (0.3, 2.3, 0.8, 2.7))]
    assert found["X"] == [("Metal2", (0.9, 1.0, 1.1, 4.0))]
    assert found["VSS"] == [("Metal1", (0.0, -0.22, 1.92, 0.22))]
    assert found["VDD"] == [("Metal1", (0.0, 5.24, 1.92, 5.68))]
    assert sorted(obstructions) == [("Metal1", (1.2, 1.0, 1.36, 4.0)), ("Metal2", (1.6, 1.0, 1.8, 4.0))]
    assert "SIZE 1.92 BY 5.46 ;" in text
    assert re.search(r"PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;", text)
    assert re.search(r"PIN X\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;", text)
    assert re.search(r"PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;", text)
    assert text.rstrip().endswith("END LIBRARY")


def test_touching_metal_joins_the_pin():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    cell.box(L.METAL1, 0.70, 2.30, 0.86, 4.00)
    found, obstructions = pins(cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"]))
    assert sorted(found["A"]) == [("Metal1", (0.3, 2.3, 0.86, 2.7)), ("Metal1", (0.7, 2.7, 0.86, 4.0))]
    assert obstructions == []


def test_no_obstruction_block_without_loose_metal():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    assert "OBS" not in cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"])


def test_label_on_no_metal():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    cell.pin("B", L.METAL2, 1.00, 1.00, 1.20, 2.00)
    cell.top.shapes(cell.layout.layer(*L.METAL2)).clear()
    with pytest.raises(ValueError, match="label B lies on no"):
        cell_lef(cell.layout, cell.top, ["A", "B", "VDD", "VSS"])


def labelled_at_edge(right):
    """A cell whose A label sits at x = 0.55 and whose A metal ends at right."""
    cell = framed()
    cell.box(L.METAL1, 0.30, 2.30, right, 2.70)
    label = db.Text("A", db.Trans(db.Vector(550, 2500)))
    cell.top.shapes(cell.layout.layer(*L.METAL1_TEXT)).insert(label)
    return cell


def test_label_on_metal_edge():
    cell = labelled_at_edge(0.550)
    found, _ = pins(cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"]))
    assert found["A"] == [("Metal1", (0.3, 2.3, 0.55, 2.7))]


@pytest.mark.parametrize("right", [0.549, 0.548])
def test_label_just_off_metal(right):
    cell = labelled_at_edge(right)
    with pytest.raises(ValueError, match="label A lies on no"):
        cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"])


def test_port_without_labelled_metal():
    cell = framed()
    cell.box(L.METAL1, 0.30, 2.30, 0.80, 2.70)
    with pytest.raises(ValueError, match="port A has no labelled metal"):
        cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"])


def test_label_that_is_not_a_port():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    cell.pin("N1", L.METAL1, 1.20, 1.00, 1.36, 4.00)
    with pytest.raises(ValueError, match=r"labels \['N1'\] are not ports"):
        cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"])


@pytest.mark.parametrize("ports", [["A", "X", "VDD", "VSS"], ["VSS", "VDD", "X", "A"], ["X", "VSS", "A", "VDD"]])
def test_port_order(ports):
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    cell.pin("X", L.METAL1, 1.20, 1.00, 1.36, 4.00)
    assert order(cell_lef(cell.layout, cell.top, ports)) == ports


def test_no_boundary():
    cell = Cell("BARE", 2)
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    with pytest.raises(ValueError, match="no boundary"):
        cell_lef(cell.layout, cell.top, ["A"])


def test_two_labels_on_one_shape():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    cell.pin("X", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    with pytest.raises(ValueError):
        cell_lef(cell.layout, cell.top, ["A", "X", "VDD", "VSS"])


def test_two_labels_on_joined_shapes():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    cell.pin("X", L.METAL1, 0.80, 2.30, 1.20, 2.70)
    with pytest.raises(ValueError, match="labels A and X lie on one"):
        cell_lef(cell.layout, cell.top, ["A", "X", "VDD", "VSS"])


def test_port_listed_twice():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    with pytest.raises(ValueError, match=r"ports \['A'\] are listed more than once"):
        cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS", "A"])


def test_boundary_off_origin():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    cell.box(L.PRBOUNDARY, -0.48, 0, 1.92, 5.46)
    with pytest.raises(ValueError, match="boundary starts at -0.48 0, not at 0 0"):
        cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"])


def test_site():
    text = site_lef()
    assert f"SITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.46 ;\nEND {T.SITE_NAME}" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_notes_are_comment_lines_after_the_header():
    cell = framed()
    cell.pin("A", L.METAL1, 0.30, 2.30, 0.80, 2.70)
    text = cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"], notes=("first note", "second note"))
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by relevo.lef") and lines[1:3] == ["# first note", "# second note"]
    assert lines[3] == "VERSION 5.8 ;"
    assert text.replace("# first note\n# second note\n", "") == cell_lef(cell.layout, cell.top, ["A", "VDD", "VSS"])
