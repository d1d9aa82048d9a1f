import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from relevo import liberty
from relevo.cells.pins import CELLS, HV, HV_OUT, CellPins
from relevo.liberty import LEVEL_SHIFTERS, LibertyError, main, read, write

CORNER = "typ_1p20V_3p30V_25C"
CONDITIONS = {"name": CORNER, "process": "tt", "vdd": 3.3, "vddl": 1.2, "temp": 25}
LIBRARY = ["HVINV_X1", "HVINV_X4", "HVBUF_X2", "HVTIEHI", "HVTIELO", "HVTAP", "HVFILL1", "HVFILL2", "HVFILL4",
           "LSXC_X1", "LSCA_X1"]
LOGIC_CELLS = ["HVINV_X1", "HVINV_X4", "HVBUF_X2", "LSXC_X1", "LSCA_X1"]
TIE_CELLS = ["HVTIEHI", "HVTIELO"]
SIGNAL_CELLS = LOGIC_CELLS + TIE_CELLS
TRANSITION = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0]
LOAD = [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]
KINDS = liberty.DELAY_TABLES + liberty.POWER_TABLES
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "relevo.limits.toml"


def grid(offset):
    return [[float(f"{offset + row * 0.0123 + column * 0.00456:.6g}") for column in range(len(LOAD))]
            for row in range(len(TRANSITION))]


def characterisation(name, seed):
    """JSON of one cell with a distinct value in every table entry."""
    pins = CELLS[name]
    (out,), arcs = pins.outputs, []
    for count, given in enumerate(pins.inputs):
        arc = {"related_pin": given, "pin": out, "transition": TRANSITION, "load": LOAD,
               "sense": "negative_unate" if pins.function.startswith("~") else "positive_unate"}
        arc.update({kind: grid(0.1 * seed + 0.05 * count + 0.01 * number) for number, kind in enumerate(KINDS)})
        arcs.append(arc)
    states = [{"when": "A", "power_pw": 100.0 + seed}, {"when": "!A", "power_pw": 50.5 + seed}]
    if not pins.inputs:
        states = [{"power_pw": 3.5 + seed}]
    return {"cell": name, "corner": dict(CONDITIONS), "arcs": arcs,
            "capacitance": {pin: {"rise": round(0.0021 + 0.0001 * seed, 6), "fall": 0.002} for pin in pins.inputs},
            "leakage": states, "runs": 1, "points": 49, "seconds": 1.0}


def characterise(folder, cells=SIGNAL_CELLS):
    """Writes folder/CORNER/CELL.json and returns the folder."""
    (folder / CORNER).mkdir(parents=True, exist_ok=True)
    for seed, name in enumerate(cells):
        (folder / CORNER / f"{name}.json").write_text(json.dumps(characterisation(name, seed)))
    return folder


def edit(folder, name, change):
    path = folder / CORNER / f"{name}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.fixture
def char_dir(tmp_path):
    return characterise(tmp_path / "char")


@pytest.fixture
def library(char_dir, tmp_path):
    path = tmp_path / f"relevo_{CORNER}.lib"
    path.write_text(write(CORNER, LIBRARY, char_dir, "lef"))
    return read(path)


# WRITTEN TEXT

def test_header_and_supplies(char_dir):
    lines = write(CORNER, LIBRARY, char_dir, "lef").splitlines()
    assert lines[0] == f"/* Written by python -m relevo.liberty from {char_dir / CORNER}; do not edit. */"
    assert "50 %" in lines[1] and "20 % to 80 %" in lines[1] and lines[2] == f"library (relevo_{CORNER}) {{"
    for line in ("voltage_map (VDD, 3.3);", "voltage_map (VDDL, 1.2);", "voltage_map (VSS, 0);",
                 "nom_voltage : 3.3;", "nom_temperature : 25;", f"default_operating_conditions : {CORNER};",
                 "capacitive_load_unit (1, pf);", "slew_upper_threshold_pct_fall : 80;"):
        assert "  " + line in lines


def test_pg_pins(library):
    cells = library["cells"]
    assert list(cells) == LIBRARY
    assert library["voltages"] == {"VDD": 3.3, "VDDL": 1.2, "VSS": 0.0}
    for name in LIBRARY:
        expected = ["VDD", "VDDL", "VSS"] if name.startswith("LS") else ["VDD", "VSS"]
        assert list(cells[name]["pg_pins"]) == expected
        for supply, pg_pin in cells[name]["pg_pins"].items():
            main_rail = {"std_cell_main_rail": "true"} if name.startswith("LS") and supply == "VDD" else {}
            assert pg_pin == {"pg_type": "primary_ground" if supply == "VSS" else "primary_power",
                              "voltage_name": supply, **main_rail}


