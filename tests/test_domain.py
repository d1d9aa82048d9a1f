from pathlib import Path

import pytest

from relevo import domain
from relevo.cells.pins import CellPins, Pin

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "verilog"
PORTS = '(* supply = "VDDL" *) input low, (* supply = "VDD" *) input high, (* supply = "VDD" *) output out'
BUS_PORTS = '(* supply = "VDDL" *) input [1:0] low, (* supply = "VDD" *) output [1:0] out'
BUS_BODY = """
  wire [1:0] n;
  LSCA_X1 s0 (.A(low[0]), .X(n[0]));
  LSXC_X1 s1 (.A(low[1]), .X(n[1]));
  HVINV_X1 i0 (.A(n[0]), .Y(out[0]));
  HVINV_X1 i1 (.A(n[1]), .Y(out[1]));
"""


@pytest.fixture
def run(tmp_path, capsys):
    def run(body, ports=PORTS, *options, views=VIEWS):
        path = tmp_path / "block.v"
        path.write_text(f"module relevo_block ({ports});\n{body}\nendmodule\n")
        code = domain.main([str(path), "--views", str(views), *options])
        return code, capsys.readouterr().out
    return run


def test_block_passes(capsys):
    assert domain.main([str(ROOT / "flow" / "block.v"), "--views", str(VIEWS)]) == 0
    assert capsys.readouterr().out == "domain check: PASS (58 nets, 74 loads)\n"


@pytest.mark.parametrize("body, code, line", [
    # supplies, both orders
    ("LSCA_X1 s (.A(low), .X(out));", 0, "domain check: PASS (3 nets, 2 loads)"),
    ("HVINV_X1 i (.A(low), .Y(out));", 1, "net low: load i.A is on VDD, driver port low on VDDL"),
    ("LSCA_X1 s (.A(high), .X(out));", 1, "net high: load s.A is on VDDL, driver port high on VDD"),
    ("HVINV_X1 i (.A(high), .Y(n)); LSCA_X1 s (.A(n), .X(out));", 1,
     "net n: load s.A is on VDDL, driver i.Y on VDD"),
    ("HVBUF_X2 b (.A(low), .X(n)); LSCA_X1 s (.A(n), .X(out));", 1,
     "net low: load b.A is on VDD, driver port low on VDDL"),
    ("HVBUF_X2 b (.A(low), .X(n)); LSCA_X1 s (.A(n), .X(out));", 1, "net n: load s.A is on VDDL, driver b.X on VDD"),
    ("HVINV_X4 i (.A(high), .Y(out));", 0, "domain check: PASS (3 nets, 2 loads)"),
    ("HVTIEHI t (.L_HI(n)); LSCA_X1 s (.A(n), .X(out));", 1, "net n: load s.A is on VDDL, driver t.L_HI on VDD"),
    ("HVTIELO t (.L_LO(out));", 0, "domain check: PASS (3 nets, 1 load)"),
    ("assign out = low;", 1, "net low = out: load port out is on VDD, driver port low on VDDL"),
    ("assign n = low; HVINV_X1 i (.A(n), .Y(out));", 1, "net low = n: load i.A is on VDD, driver port low on VDDL"),
    ("assign out = high;", 0, "domain check: PASS (2 nets, 1 load)"),
    # drivers
    ("HVINV_X1 i (.A(high), .Y(out)); HVINV_X1 j (.A(high), .Y(spare));", 0, "domain check: PASS (4 nets, 3 loads)"),
    ("HVINV_X1 i (.A(n), .Y(out));", 1, "net n: no driver for load i.A on VDD"),
    ("HVINV_X1 i (.A(high), .Y(out)); HVINV_X1 j (.A(high), .Y(out));", 1,
     "net out: 2 drivers, i.Y on VDD, j.Y on VDD"),
    ("HVINV_X1 i (.A(high), .Y(out)); assign out = low;", 1,
     "net low = out: 2 drivers, port low on VDDL, i.Y on VDD"),
    # pins and constants
    ("HVINV_X1 i (.A(1'b1), .Y(out));", 1, "instance i: constant 1'b1 on pin A"),
    ("assign n = 1'b0; HVINV_X1 i (.A(n), .Y(out));", 1, "net n: constant 1'b0 assigned (line 2)"),
    ("NOCELL_X1 b (.A(high), .X(out));", 1, "instance b: unknown cell NOCELL_X1"),
    ("HVTIEHI t (.A(high), .L_HI(out));", 1, "instance t: cell HVTIEHI has no pin A"),
    ("HVINV_X1 i (.A(high), .Y(out), .VDDL(VDDL));", 1, "instance i: cell HVINV_X1 has no pin VDDL"),
    ("HVINV_X1 i (.A(), .Y(out));", 1, "instance i: input A of HVINV_X1 is not connected"),
    ("HVINV_X1 i (.Y(out));", 1, "instance i: input A of HVINV_X1 is not connected"),
    ("LSCA_X1 s (.A(low), .X(out), .VDD(VDD), .VDDL(VDDL), .VSS(VSS));", 0, "domain check: PASS (3 nets, 2 loads)"),
    ("LSCA_X1 s (.A(low), .X(out), .VDDL(VDD));", 1, "instance s: supply pin VDDL of LSCA_X1 tied to VDD, not to VDDL"),
    # escaped names
    ("HVINV_X1 \\inv/0  (.A(high), .Y(\\n.1 )); HVINV_X1 i (.A(\\n.1 ), .Y(out));", 0,
     "domain check: PASS (4 nets, 3 loads)"),
    ("LSCA_X1 \\s/0  (.A(\\n.1 ), .X(out)); HVINV_X1 i (.A(high), .Y(\\n.1 ));", 1,
     "net \\n.1: load \\s/0.A is on VDDL, driver i.Y on VDD"),
])
def test_nets_and_pins(run, body, code, line):
    result, out = run(body)
    assert result == code and line in out.splitlines()


