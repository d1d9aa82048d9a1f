import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from relevo import supplies

from test_liberty import CORNER, LIBRARY, characterise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "supplies"
TYPICAL = "lib/relevo_typ_1p20V_3p30V_25C.lib"


def check(case, capsys):
    folder = CASES / case
    code = supplies.main([str(folder / "relevo.lib"), "--schematics", str(folder)])
    lines = capsys.readouterr().out.splitlines()
    return code, [line.removesuffix(f" in {folder / 'relevo.lib'}") for line in lines]


def test_library_passes():
    result = subprocess.run([sys.executable, "-m", "relevo.supplies", TYPICAL], cwd=ROOT, capture_output=True,
                            text=True)
    assert (result.returncode, result.stdout) == (0, "SUPPLIES PASS (12 pins in 11 cells)\n")


def test_small_cells_pass(capsys):
    assert check("good", capsys) == (0, ["SUPPLIES PASS (4 pins in 3 cells)"])
    assert check("tie_good", capsys) == (0, ["SUPPLIES PASS (2 pins in 2 cells)"])


@pytest.mark.parametrize("case, faults", [
    # wells
    ("input_well", ["SHIFT.A: pMOS XMPA2 gated by A has its bulk on VDD, but related_power_pin is VDDL"]),
    ("output_well", ["SHIFT.X: pMOS XMPX with drain or source on X has its bulk on VDDL, but related_power_pin is VDD"]),

    # supplies, both orders
    ("vdd_over_vddl", ["SHIFT.A: pMOS XMPA1 gated by A has its bulk on VDDL, but related_power_pin is VDD",
                       "SHIFT.A: pMOS XMPA2 gated by A has its bulk on VDDL, but related_power_pin is VDD",
                       "SHIFT.A: related to VDD, but gates the thin-oxide pMOS XMPA1 (sg13_lv_pmos)",
                       "SHIFT.A: related to VDD, but gates the thin-oxide pMOS XMPA2 (sg13_lv_pmos)",
                       "SHIFT.A: related to VDD, but gates the thin-oxide nMOS XMNA (sg13_lv_nmos)"]),
    ("vddl_over_vdd", ["SHIFT.A: pMOS XMPA1 gated by A has its bulk on VDD, but related_power_pin is VDDL",
                       "SHIFT.A: pMOS XMPA2 gated by A has its bulk on VDD, but related_power_pin is VDDL"]),

    # gates and drains
    ("thin_gate", ["INV.A: related to VDD, but gates the thin-oxide nMOS XN0 (sg13_lv_nmos)"]),
    ("input_nmos_only", ["INV.A: A gates no pMOS, so its supply is undecided (seen: nMOS XN0)"]),
    ("output_nmos_only", ["INV.Y: Y is drain or source of no pMOS, so its supply is undecided (seen: nMOS XN0)"]),
    ("tie_pull_down", ["TIEHI.L_HI: tie output of constant 1, but nMOS XN1 has drain or source on it"]),
    ("tie_pull_up", ["TIELO.L_LO: tie output of constant 0, but pMOS XP1 has drain or source on it"]),
    ("tie_swapped", ["TIELO.L_LO: L_LO is drain or source of no pMOS, so its supply is undecided (seen: nMOS XN0)",
                     "TIELO.L_LO: tie output of constant 1, but nMOS XN0 has drain or source on it"]),

    # pins and supplies
    ("missing_pin", ["INV.Y: port of the schematic, but neither pin nor pg_pin of the Liberty cell"]),
    ("extra_pin", ["INV.B: pin of the Liberty cell, but no port of the schematic (ports A Y VDD VSS)"]),
    ("related_not_pg", ["INV.A: related_power_pin VDDL names no pg_pin of the cell (pg_pins VDD VSS)"]),
    ("no_related", ["INV.A: no related_ground_pin"]),
    ("inout", ["INV.Y: direction inout, neither input nor output"]),
    ("pg_not_port", ["TAP.VDDL: pg_pin of the Liberty cell, but no port of the schematic (ports VDD VSS)"]),

    # pg_pins and signal levels
    ("voltage_name_other", ["SHIFT.VDDL: voltage_name VDD, but the pg_pin is VDDL"]),
    ("voltage_unmapped", ["SHIFT.VDDL: voltage_name VDDL is no voltage_map of the library (voltage_map VDD VSS)"]),
    ("pg_type_backup", ["SHIFT.VDDL: pg_type backup_power, but VDDL is primary_power"]),
    ("signal_level", ["SHIFT.A: input_signal_level VDD, but related_power_pin is VDDL"]),
])
def test_faults(case, faults, capsys):
    count = f"{len(faults)} fault" + ("" if len(faults) == 1 else "s")
    assert check(case, capsys) == (1, faults + [f"SUPPLIES FAIL ({count})"])


