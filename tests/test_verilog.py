from relevo.verilog import model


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