def test_bus_bits(run):
    assert run(BUS_BODY, BUS_PORTS) == (0, "domain check: PASS (6 nets, 6 loads)\n")
    code, out = run(BUS_BODY.replace("A(n[1])", "A(low[1])"), BUS_PORTS)
    assert code == 1 and "net low[1]: load i1.A is on VDD, driver port low[1] on VDDL" in out
    code, out = run(BUS_BODY.replace("A(low[0])", "A(\\low[0] )"), BUS_PORTS)
    assert code == 1 and "net \\low[0]: no driver for load s0.A on VDDL" in out


def test_routed_netlist(tmp_path, run):
    source = tmp_path / "source.v"
    source.write_text(f"module relevo_block ({BUS_PORTS});\nendmodule\n")
    routed = """module relevo_block (low, out);
 input [1:0] low;
 output [1:0] out;
 wire \\n[0] ;
 wire \\n[1] ;
 LSCA_X1 s0 (.A(low[0]), .X(\\n[0] ));
 LSXC_X1 s1 (.A(low[1]), .X(\\n[1] ));
 HVINV_X1 i0 (.A(\\n[0] ), .Y(out[0]));
 HVINV_X1 i1 (.A(\\n[1] ), .Y(tail));
 HVTAP tap ();
 HVFILL1 fill ();
 assign out[1] = tail;
"""
    path = tmp_path / "routed.v"
    path.write_text(routed + "endmodule\n")
    assert domain.main([str(path), "--declared", str(source), "--views", str(VIEWS)]) == 0
    path.write_text(routed.replace("A(\\n[1] )", "A(low[1])") + "endmodule\n")
    assert domain.main([str(path), "--declared", str(source), "--views", str(VIEWS)]) == 1
    assert domain.main([str(path), "--views", str(VIEWS)]) == 1


def test_supply_ports(tmp_path, run):
    source = tmp_path / "source.v"
    source.write_text(f"module relevo_block ({PORTS});\nendmodule\n")
    routed = ("module relevo_block (low, high, out, VDD, VDDL, VSS);\n input low;\n input high;\n output out;\n"
              " inout VDD;\n inout VDDL;\n inout VSS;\n LSCA_X1 s (.A(low), .X(out));\nendmodule\n")
    path = tmp_path / "routed.v"
    path.write_text(routed)
    assert domain.main([str(path), "--declared", str(source), "--views", str(VIEWS)]) == 0
    path.write_text(routed.replace(".A(low)", ".A(VDDL)"))
    assert domain.main([str(path), "--declared", str(source), "--views", str(VIEWS)]) == 1
    path.write_text(routed.replace("inout VDDL", "inout VDDX").replace("VDDL, VSS", "VDDX, VSS"))
    assert domain.main([str(path), "--declared", str(source), "--views", str(VIEWS)]) == 2
    path.write_text(routed.replace("inout VDDL", "inout [1:0] VDDL"))
    assert domain.main([str(path), "--declared", str(source), "--views", str(VIEWS)]) == 2