def test_related_supplies(library):
    cells = library["cells"]
    expected = {("LSXC_X1", "A"): "VDDL", ("LSCA_X1", "A"): "VDDL", ("LSXC_X1", "X"): "VDD",
                ("LSCA_X1", "X"): "VDD", ("HVINV_X1", "A"): "VDD", ("HVINV_X1", "Y"): "VDD"}
    for (name, pin), power in expected.items():
        attributes = cells[name]["pins"][pin]["attributes"]
        assert (attributes["related_power_pin"], attributes["related_ground_pin"]) == (power, "VSS")


def test_level_shifters(library):
    for name in ("LSXC_X1", "LSCA_X1"):
        cell = library["cells"][name]
        assert cell["attributes"]["is_level_shifter"] == "true"
        assert cell["attributes"]["level_shifter_type"] == "LH"
        for key in liberty.RANGES:
            assert cell["attributes"][key] == LEVEL_SHIFTERS[name][key]
        data_pin = cell["pins"]["A"]["attributes"]
        assert (data_pin["level_shifter_data_pin"], data_pin["input_signal_level"]) == ("true", "VDDL")
        assert cell["pg_pins"]["VDD"]["std_cell_main_rail"] == "true"
        assert "std_cell_main_rail" not in cell["pg_pins"]["VDDL"]
    powered = {name: library["cells"][name]["pins"]["X"]["attributes"]["power_down_function"]
               for name in ("LSXC_X1", "LSCA_X1")}
    assert powered == {"LSXC_X1": "!VDD + !VDDL + VSS", "LSCA_X1": "!VDD + VSS"}
    inverter = library["cells"]["HVINV_X1"]
    assert "is_level_shifter" not in inverter["attributes"] and "dont_use" not in inverter["attributes"]
    assert "level_shifter_data_pin" not in inverter["pins"]["A"]["attributes"]
    assert "power_down_function" not in inverter["pins"]["Y"]["attributes"]
    assert "std_cell_main_rail" not in inverter["pg_pins"]["VDD"]


def test_level_shifters_are_dont_use(library):
    shifters = [name for name, cell in library["cells"].items() if "is_level_shifter" in cell["attributes"]]
    assert shifters == ["LSXC_X1", "LSCA_X1"]
    for name in shifters:
        assert library["cells"][name]["attributes"]["dont_use"] == "true"


def test_ranges_are_signed_off(library):
    limits = tomllib.loads(LIMITS.read_text())
    (slow,) = [corner for corner in limits["corner"] if corner["process"] == "ss"]
    (cold,) = [spec for spec in limits["spec"] if spec["name"] == "lsca_converts_cold"]
    vddl = [corner["params"]["vddl"] for corner in limits["corner"]]
    vdd = [corner["vdd"] for corner in limits["corner"]]
    inputs = {name: library["cells"][name]["attributes"]["input_voltage_range"] for name in ("LSXC_X1", "LSCA_X1")}
    assert inputs == {"LSXC_X1": (slow["params"]["vddl"], max(vddl)), "LSCA_X1": (cold["at"]["vddl"], max(vddl))}
    for name in inputs:
        assert library["cells"][name]["attributes"]["output_voltage_range"] == (min(vdd), max(vdd))


def test_level_shifter_without_ranges_fails(char_dir, monkeypatch):
    monkeypatch.delitem(LEVEL_SHIFTERS, "LSCA_X1")
    with pytest.raises(LibertyError, match="level shifters LSCA_X1 have no supply ranges"):
        write(CORNER, LIBRARY, char_dir, "lef")
    assert "cell (HVINV_X1)" in write(CORNER, ["HVINV_X1", "LSXC_X1"], char_dir, "lef")


def test_cells_without_signal_pins(library):
    for name in ("HVTAP", "HVFILL1", "HVFILL2", "HVFILL4"):
        cell = library["cells"][name]
        assert cell["pins"] == {} and cell["leakage"] == []
        assert cell["attributes"]["dont_touch"] == cell["attributes"]["dont_use"] == "true"
        assert cell["attributes"]["cell_leakage_power"] == 0
        assert ("is_filler_cell" in cell["attributes"]) == (name != "HVTAP")
    assert library["cells"]["HVTAP"]["attributes"]["area"] == 5.2416


