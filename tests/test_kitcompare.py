import os
from pathlib import Path

import pytest

from relevo.kitcompare import PAIRS, compare, figures, main, read_library
from relevo.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "kitcompare"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def ours():
    return read_library(OURS)


@pytest.fixture(scope="module")
def kit():
    return read_library(KIT)


def run(capsys, *words):
    status = main([str(word) for word in words])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


# INTERPOLATION

def test_point_on_the_grid_gives_the_table_value(ours):
    found = figures(ours, "HVINV_X1", 0.06, 0.008)
    assert (found["rise"], found["fall"], found["rise_energy"], found["fall_energy"]) == (0.1, 0.05, 0.04, 0.02)


def test_last_corner_of_the_grid_is_inside(ours):
    assert figures(ours, "HVINV_X1", 0.14, 0.016)["rise"] == 0.7


def test_point_between_grid_points_is_bilinear(ours):
    # 0.1 ns is half way from 0.06 to 0.14 and 0.01 pF a quarter of the way from 0.008 to 0.016
    found = figures(ours, "HVINV_X1", 0.1, 0.01)
    hand = 0.5 * 0.75 * 0.1 + 0.5 * 0.75 * 0.2 + 0.5 * 0.25 * 0.4 + 0.5 * 0.25 * 0.7
    assert found["rise"] == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.25)


@pytest.mark.parametrize("transition, load, message", [
    (0.1401, 0.01, "0.1401 ns lies outside index_1"),
    (0.0199, 0.01, "0.0199 ns lies outside index_1"),
    (0.1, 0.0161, "0.0161 pF lies outside index_2"),
    (0.1, 0.0019, "0.0019 pF lies outside index_2"),
])
def test_point_outside_the_index_fails(ours, transition, load, message):
    with pytest.raises(LibertyError, match=message):
        figures(ours, "HVINV_X1", transition, load)


# RISE AND FALL

def test_rise_above_fall_keeps_its_order(ours):
    found = figures(ours, "HVINV_X1", 0.1, 0.01)
    assert found["rise"] == pytest.approx(0.25) and found["fall"] == pytest.approx(0.125)
    assert found["rise_energy"] == pytest.approx(0.06) and found["fall_energy"] == pytest.approx(0.03)


def test_rise_below_fall_keeps_its_order(kit):
    # The kit's own indices, not its templates', hold the point
    found = figures(kit, "sg13g2_inv_1", 0.1, 0.01)
    assert found["rise"] == pytest.approx(0.04) and found["fall"] == pytest.approx(0.05)
    assert found["rise_energy"] == pytest.approx(0.002) and found["fall_energy"] == pytest.approx(0.003)


# TIE AND FILL

def test_tie_and_fill_show_none(capsys):
    status, out, err = run(capsys, "--ours", OURS, "--kit", KIT, "--cells", "HVTIEHI", "HVFILL1", "HVINV_X1")
    assert status == 0, err
    lines = out.splitlines()
    assert lines[0].startswith(".. Written by python -m relevo.kitcompare --ours ")
    rows = {}
    for number, line in enumerate(lines):
        if line.startswith("   * - ") and not line.endswith("Cell"):
            rows[line[len("   * - "):]] = [cell.strip()[2:] for cell in lines[number + 1:number + 8]]
    assert list(rows) == ["HVINV_X1", "sg13g2_inv_1", "HVTIEHI", "sg13g2_tiehi", "HVFILL1", "sg13g2_fill_1"]
    assert rows["HVINV_X1"] == ["3.3", "7.86", "0.250", "0.125", "0.0600", "0.0300", "0.465"]
    assert rows["sg13g2_inv_1"] == ["1.2", "5.44", "0.0400", "0.0500", "0.00200", "0.00300", "63.0"]
    assert rows["HVTIEHI"] == ["3.3", "5.24", "none", "none", "none", "none", "0.200"]
    assert rows["sg13g2_tiehi"] == ["1.2", "7.26", "none", "none", "none", "none", "58.1"]
    assert rows["HVFILL1"] == ["3.3", "2.62", "none", "none", "none", "none", "0"]


def test_tie_with_timing_fails(ours):
    with pytest.raises(LibertyError, match="TIE_WITH_TIMING has no input, but pin L_HI has timing"):
        figures(ours, "TIE_WITH_TIMING", 0.1, 0.01)