@pytest.mark.parametrize("ports, declared, line", [
    ('(* supply = "VDDL" *) input low, input high', None, "port high: no supply declared in"),
    ('(* supply = "VDDX" *) input low', None, 'port low: supply "VDDX" is not one of VDD, VDDL'),
    ('(* supply *) input low', None, "port low: supply has no value"),
    ("input low, input high", '(* supply = "VDD" *) input high', "port low: not declared in"),
    ("input high", '(* supply = "VDD" *) input high, (* supply = "VDD" *) input spare',
     "port spare: declared in"),
    ("input high", '(* supply = "VDD" *) output high', "port high: input in"),
])
def test_port_supplies(tmp_path, run, ports, declared, line):
    options = []
    if declared is not None:
        (tmp_path / "source.v").write_text(f"module relevo_block ({declared});\nendmodule\n")
        options = ["--declared", str(tmp_path / "source.v")]
    code, out = run("", ports, *options)
    assert code == 1 and any(text.startswith(line) for text in out.splitlines())


@pytest.mark.parametrize("model, line", [
    (None, "cell LSCA_X1: no view"),
    ("module LSCA_X1 (A, Y);\n input A;\n output Y;\nendmodule\n", "has A input, Y output, the pin table A input, "
                                                                   "X output"),
    ("module LSCA_X1 (output A, input X);\nendmodule\n", "has A output, X input"),
    ("module LSCA_X1 (A, X);\n input A;\n output [1:0] X;\nendmodule\n", "has A input, X output [1:0]"),
    ("module LSCA_X1 (A, X);\n input A;\n", "view unreadable"),
])
def test_views(tmp_path, run, model, line):
    views = tmp_path / "views"
    views.mkdir()
    if model is not None:
        (views / "LSCA_X1.v").write_text(model)
    code, out = run("LSCA_X1 s (.A(low), .X(out));", views=views)
    assert code == 1 and line in out


def test_ground_mismatch_both_orders(tmp_path, run, monkeypatch):
    monkeypatch.setitem(domain.CELLS, "INVLOW_X1",
                        CellPins({"A": Pin("input", "VDD", "VSSL"), "Y": Pin("output", "VDD", "VSSL")}, "~A"))
    views = tmp_path / "views"
    views.mkdir()
    (views / "INVLOW_X1.v").write_text("module INVLOW_X1 (A, Y);\n input A;\n output Y;\nendmodule\n")
    (views / "HVINV_X1.v").write_text((VIEWS / "HVINV_X1.v").read_text())
    code, out = run("INVLOW_X1 g (.A(high), .Y(n)); HVINV_X1 i (.A(n), .Y(out));", views=views)
    assert code == 1 and "net high: load g.A is on VDD and VSSL, driver port high on VDD" in out
    assert "net n: load i.A is on VDD, driver g.Y on VDD and VSSL" in out


@pytest.mark.parametrize("text, line", [
    (None, "cannot read"),
    (b"\xff\xfe\x00module", "not a text file"),
    ("module relevo_block (input a);\n  HVINV_X1 i (.A(~a));\nendmodule\n", "block.v:2: cannot parse"),
    ("module relevo_block (input a);\n  HVINV_X1 i (a);\nendmodule\n", "block.v:2: expected a named connection"),
    ("module relevo_block (input a);\n  HVINV_X1 i (.A(a));\n", "block.v:3: module relevo_block has no endmodule"),
    ("module other (input a);\nendmodule\n", "no module relevo_block"),
    ("module relevo_block (input [1:0] a);\n  HVINV_X1 i (.A(a[2]));\nendmodule\n", "block.v:2: a[2] is outside"),
    ("module relevo_block (input [1:0] a);\n  HVINV_X1 i (.A(a));\nendmodule\n", "block.v:2: bus a is connected whole"),
    ("module relevo_block (input a);\n  reg b;\nendmodule\n", "block.v:2: cannot parse 'reg'"),
    ("`define X 1\nmodule relevo_block (input a);\nendmodule\n", "block.v:1: compiler directive"),
    ("module relevo_block (input a);\n/* open\nendmodule\n", "block.v:2: comment never closed"),
])
def test_unreadable(tmp_path, capsys, text, line):
    path = tmp_path / "block.v"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    assert domain.main([str(path), "--views", str(VIEWS)]) == 2
    out = capsys.readouterr().out
    assert line in out and out.endswith("domain check: FAIL (input unreadable)\n")