def test_round_trip(library):
    for seed, name in enumerate(LOGIC_CELLS):
        data, cell = characterisation(name, seed), library["cells"][name]
        (arc,), (out,) = data["arcs"], CELLS[name].outputs
        (timing,), (power,) = cell["pins"][out]["timing"], cell["pins"][out]["internal_power"]
        assert timing["related_pin"] == power["related_pin"] == "A"
        assert timing["timing_sense"] == arc["sense"] and timing["timing_type"] == "combinational"
        for kind in KINDS:
            table = (timing if kind in liberty.DELAY_TABLES else power)[kind]
            assert table == {"index_1": TRANSITION, "index_2": LOAD, "values": arc[kind]}
        given = cell["pins"]["A"]["attributes"]
        assert (given["rise_capacitance"], given["fall_capacitance"]) == (data["capacitance"]["A"]["rise"], 0.002)
        assert given["capacitance"] == pytest.approx((data["capacitance"]["A"]["rise"] + 0.002) / 2, rel=1e-6)
        assert given["max_transition"] == 2.0 and cell["pins"][out]["attributes"]["max_capacitance"] == 0.1
        assert cell["pins"][out]["attributes"]["function"] == ("!A" if name.startswith("HVINV") else "A")
        assert cell["leakage"] == [{"when": "A", "value": 100.0 + seed}, {"when": "!A", "value": 50.5 + seed}]
        assert cell["attributes"]["cell_leakage_power"] == 75.25 + seed
    assert library["cells"]["HVINV_X1"]["attributes"]["area"] == 7.8624


def test_tie_cells(library):
    for name, pin, level in (("HVTIEHI", "L_HI", "1"), ("HVTIELO", "L_LO", "0")):
        cell, seed = library["cells"][name], SIGNAL_CELLS.index(name)
        assert cell["leakage"] == [] and cell["attributes"]["cell_leakage_power"] == 3.5 + seed
        assert "dont_use" not in cell["attributes"]
        assert list(cell["pins"]) == [pin]
        found = cell["pins"][pin]
        assert found["timing"] == found["internal_power"] == []
        assert found["attributes"] == {"direction": "output", "related_power_pin": "VDD", "related_ground_pin": "VSS",
                                       "function": level}


def test_cli_writes_library(char_dir, tmp_path):
    out = tmp_path / "lib"
    assert main(["--char", str(char_dir), "--lef", "lef", "--out", str(out), "--corner", CORNER, *LIBRARY]) == 0
    assert (out / f"relevo_{CORNER}.lib").read_text() == write(CORNER, LIBRARY, str(char_dir), "lef")


# REFUSED INPUT

def setting(*keys, value):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        data[keys[-1]] = value
    return change