# EDITS OF THE GOOD CASE
EDITS = {
    "no voltage_name": ("TAP", "      voltage_name : VSS;\n", "", ["TAP.VSS: no voltage_name"]),
    "no pg_type": ("TAP", "      pg_type : primary_power;\n", "", ["TAP.VDD: no pg_type"]),
    "ground as power": ("TAP", "primary_ground", "primary_power",
                        ["TAP.VSS: pg_type primary_power, but VSS is primary_ground"]),
    "other supply": ("TAP", "    pg_pin (VSS) {", "    pg_pin (VNW) {\n      pg_type : nwell;\n"
                     "      voltage_name : VDD;\n    }\n    pg_pin (VSS) {",
                     ["TAP.VNW: pg_pin of the Liberty cell, but no port of the schematic (ports VDD VSS)",
                      "TAP.VNW: voltage_name VDD, but the pg_pin is VNW",
                      "TAP.VNW: pg_pin is none of the supplies VDD VDDL VSS"]),
    "signal level over related": ("INV", "      related_ground_pin : VSS;\n",
                                  "      related_ground_pin : VSS;\n      input_signal_level : VDDL;\n",
                                  ["INV.A: input_signal_level VDDL, but related_power_pin is VDD"]),
}


@pytest.mark.parametrize("case", EDITS)
def test_edited_good_case(case, tmp_path, capsys):
    cell, old, new, faults = EDITS[case]
    shutil.copytree(CASES / "good", tmp_path / "case")
    library = tmp_path / "case" / "relevo.lib"
    text = library.read_text()
    start = text.index(f"  cell ({cell})")
    assert old in text[start:]
    library.write_text(text[:start] + text[start:].replace(old, new, 1))
    count = f"{len(faults)} fault" + ("" if len(faults) == 1 else "s")
    assert supplies.main([str(library), "--schematics", str(tmp_path / "case")]) == 1
    assert capsys.readouterr().out.splitlines() == [f"{fault} in {library}" for fault in faults] + [
        f"SUPPLIES FAIL ({count})"]


@pytest.mark.parametrize("case, message", [
    ("garbled", "garbled/relevo.lib:20: cannot read 'direction'"),
    ("empty", "empty/relevo.lib: holds no cell"),
    ("garbled_schematic", "garbled_schematic/INV.spice: cannot read the line"),
    ("missing_schematic", "no schematic"),
])
def test_unreadable(case, message, capsys):
    code, lines = check(case, capsys)
    assert code == 2 and message in lines[0] and lines[1:] == ["SUPPLIES FAIL (input unreadable)"]


def test_missing_library(capsys):
    assert supplies.main([str(CASES / "missing.lib"), "--schematics", str(CASES / "good")]) == 2
    assert capsys.readouterr().out.splitlines() == [f"{CASES / 'missing.lib'}: missing",
                                                    "SUPPLIES FAIL (input unreadable)"]


def test_faults_name_their_library(capsys):
    library = CASES / "input_well" / "relevo.lib"
    assert supplies.main([str(library), str(library), "--schematics", str(CASES / "input_well")]) == 1
    fault = f"SHIFT.A: pMOS XMPA2 gated by A has its bulk on VDD, but related_power_pin is VDDL in {library}"
    assert capsys.readouterr().out.splitlines() == [fault, fault, "SUPPLIES FAIL (2 faults)"]


# PLANTED FAULT
def test_fault_patch_fails_the_check(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "relevo", copy / "relevo", ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("cells", "lef"):
        (copy / folder).symlink_to(ROOT / folder)
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "liberty_related_supply.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert (patched.returncode, patched.stdout) == (0, "patching file relevo/liberty.py\n")

    char_dir = characterise(tmp_path / "char")
    written = subprocess.run([sys.executable, "-m", "relevo.liberty", "--char", str(char_dir), "--out",
                              str(tmp_path / "lib"), "--lef", "lef", "--corner", CORNER, *LIBRARY], cwd=copy)
    assert written.returncode == 0
    result = subprocess.run([sys.executable, "-m", "relevo.supplies", str(tmp_path / "lib" / f"relevo_{CORNER}.lib")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert ("LSXC_X1.A: pMOS XMPA gated by A has its bulk on VDDL, but related_power_pin is VDD in "
            f"{tmp_path / 'lib' / f'relevo_{CORNER}.lib'}") in result.stdout.splitlines()