def test_logic_cell_without_timing_fails(ours):
    with pytest.raises(LibertyError, match="NO_TIMING pin Y needs one timing group from A, it has 0"):
        figures(ours, "NO_TIMING", 0.1, 0.01)


def test_missing_table_fails(ours):
    with pytest.raises(LibertyError, match="NO_CELL_FALL pin Y has no cell_fall"):
        figures(ours, "NO_CELL_FALL", 0.1, 0.01)


def test_missing_leakage_fails(ours):
    with pytest.raises(LibertyError, match="cell NO_LEAKAGE has no cell_leakage_power"):
        figures(ours, "NO_LEAKAGE", 0.1, 0.01)


def test_cell_with_a_bus_fails_rather_than_reads_as_fill(ours):
    with pytest.raises(LibertyError, match="BUS_ONLY has a bus, which is not compared"):
        figures(ours, "BUS_ONLY", 0.1, 0.01)


@pytest.mark.parametrize("case, variables", [
    ("swapped_variables.lib", "total_output_net_capacitance by input_net_transition"),
    ("no_variables.lib", "None by None"),
])
def test_table_of_load_by_transition_fails(case, variables):
    library = read_library(CASES / case)
    message = f"cell_rise takes template delay_3x3 of {variables}, not transition by load"
    with pytest.raises(LibertyError, match=message):
        figures(library, "HVINV_X1", 0.1, 0.01)


def test_pair_of_different_kinds_fails(ours, kit):
    with pytest.raises(LibertyError, match="HVINV_X1 is a logic cell and sg13g2_fill_1 a fill cell"):
        compare(ours, kit, [("HVINV_X1", "sg13g2_fill_1")], 0.1, 0.01)


# BAD INPUT

def test_missing_file_fails(capsys):
    status, out, err = run(capsys, "--ours", CASES / "nofile.lib", "--kit", KIT, "--cells", "HVINV_X1")
    assert status != 0 and out == ""
    assert "nofile.lib: missing" in err


def test_missing_cell_fails_for_every_pair_at_once(capsys):
    status, out, err = run(capsys, "--ours", OURS, "--kit", KIT)
    assert status != 0 and out == ""
    missing = [pair for pair in PAIRS if pair[0] not in ("HVINV_X1", "HVTIEHI", "HVFILL1")]
    assert err.splitlines() == [line for mine, theirs in missing
                                for line in (f"{OURS}: no cell {mine}", f"{KIT}: no cell {theirs}")]


def test_unknown_pair_fails(capsys):
    status, _, err = run(capsys, "--ours", OURS, "--kit", KIT, "--cells", "HVTAP")
    assert status != 0 and "no pair for HVTAP" in err


@pytest.mark.parametrize("case, message", [
    ("garbled.lib", "cannot read the numbers"),
    ("garbled_area.lib", "area of cell HVINV_X1 is not a number"),
    ("short_row.lib", "values do not match index_1 by index_2"),
])
def test_garbled_table_fails(case, message):
    library = read_library(CASES / case)
    with pytest.raises(LibertyError, match=message):
        figures(library, "HVINV_X1", 0.1, 0.01)


@pytest.mark.parametrize("case, message", [
    ("units_time.lib", "time_unit is 1ps, but the comparison needs 1ns"),
    ("units_voltage.lib", "voltage_unit is 1mV, but the comparison needs 1V"),
    ("units_leakage.lib", "leakage_power_unit is 1nW, but the comparison needs 1pW"),
    ("units_load.lib", r"capacitive_load_unit is \(1.0, ff\), but the comparison needs \(1, pf\)"),
])
def test_wrong_units_fail(case, message):
    with pytest.raises(LibertyError, match=message):
        read_library(CASES / case)


# KIT

def test_kit_liberty_reads_its_own_grid_point():
    # A missing kit file raises here, so the test fails rather than skips
    kit = read_library(KIT_LIBERTY)
    assert kit.voltage == 1.2
    assert figures(kit, "sg13g2_inv_1", 0.0966, 0.0234)["rise"] == 0.127379


def test_string_continued_over_lines_keeps_line_numbers():
    library = read_library(CASES / "continued.lib")
    assert figures(library, "sg13g2_lgcp_1", 0.1, 0.01)["area"] == 12.0
    with pytest.raises(LibertyError, match=r"continued\.lib:18: area of cell sg13g2_inv_1 is not a number"):
        figures(library, "sg13g2_inv_1", 0.1, 0.01)
