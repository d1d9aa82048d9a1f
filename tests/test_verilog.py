import pytest

from relevo.schematic import SchematicError
from relevo.verilog import main, model


def test_inverter():
    text = model("HVINV_X1")
    assert "module HVINV_X1 (A, Y);\n  input A;\n  output Y;\n\n  assign Y = ~A;\nendmodule\n" in text
    assert text.count("`celldefine") == 1 and text.rstrip().endswith("`endcelldefine")


def test_shifter():
    text = model("LSXC_X1")
    assert "module LSXC_X1 (A, X);" in text and "  assign X = A;\n" in text


def test_cell_without_logic():
    text = model("HVTAP")
    assert "module HVTAP ();\nendmodule\n" in text and "assign" not in text


def test_current_amplified_shifter():
    text = model("LSCA_X1")
    assert "module LSCA_X1 (A, X);" in text and "  assign X = A;\n" in text


def test_main_writes_models(tmp_path):
    assert main(["--out", str(tmp_path), "LSCA_X1"]) == 0
    assert (tmp_path / "verilog" / "LSCA_X1.v").read_text() == model("LSCA_X1")


def test_main_refuses_unknown_cell(tmp_path):
    with pytest.raises(SchematicError):
        main(["--out", str(tmp_path), "NOCELL_X1"])
