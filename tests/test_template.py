import ast
import re
from pathlib import Path

import pytest

from relevo import template

DOC = Path(__file__).resolve().parent.parent / "doc" / "template.rst"
BORDER = re.compile(r"^\s*=+( +=+)+\s*$")
CONSTANT = re.compile(r"[A-Z][A-Z0-9_]*")
TOLERANCE = 1e-9

# SG13G2 LAYOUT RULES, REV. 0.4 (um, DigiBnd values of 8.1 where the rule has one)
NW_B1 = 1.80
NW_C = 0.31
NW_E = 0.24
NW_C1 = 0.31
NW_D1 = 0.31
NW_E1 = 0.24
NW_F1 = 0.24
ACT_B = 0.21
TGO_A = 0.27
TGO_B = 0.27
TGO_D = 0.34
TGO_E = 0.86
TGO_F = 0.86
GAT_A1 = 0.13
GAT_A2 = 0.13
GAT_A3 = 0.45
GAT_A4 = 0.40
PSD_B = 0.31
PSD_C = 0.18
PSD_D1 = 0.03
PSD_I = 0.30
PSD_I1 = 0.40
PSD_J1 = 0.40
PSD_K = 0.25
CNT_A = 0.16
CNT_C = 0.05
CNT_G1 = 0.09
CNT_G2 = 0.09
LU_A = 20.0
LU_B = 20.0

# KIT TECHNOLOGY LEF AND ROWS
KIT_M1_PITCH = 0.42
KIT_M2_PITCH = 0.48
KIT_RAIL_WIDTH = 0.44


class TableError(ValueError):
    pass


def constants():
    return {name: value for name, value in vars(template).items() if CONSTANT.fullmatch(name)}


def read_table(text):
    """(name, value) pairs of the simple table whose header starts with Constant, Value."""
    lines = text.splitlines()
    starts = [index for index in range(1, len(lines))
              if BORDER.match(lines[index - 1]) and lines[index].split()[:2] == ["Constant", "Value"]]
    if len(starts) != 1:
        raise TableError(f"expected one constant table, found {len(starts)}")
    start = starts[0]
    columns = [match.span() for match in re.finditer(r"=+", lines[start - 1])]
    if len(columns) != 3:
        raise TableError(f"expected 3 columns, found {len(columns)}")
    if start + 1 >= len(lines) or not BORDER.match(lines[start + 1]):
        raise TableError("no border under the header")
    (name_from, name_to), (value_from, value_to), (rule_from, _) = columns

    rows = []
    for number, line in enumerate(lines[start + 2:], start + 3):
        if BORDER.match(line):
            return rows
        if not line.strip():
            continue
        margins = line[:name_from] + line[name_to:value_from] + line[value_to:rule_from]
        if margins.strip():
            raise TableError(f"line {number}: text outside its column")
        name = line[name_from:name_to].strip()
        value = line[value_from:value_to].strip()
        rule = line[rule_from:].strip()
        if not name and not value:
            if not rows:
                raise TableError(f"line {number}: continuation without a row")
            continue
        rows.append((parse_name(name, number), parse_value(value, number)))
        if not rule:
            raise TableError(f"line {number}: no rule")
    raise TableError("table not closed")


def parse_name(cell, number):
    match = re.fullmatch(r"``(.+)``", cell)
    if not match or not CONSTANT.fullmatch(match.group(1)):
        raise TableError(f"line {number}: bad name {cell!r}")
    return match.group(1)


def parse_value(cell, number):
    literal = re.fullmatch(r"``(.+)``", cell)
    try:
        value = ast.literal_eval(literal.group(1) if literal else cell)
    except (ValueError, SyntaxError):
        raise TableError(f"line {number}: bad value {cell!r}") from None
    if type(value) not in (str, int, float):
        raise TableError(f"line {number}: bad value {cell!r}")
    return value


def table_problems(rows, module):
    problems = []
    names = [name for name, _ in rows]
    for name, value in rows:
        if name not in module:
            problems.append(f"{name} is not in relevo.template")
        elif type(value) is not type(module[name]):
            problems.append(f"{name}: {value!r} is not of the type of {module[name]!r}")
        elif isinstance(value, str) and value != module[name]:
            problems.append(f"{name}: {value!r} against {module[name]!r}")
        elif not isinstance(value, str) and abs(value - module[name]) > TOLERANCE:
            problems.append(f"{name}: {value!r} against {module[name]!r}")
    for name in module:
        if names.count(name) != 1:
            problems.append(f"{name} appears {names.count(name)} times")
    return problems


