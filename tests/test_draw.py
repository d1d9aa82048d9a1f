import klayout.db as db
import pytest

from relevo import layers as L
from relevo.draw import CONT, CONT_IN_ACTIV, CONT_SPACE, Cell, Stack, snap

BOTTOM = 0.57


def least_span(count):
    return 2 * CONT_IN_ACTIV + CONT + (count - 1) * (CONT + CONT_SPACE)


def column(span):
    """The contact boxes, in um, of one column drawn over span."""
    cell = Cell("PROBE", 4)
    cell.contacts(1.0, BOTTOM, BOTTOM + span)
    boxes = db.Region(cell.top.shapes(cell.layout.layer(*L.CONT))).each()
    return sorted((box.bbox().bottom / 1000, box.bbox().top / 1000) for box in boxes)


# CONTACT COUNT
@pytest.mark.parametrize("count", range(1, 7))
def test_contacts_at_least_span(count):
    boxes = column(least_span(count))
    assert len(boxes) == count
    assert boxes[0][0] >= BOTTOM + CONT_IN_ACTIV - 1e-9
    assert boxes[-1][1] <= BOTTOM + least_span(count) - CONT_IN_ACTIV + 1e-9
    assert all(round(upper[0] - lower[1], 3) == CONT_SPACE for lower, upper in zip(boxes, boxes[1:]))


@pytest.mark.parametrize("count", range(2, 7))
def test_contacts_just_short(count):
    assert len(column(least_span(count) - 0.005)) == count - 1


def test_contacts_no_room_for_one():
    cell = Cell("PROBE", 4)
    with pytest.raises(ValueError):
        cell.contacts(1.0, BOTTOM, BOTTOM + least_span(1) - 0.005)


def test_contacts_fixed_count():
    cell = Cell("PROBE", 4)
    metal = cell.contacts(1.0, BOTTOM, BOTTOM + least_span(4), fixed=2)
    assert db.Region(cell.top.shapes(cell.layout.layer(*L.CONT))).count() == 2
    assert metal[3] - metal[1] == pytest.approx(2 * CONT + CONT_SPACE + 2 * 0.05)


@pytest.mark.parametrize("fixed", [0, 3])
def test_contacts_fixed_count_must_fit(fixed):
    cell = Cell("PROBE", 4)
    with pytest.raises(ValueError, match="holds 1 to 2 contacts"):
        cell.contacts(1.0, BOTTOM, BOTTOM + least_span(2), fixed=fixed)


# STACK ITEMS
GATE = ("g", "A", 1.0)


@pytest.mark.parametrize("items", [
    [("d", "VSS"), ("d", "Y")],
    [("d", "VSS"), GATE, GATE, ("d", "Y")],
    [GATE, ("d", "Y")],
    [("d", "VSS"), GATE],
    [("d", "VSS"), GATE, ("d", "N"), ("d", "Y")],
    [("d", "VSS"), ("x", "A", 1.0), ("d", "Y")],
    [],
    [("d", "VSS")],
], ids=["two_diffusions", "two_gates", "starts_on_gate", "ends_on_gate", "diffusions_meet", "unknown_kind", "empty",
        "one_diffusion"])
def test_stack_rejects(items):
    cell = Cell("PROBE", 4)
    with pytest.raises(ValueError, match="alternates"):
        Stack(cell, items, 0.12, BOTTOM, 0.45)


def test_stack_accepts():
    cell = Cell("PROBE", 4)
    stack = Stack(cell, [("d", "VSS"), GATE, ("d", "N"), ("g", "B", 0.8), ("d", "Y")], 0.12, BOTTOM, 0.45)
    assert len(stack.x) == 5 and stack.x == sorted(stack.x)
    assert stack.span[1] == (BOTTOM, 1.57) and stack.span[3] == (BOTTOM, 1.37)
    assert [stack.net(n) for n in range(5)] == ["VSS", "A", "N", "B", "Y"]


@pytest.mark.parametrize("first, second", [(1.0, 0.8), (0.8, 1.0)])
@pytest.mark.parametrize("up", [True, False])
def test_shared_diffusion_takes_wider_gate(first, second, up):
    cell = Cell("PROBE", 4)
    base = BOTTOM if up else 4.89
    items = [("d", "VSS"), ("g", "A", first), ("d", "N"), ("g", "B", second), ("d", "Y")]
    stack = Stack(cell, items, 0.12, base, 0.45, up=up)
    assert stack.span[2] == ((base, snap(base + 1.0)) if up else (snap(base - 1.0), base))
    # The contacts stay over both actives, and the wider active keeps Gat.d from the narrower gate.
    assert len(column_of(cell, stack.x[2])) == 2
    narrow = 1 if first < second else 3
    wide = 4 - narrow
    gate_edge = stack.x[narrow] + (0.225 if narrow == 1 else -0.225)
    actives = [box.bbox() for box in db.Region(cell.top.shapes(cell.layout.layer(*L.ACTIV))).each()]
    wide_box = [box for box in actives if abs(box.height() / 1000 - 1.0) < 1e-6]
    assert len(wide_box) == 1
    edge = wide_box[0].left / 1000 if narrow == 1 else wide_box[0].right / 1000
    assert abs(edge - gate_edge) == pytest.approx(0.07)


def column_of(cell, x):
    boxes = db.Region(cell.top.shapes(cell.layout.layer(*L.CONT))).each()
    return [box for box in boxes if abs(box.bbox().center().x / 1000 - x) < 1e-6]


# GRID
@pytest.mark.parametrize("value, snapped", [
    (0.0, 0.0),
    (0.005, 0.005),
    (1.235, 1.235),
    (0.0024, 0.0),
    (0.0026, 0.005),
    (1.2374, 1.235),
    (1.2376, 1.24),
    (-0.0024, 0.0),
    (-0.0026, -0.005),
    (0.1 + 0.2, 0.3),
    (2.0000000001, 2.0),
])
def test_snap(value, snapped):
    assert snap(value) == snapped


# THIN-OXIDE CONTACTS
@pytest.mark.parametrize("upright, size", [(False, (0.26, 0.16)), (True, (0.16, 0.26))])
def test_thin_contact_metal_ends(upright, size):
    cell = Cell("PROBE", 4)
    metal = cell.thin_contact(1.0, 0.91, upright=upright)
    assert (round(metal[2] - metal[0], 3), round(metal[3] - metal[1], 3)) == size