def dropping(*keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        del data[keys[-1]]
    return change


def repeat_arc(data):
    data["arcs"].append(dict(data["arcs"][0]))


BAD_JSON = {
    "six rows": (dropping("arcs", 0, "cell_fall", -1), "must be 7 rows of 7 numbers"),
    "short row": (dropping("arcs", 0, "rise_power", 3, -1), "must be 7 rows of 7 numbers"),
    "text in a table": (setting("arcs", 0, "fall_power", 0, 0, value="x"), "not a number"),
    "other cell": (setting("cell", value="LSCA_X1"), "is for cell 'LSCA_X1'"),
    "other corner": (setting("corner", "name", value="slow"), "is not for corner"),
    "no arcs": (setting("arcs", value=[]), "no arc A to X"),
    "arc twice": (repeat_arc, "appears twice"),
    "unknown pin": (setting("arcs", 0, "pin", value="Y"), "joins no input to an output"),
    "sense": (setting("arcs", 0, "sense", value="positive"), "has sense 'positive'"),
    "sense against function": (setting("arcs", 0, "sense", value="negative_unate"), "makes it positive_unate"),
    "non-unate buffer": (setting("arcs", 0, "sense", value="non_unate"), "makes it positive_unate"),
    "flat transition": (setting("arcs", 0, "transition", value=[0.02, 0.05, 0.05, 0.2, 0.5, 1.0, 2.0]), "must rise"),
    "negative load": (setting("arcs", 0, "load", value=[-1e-6, *LOAD[1:]]), "below 0"),
    "zero capacitance": (setting("capacitance", "A", "fall", value=0), "above zero"),
    "capacitance of X": (setting("capacitance", "X", value={"rise": 1, "fall": 1}), "exactly"),
    "one state": (dropping("leakage", -1), "must list 2 states"),
    "state twice": (setting("leakage", 1, "when", value="A"), "appears twice"),
    "state on no pin": (setting("leakage", 1, "when", value="!B"), "names B"),
    "negative leakage": (setting("leakage", 0, "power_pw", value=-0.001), "zero or more"),
    "vdd missing": (dropping("corner", "vdd"), "corner vdd"),
}


BAD_TIE = {
    "condition": (setting("leakage", 0, "when", value="L_HI"), "takes no condition"),
    "two states": (lambda data: data["leakage"].append({"power_pw": 1.0}), "must list 1 states"),
    "negative leakage": (setting("leakage", 0, "power_pw", value=-0.001), "zero or more"),
    "no leakage": (dropping("leakage", 0, "power_pw"), "zero or more"),
    "an arc": (lambda data: data["arcs"].append({"related_pin": "A", "pin": "L_HI"}), "joins no input"),
    "a capacitance": (setting("capacitance", value={"A": {"rise": 1, "fall": 1}}), "exactly the inputs"),
}


@pytest.mark.parametrize("case", BAD_TIE)
def test_bad_tie_characterisation_fails(char_dir, case):
    change, message = BAD_TIE[case]
    edit(char_dir, "HVTIEHI", change)
    with pytest.raises(LibertyError, match=message):
        write(CORNER, LIBRARY, char_dir, "lef")


@pytest.mark.parametrize("case", BAD_JSON)
def test_bad_characterisation_fails(char_dir, tmp_path, case, capsys):
    change, message = BAD_JSON[case]
    edit(char_dir, "LSXC_X1", change)
    with pytest.raises(LibertyError, match=message):
        write(CORNER, LIBRARY, char_dir, "lef")
    assert main(["--char", str(char_dir), "--lef", "lef", "--out", str(tmp_path / "lib"), "--corner", CORNER,
                 *LIBRARY]) == 2
    assert message.split("'")[0] in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_values_at_the_limits_pass(char_dir):
    edit(char_dir, "LSXC_X1", setting("leakage", 0, "power_pw", value=0))
    edit(char_dir, "LSXC_X1", setting("arcs", 0, "load", value=[0.0, *LOAD[1:]]))
    edit(char_dir, "LSXC_X1", setting("arcs", 0, "transition", value=[0.0, 1e-6, *TRANSITION[2:]]))
    assert "leakage_power () {\n      when : \"A\";\n      value : 0;" in write(CORNER, LIBRARY, char_dir, "lef")


def test_inverter_sense_follows_function(char_dir):
    edit(char_dir, "HVINV_X1", setting("arcs", 0, "sense", value="positive_unate"))
    with pytest.raises(LibertyError, match="the function ~A makes it negative_unate"):
        write(CORNER, LIBRARY, char_dir, "lef")


def test_unateness():
    assert liberty.unateness("~(A & B)", ["A", "B"], "B") == "negative_unate"
    assert liberty.unateness("A | B", ["A", "B"], "A") == "positive_unate"
    assert liberty.unateness("A ^ B", ["A", "B"], "A") == "non_unate"
    assert liberty.unateness("~A & B | A & ~B", ["A", "B"], "B") == "non_unate"
    for function in ("A; B", "A & C", "A &"):
        with pytest.raises(LibertyError, match="cannot evaluate"):
            liberty.unateness(function, ["A", "B"], "A")


def test_missing_and_garbled_json(char_dir, tmp_path):
    (char_dir / CORNER / "LSCA_X1.json").unlink()
    with pytest.raises(LibertyError, match="LSCA_X1.json: missing"):
        write(CORNER, LIBRARY, char_dir, "lef")
    (char_dir / CORNER / "LSCA_X1.json").write_text('{"cell": "LSCA_X1", "arcs": [')
    with pytest.raises(LibertyError, match="LSCA_X1.json: cannot read"):
        write(CORNER, LIBRARY, char_dir, "lef")
    (char_dir / CORNER / "LSCA_X1.json").write_text("[1, 2]")
    with pytest.raises(LibertyError, match="holds no object"):
        write(CORNER, LIBRARY, char_dir, "lef")


def test_cells_without_signal_pins_need_no_json(tmp_path):
    text = write(CORNER, ["HVTAP", "HVINV_X1"], characterise(tmp_path / "char", ["HVINV_X1"]), "lef")
    assert "cell (HVTAP)" in text
    with pytest.raises(LibertyError, match="no characterised cell"):
        write(CORNER, ["HVTAP", "HVFILL1"], tmp_path / "char", "lef")


def test_unknown_or_repeated_cell_fails(char_dir, tmp_path, capsys):
    with pytest.raises(LibertyError, match="unknown cells NOCELL_X1"):
        write(CORNER, ["HVINV_X1", "NOCELL_X1"], char_dir, "lef")
    with pytest.raises(LibertyError, match="listed twice"):
        write(CORNER, ["HVINV_X1", "HVINV_X1"], char_dir, "lef")
    assert main(["--char", str(char_dir), "--lef", "lef", "--out", str(tmp_path), "--corner", CORNER,
                 "NOCELL_X1"]) == 2
    assert "NOCELL_X1" in capsys.readouterr().err


def test_corner_must_agree(char_dir):
    edit(char_dir, "LSCA_X1", setting("corner", "vddl", value=1.08))
    with pytest.raises(LibertyError, match="characterised at"):
        write(CORNER, LIBRARY, char_dir, "lef")
    with pytest.raises(LibertyError, match="not a plain name"):
        write("../" + CORNER, LIBRARY, char_dir, "lef")


def test_missing_or_garbled_lef(char_dir, tmp_path):
    lef_dir = tmp_path / "lef"
    shutil.copytree("lef", lef_dir)
    (lef_dir / "HVFILL1.lef").unlink()
    with pytest.raises(LibertyError, match="HVFILL1.lef: missing"):
        write(CORNER, LIBRARY, char_dir, lef_dir)
    (lef_dir / "HVFILL1.lef").write_text("MACRO HVFILL1\n  SIZE 0.48 BY ;\nEND HVFILL1\n")
    with pytest.raises(LibertyError, match="no SIZE"):
        write(CORNER, LIBRARY, char_dir, lef_dir)
    (lef_dir / "HVFILL1.lef").write_text("MACRO HVFILL1\n  SIZE 0 BY 5.46 ;\nEND HVFILL1\n")
    with pytest.raises(LibertyError, match="SIZE 0 BY 5.46"):
        write(CORNER, LIBRARY, char_dir, lef_dir)


def test_supply_of_a_pin_must_be_a_port(char_dir, tmp_path, monkeypatch):
    schematics = tmp_path / "cells"
    shutil.copytree("cells", schematics)
    text = (schematics / "LSXC_X1.spice").read_text()
    (schematics / "LSXC_X1.spice").write_text(text.replace(".subckt LSXC_X1 A X VDD VDDL VSS",
                                                           ".subckt LSXC_X1 A X VDD VSS"))
    monkeypatch.setattr(liberty, "SCHEMATICS", schematics)
    with pytest.raises(LibertyError, match="LSXC_X1.A is related to VDDL, which is no supply port"):
        write(CORNER, LIBRARY, char_dir, "lef")


# LEAST LOAD OF A TWO-INPUT CELL

@pytest.mark.parametrize("loads", [(0.1, 0.08), (0.08, 0.1)])
def test_max_capacitance_is_the_least_last_load(tmp_path, monkeypatch, loads):
    name = "HVNAND2_X1"
    monkeypatch.setitem(CELLS, name, CellPins({"A": HV, "B": HV, "Y": HV_OUT}, "~(A & B)"))
    schematics, lef_dir = tmp_path / "cells", tmp_path / "lef"
    schematics.mkdir()
    lef_dir.mkdir()
    (schematics / f"{name}.spice").write_text(f".subckt {name} A B Y VDD VSS\n.ends {name}\n")
    (lef_dir / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.92 BY 5.46 ;\nEND {name}\n")
    monkeypatch.setattr(liberty, "SCHEMATICS", schematics)

    data = characterisation(name, 0)
    for arc, last in zip(data["arcs"], loads):
        arc["load"] = [*LOAD[:-1], last]
    data["leakage"] = [{"when": when, "power_pw": 10.0 * number}
                       for number, when in enumerate(("!A&!B", "!A&B", "A&!B", "A&B"))]
    (tmp_path / CORNER).mkdir()
    (tmp_path / CORNER / f"{name}.json").write_text(json.dumps(data))
    path = tmp_path / "nand.lib"
    path.write_text(write(CORNER, [name], tmp_path, lef_dir))
    cell = read(path)["cells"][name]
    assert cell["pins"]["Y"]["attributes"]["max_capacitance"] == 0.08
    assert cell["pins"]["Y"]["attributes"]["function"] == "!(A & B)"
    assert [timing["related_pin"] for timing in cell["pins"]["Y"]["timing"]] == ["A", "B"]
    assert cell["attributes"]["cell_leakage_power"] == 15


# READER

def mutate(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "no closing brace": lambda text: text.rstrip()[:-1],
    "extra closing brace": lambda text: text + "}\n",
    "unknown line": lambda text: mutate(text, "  cell (HVTAP) {\n", "  cell (HVTAP) {\n    this is no liberty\n"),
    "missing semicolon": lambda text: mutate(text, "area : 5.2416;", "area : 5.2416"),
    "open comment": lambda text: text + "/* never closed\n",
    "row too short": lambda text: mutate(text, '"0.1123, 0.11686,', '"0.11686,'),
    "bad number": lambda text: mutate(text, '"0.1123, 0.11686,', '"0.1123, 0.11x686,'),
    "unknown group": lambda text: mutate(text, "    pin (A) {\n", "    bundle (D) {\n    }\n    pin (A) {\n"),
    "attribute twice": lambda text: mutate(text, "area : 5.2416;", "area : 5.2416;\n    area : 5.2416;"),
    "unknown template": lambda text: mutate(text, "cell_rise (delay_7x7)", "cell_rise (delay_9x9)"),
    "two libraries": lambda text: text + "library (other) {\n}\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_refuses_garbled_text(char_dir, tmp_path, case):
    text = write(CORNER, LIBRARY, char_dir, "lef")
    path = tmp_path / "garbled.lib"
    path.write_text(GARBLED[case](text))
    with pytest.raises(ValueError):
        read(path)


def test_read_drops_a_row(char_dir, tmp_path):
    text = write(CORNER, LIBRARY, char_dir, "lef")
    rows = [line for line in text.splitlines() if line.startswith('            "0.1123,')]
    path = tmp_path / "short.lib"
    path.write_text(text.replace(rows[0] + "\n", "", 1))
    with pytest.raises(LibertyError, match="values do not match index_1 by index_2"):
        read(path)


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read(tmp_path / "none.lib")


# OTHER READERS

def complaints(path):
    """What sta and yosys say on reading the Liberty file beyond a clean load."""
    found = []
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    script = path.with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n"
                      "foreach cell [get_lib_cells */*] {\n"
                      "  puts \"dont_use [get_name $cell] [get_property $cell dont_use]\"\n}\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    for tool, run in (("sta", sta), ("yosys", yosys)):
        output = run.stdout + run.stderr
        if run.returncode:
            found.append(f"{tool} exit {run.returncode}")
        found += [f"{tool}: {line}" for line in output.splitlines() if "warning" in line.lower()
                  or "error" in line.lower()]
    return found, sta.stdout, yosys.stdout


def test_sta_and_yosys_read_without_warning(char_dir, tmp_path):
    path = tmp_path / f"relevo_{CORNER}.lib"
    path.write_text(write(CORNER, LIBRARY, char_dir, "lef"))
    found, sta, yosys = complaints(path)
    assert found == []
    assert f"cells {len(LIBRARY)}" in sta.splitlines()
    assert [line for line in sta.splitlines() if line.startswith("dont_use")] == [
        "dont_use HVBUF_X2 0", "dont_use HVFILL1 1", "dont_use HVFILL2 1", "dont_use HVFILL4 1", "dont_use HVINV_X1 0",
        "dont_use HVINV_X4 0", "dont_use HVTAP 1", "dont_use HVTIEHI 0", "dont_use HVTIELO 0", "dont_use LSCA_X1 1",
        "dont_use LSXC_X1 1"]
    assert f"Imported {len(LIBRARY)} cell types from liberty file." in yosys


def test_tool_complaints_are_caught(char_dir, tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text(mutate(write(CORNER, LIBRARY, char_dir, "lef"), 'function : "!A";', 'function : "!Q";'))
    found, _, _ = complaints(path)
    assert any(line.startswith("sta: Warning") for line in found)
    path.write_text(write(CORNER, LIBRARY, char_dir, "lef").replace("cell (HVTAP) {", "cell (HVTAP) {{"))
    found, _, _ = complaints(path)
    assert "yosys exit 1" in found and any(line.startswith("sta") for line in found)