def doc_problems(text):
    return table_problems(read_table(text), constants())


def row_line(text, name):
    lines = text.splitlines()
    matches = [index for index, line in enumerate(lines) if line.lstrip().startswith(f"``{name}``")]
    assert len(matches) == 1
    return lines, matches[0]


def with_value(text, name, value):
    lines, index = row_line(text, name)
    lines[index] = re.sub(r"(``\w+``\s+)(\S+)(\s+)",
                          lambda m: m.group(1) + value.ljust(len(m.group(2) + m.group(3))),
                          lines[index], count=1)
    return "\n".join(lines)


def renamed(line, old, new):
    return line.replace(f"``{old}``", f"``{new}``".ljust(len(old) + 4), 1)


# DOCUMENT AGAINST THE MODULE

def test_doc_table_matches_template():
    rows = read_table(DOC.read_text())
    assert rows
    assert table_problems(rows, constants()) == []


# READER

TINY = """
   ==========  ========  ======
   Constant    Value     Rule
   ==========  ========  ======
   ``A_B``     0.48      first
                         more
   ``NAME``    ``"X"``   text
   ==========  ========  ======
"""


def test_reader_on_small_table():
    assert read_table(TINY) == [("A_B", 0.48), ("NAME", "X")]


@pytest.mark.parametrize("step", [0.005, -0.005])
def test_value_off_by_step_fails(step):
    text = with_value(DOC.read_text(), "NWELL_EDGE", f"{template.NWELL_EDGE + step:.3f}")
    assert any("NWELL_EDGE" in problem for problem in doc_problems(text))


def test_value_as_int_fails():
    text = with_value(DOC.read_text(), "TAP_PITCH", "36")
    assert any("TAP_PITCH" in problem for problem in doc_problems(text))


def test_missing_row_fails():
    lines, index = row_line(DOC.read_text(), "PSD_BOTTOM")
    del lines[index]
    problems = doc_problems("\n".join(lines))
    assert any("PSD_BOTTOM" in problem for problem in problems)


def test_extra_row_fails():
    lines, index = row_line(DOC.read_text(), "SITE_WIDTH")
    lines.insert(index + 1, renamed(lines[index], "SITE_WIDTH", "SITE_DEPTH"))
    problems = doc_problems("\n".join(lines))
    assert any("SITE_DEPTH" in problem for problem in problems)


def test_repeated_row_fails():
    lines, index = row_line(DOC.read_text(), "SITE_WIDTH")
    lines.insert(index + 1, lines[index])
    assert doc_problems("\n".join(lines)) != []


def test_doc_copy_on_disk_with_row_missing_fails(tmp_path):
    lines, index = row_line(DOC.read_text(), "HV_L")
    del lines[index]
    copy = tmp_path / "template.rst"
    copy.write_text("\n".join(lines))
    assert doc_problems(copy.read_text()) != []


def garble_value(text):
    return with_value(text, "NWELL_EDGE", "3.1S")


def garble_name(text):
    lines, index = row_line(text, "NWELL_EDGE")
    lines[index] = lines[index].replace("``NWELL_EDGE``", "NWELL_EDGE    ", 1)
    return "\n".join(lines)


def garble_shift(text):
    lines, index = row_line(text, "NWELL_EDGE")
    line = lines[index]
    value = line.index(" 3.15 ") + 1
    lines[index] = line[:value - 1] + line[value:]
    return "\n".join(lines)


def garble_empty_value(text):
    return with_value(text, "NWELL_EDGE", "")


def garble_no_rule(text):
    lines, index = row_line(text, "RAIL_WIDTH")
    lines[index] = lines[index].split("0.44")[0] + "0.44"
    return "\n".join(lines)


def garble_no_header(text):
    return re.sub(r"^(\s*)Constant(\s+Value)", r"\1Name    \2", text, flags=re.M)


def garble_not_closed(text):
    lines, index = row_line(text, "PIN_LAYER")
    return "\n".join(lines[:index + 1])


def garble_empty(text):
    return ""


@pytest.mark.parametrize("garble", [garble_value, garble_name, garble_shift, garble_empty_value,
                                    garble_no_rule, garble_no_header, garble_not_closed, garble_empty])
def test_garbled_table_fails(garble):
    with pytest.raises(TableError):
        read_table(garble(DOC.read_text()))


# ARITHMETIC OF THE DERIVED NUMBERS

def test_template_arithmetic():
    t = template
    equal = [
        ("SITE_WIDTH = Metal2 pitch", t.SITE_WIDTH, KIT_M2_PITCH),
        ("M1_PITCH", t.M1_PITCH, KIT_M1_PITCH),
        ("M2_PITCH", t.M2_PITCH, KIT_M2_PITCH),
        ("ROW_HEIGHT = 13 Metal1 tracks", t.ROW_HEIGHT, 13 * t.M1_PITCH),
        ("RAIL_WIDTH", t.RAIL_WIDTH, KIT_RAIL_WIDTH),
        ("VDDL_RAIL_WIDTH", t.VDDL_RAIL_WIDTH, t.RAIL_WIDTH),
        ("NWELL_EDGE = ISLAND_TOP + NW.b1", t.NWELL_EDGE, t.ISLAND_TOP + NW_B1),
        ("PSD_BOTTOM = PMOS_BOTTOM - pSD.i1", t.PSD_BOTTOM, t.PMOS_BOTTOM - PSD_I1),
        ("PSD_TOP = tie contact - Cnt.g1", t.PSD_TOP, t.ROW_HEIGHT - CNT_A / 2 - CNT_G1),
        ("TGO_OVERHANG = TGO.e / 2", t.TGO_OVERHANG, TGO_E / 2),
        ("TGO_OVERHANG = TGO.f / 2", t.TGO_OVERHANG, TGO_F / 2),
        ("DIGIBND_OVERHANG = RAIL_WIDTH / 2", t.DIGIBND_OVERHANG, t.RAIL_WIDTH / 2),
        ("HV_L = Gat.a3", t.HV_L, GAT_A3),
        ("LV_L = Gat.a1", t.LV_L, GAT_A1),
        ("LV_L = Gat.a2", t.LV_L, GAT_A2),
        ("NMOS_BOTTOM = TIE_PSD_HALF + pSD.j1", t.NMOS_BOTTOM, t.TIE_PSD_HALF + PSD_J1),
        ("NMOS_TOP = PSD_BOTTOM - pSD.j1", t.NMOS_TOP, t.PSD_BOTTOM - PSD_J1),
        ("PMOS_BOTTOM = NWELL_EDGE + NW.c1", t.PMOS_BOTTOM, t.NWELL_EDGE + NW_C1),
        ("PMOS_TOP = PSD_TOP - pSD.i1", t.PMOS_TOP, t.PSD_TOP - PSD_I1),
        ("HV nMOS finger", t.NMOS_TOP - t.NMOS_BOTTOM, 2.09),
        ("HV pMOS finger", t.PMOS_TOP - t.PMOS_BOTTOM, 1.43),
        ("NMOS_OVER_ZONE_BOTTOM = ISLAND_PSD_TOP + pSD.j1", t.NMOS_OVER_ZONE_BOTTOM,
         t.ISLAND_PSD_TOP + PSD_J1),
        ("HV nMOS finger over the zone", t.NMOS_TOP - t.NMOS_OVER_ZONE_BOTTOM, 0.92),
        ("TIE_HALF = contact / 2 + Cnt.c", t.TIE_HALF, CNT_A / 2 + CNT_C),
        ("TIE_PSD_HALF = contact / 2 + Cnt.g2", t.TIE_PSD_HALF, CNT_A / 2 + CNT_G2),
        ("TIE_SIDE_MARGIN = SITE_WIDTH / 2 - contact / 2 - Cnt.c", t.TIE_SIDE_MARGIN,
         t.SITE_WIDTH / 2 - CNT_A / 2 - CNT_C),
        ("ZONE_BOTTOM = TGO.e / 2", t.ZONE_BOTTOM, TGO_E / 2),
        ("ZONE_SIDE_MARGIN = TGO.e / 2", t.ZONE_SIDE_MARGIN, TGO_E / 2),
        ("ZONE_TOP = LV_TOP + TGO.d", t.ZONE_TOP, t.LV_TOP + TGO_D),
        ("LV_BOTTOM = ISLAND_PSD_BOTTOM + pSD.i", t.LV_BOTTOM, t.ISLAND_PSD_BOTTOM + PSD_I),
        ("LV_TOP = LV_BOTTOM + contact + 2 Cnt.c", t.LV_TOP, t.LV_BOTTOM + CNT_A + 2 * CNT_C),
        ("ISLAND_BOTTOM = LV_BOTTOM - NW.c", t.ISLAND_BOTTOM, t.LV_BOTTOM - NW_C),
        ("ISLAND_TOP = LV_TOP + NW.c", t.ISLAND_TOP, t.LV_TOP + NW_C),
        ("ISLAND_PSD_BOTTOM = TIE_PSD_HALF + pSD.b", t.ISLAND_PSD_BOTTOM, t.TIE_PSD_HALF + PSD_B),
        ("ISLAND_PSD_TOP = LV_TOP + pSD.i", t.ISLAND_PSD_TOP, t.LV_TOP + PSD_I),
        ("ISLAND_TIE_BOTTOM = ISLAND_BOTTOM + NW.e", t.ISLAND_TIE_BOTTOM, t.ISLAND_BOTTOM + NW_E),
        ("ISLAND_TIE_TOP = ISLAND_TOP - NW.e", t.ISLAND_TIE_TOP, t.ISLAND_TOP - NW_E),
    ]
    at_least = [
        ("NWELL_OVERHANG over the n-well tie, NW.e1", t.NWELL_OVERHANG, t.TIE_HALF + NW_E1),
        ("NWELL_OVERHANG beside a pMOS, NW.c1", t.NWELL_OVERHANG + t.ACTIVE_SIDE_MARGIN, NW_C1),
        ("PSD_TOP to the n-well tie active, pSD.d1", t.ROW_HEIGHT - t.TIE_HALF - t.PSD_TOP, PSD_D1),
        ("pSD bands of flipped rows, pSD.b", 2 * (t.ROW_HEIGHT - t.PSD_TOP), PSD_B),
        ("PSD_OVERHANG beside a pMOS, pSD.c", t.PSD_OVERHANG + t.ACTIVE_SIDE_MARGIN, PSD_C),
        ("TGO_OVERHANG over the tie actives, TGO.a", t.TGO_OVERHANG, t.TIE_HALF + TGO_A),
        ("DIGIBND_OVERHANG over the tie actives", t.DIGIBND_OVERHANG, t.TIE_HALF),
        ("HV_L, Gat.a4", t.HV_L, GAT_A4),
        ("NMOS_TOP below the n-well, NW.d1", t.NWELL_EDGE - t.NMOS_TOP, NW_D1),
        ("HV nMOS over the island, NW.d1", t.NMOS_OVER_ZONE_BOTTOM - t.ISLAND_TOP, NW_D1),
        ("HV nMOS over the zone, TGO.a", t.NMOS_OVER_ZONE_BOTTOM - t.ZONE_TOP, TGO_A),
        ("actives of two neighbours, Act.b", 2 * t.ACTIVE_SIDE_MARGIN, ACT_B),
        ("tie pSD area, pSD.k", t.TAP_WIDTH * 2 * t.TIE_PSD_HALF, PSD_K),
        ("half the tap pitch, LU.a", LU_A, t.TAP_PITCH / 2),
        ("half the tap pitch, LU.b", LU_B, t.TAP_PITCH / 2),
        ("a tapless cell between two taps", t.TAP_PITCH, t.MAX_TAPLESS_WIDTH + t.TAP_WIDTH),
        ("LV_BOTTOM above the hole edge, TGO.d", t.LV_BOTTOM, t.ZONE_BOTTOM + TGO_D),
        ("island to a tap's substrate tie, NW.f1", t.ISLAND_BOTTOM - t.TIE_HALF, NW_F1),
        ("island tie above the hole edge, TGO.b", t.ISLAND_TIE_BOTTOM, t.ZONE_BOTTOM + TGO_B),
        ("island inside the hole, bottom", t.ISLAND_BOTTOM, t.ZONE_BOTTOM),
        ("island inside the hole, top", t.ZONE_TOP, t.ISLAND_TOP),
    ]
    failures = [f"{label}: {left} != {right}" for label, left, right in equal
                if abs(left - right) > TOLERANCE]
    failures += [f"{label}: {left} < {right}" for label, left, right in at_least
                 if left < right - TOLERANCE]
    assert failures == []
