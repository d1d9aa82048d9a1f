import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from relevo import build, domain
from relevo import template as T

ROOT = Path(__file__).resolve().parents[1]
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 5460 ) ;
COMPONENTS 2 ;
    - inv HVINV_X1 + PLACED ( 0 0 ) N ;
    - tap HVTAP + PLACED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
"""


# FLOORPLAN

def floorplan():
    text = (ROOT / "flow" / "floorplan.tcl").read_text()
    values = dict(re.findall(r"^set (\w+) ([\d.]+)", text, re.M))
    columns = [int(word) for word in re.search(r"^set tap_columns \{([^}]*)\}", text, re.M).group(1).split()]
    fixed = re.search(r"^set fixed \{(.*?)^\}", text, re.M | re.S).group(1)
    rows = [line.split() for line in fixed.splitlines() if line.strip() and not line.strip().startswith("#")]
    placed = {name: (int(site), int(row), orient) for name, site, row, orient in rows}
    return values, columns, placed


def cell_of(name):
    return {"ca": "LSCA_X1", "xc": "LSXC_X1"}.get(name[:2], "HVTAP")


def faces(placed, upper, lower):
    upper_site, upper_row, _ = placed[upper]
    lower_site, lower_row, _ = placed[lower]
    upper_end = upper_site + sites_of(cell_of(upper))
    lower_end = lower_site + sites_of(cell_of(lower))
    return (upper_row == lower_row + 1 and upper_row % 2 == 0
            and max(upper_site, lower_site) < min(upper_end, lower_end))


def sites_of(cell):
    size = re.search(r"SIZE ([\d.]+) BY", (ROOT / "lef" / f"{cell}.lef").read_text()).group(1)
    return round(float(size) / T.SITE_WIDTH)


def test_tap_columns_meet_the_tap_pitch():
    values, columns, _ = floorplan()
    sites = int(values["sites"])
    assert columns[0] == 0 and columns[-1] + sites_of("HVTAP") == sites
    gaps = [(right - left) * T.SITE_WIDTH for left, right in zip(columns, columns[1:])]
    assert max(gaps) <= T.TAP_PITCH
    assert float(values["row_height"]) == T.ROW_HEIGHT and float(values["site_width"]) == T.SITE_WIDTH


def test_fixed_cells_fit_and_do_not_overlap():
    values, columns, placed = floorplan()
    taken = {}
    spans = [(name, site, row, sites_of(cell_of(name))) for name, (site, row, _) in placed.items()]
    spans += [(f"column {column}", column, row, sites_of("HVTAP"))
              for column in columns for row in range(int(values["rows"]))]
    for name, site, row, width in spans:
        assert 0 <= site and site + width <= int(values["sites"]) and 0 <= row < int(values["rows"])
        for position in range(site, site + width):
            assert (row, position) not in taken, f"{name} overlaps {taken[(row, position)]}"
            taken[(row, position)] = name


# Odd rows are flipped, so row r (odd) and row r + 1 share a VSS edge.
def test_shifter_pairs_across_vss_in_both_flips():
    _, _, placed = floorplan()
    mirror = {"N": "FN", "FN": "N", "FS": "S", "S": "FS"}
    for kind in ("ca", "xc"):
        low0, high0, low1, high1 = (placed[f"{kind}_pair{pair}_{side}"] for pair in "01" for side in ("lo", "hi"))
        for low, high in ((low0, high0), (low1, high1)):
            assert low[1] % 2 == 1 and high[1] == low[1] + 1
        assert high0[0] - low0[0] == 1 and high1[0] - low1[0] == -1
        assert (low1[2], high1[2]) == (mirror[low0[2]], mirror[high0[2]])

        # each lower cell of one pair is one site clear of the upper cell of the other
        width = sites_of(cell_of(kind))
        assert high1[0] - (low0[0] + width) == 1 and low1[0] - (high0[0] + width) == 1


def test_lsca_and_lsxc_one_site_clear():
    _, _, placed = floorplan()
    for left, right in (("ca_mix_lo", "xc_mix_hi"), ("xc_mix_lo", "ca_mix_hi")):
        left_site, left_row, _ = placed[left]
        right_site, right_row, _ = placed[right]
        assert left_row % 2 == 1 and right_row == left_row + 1 or right_row % 2 == 1 and left_row == right_row + 1
        assert right_site - (left_site + sites_of(cell_of(left))) == 1


def test_taps_and_lsxc_face_each_shifter_above_and_below():
    _, _, placed = floorplan()
    assert faces(placed, "tap_over_ca", "ca_tap_lo") and faces(placed, "ca_tap_hi", "tap_under_ca")
    assert faces(placed, "tap_over_xc", "xc_tap_lo") and faces(placed, "xc_tap_hi", "tap_under_xc")
    assert faces(placed, "xc_over_ca", "ca_tap_lo") and faces(placed, "ca_tap_hi", "xc_under_ca")
    assert not faces(placed, "ca_tap_lo", "tap_over_ca")


def test_shifters_on_the_outer_vss_edges():
    values, _, placed = floorplan()
    assert placed["xc_edge_bottom"][1:] == (0, "N")
    assert placed["xc_edge_top"][1:] == (int(values["rows"]) - 1, "FS") and int(values["rows"]) % 2 == 0


# BLOCK NETLIST

def test_block_holds_every_row_cell():
    cells = re.search(r"^CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    block = domain.read(ROOT / "flow" / "block.v", "relevo_block")
    flow = (ROOT / "flow" / "block.tcl").read_text()
    fillers = re.search(r"^filler_placement \{([^}]*)\}$", flow, re.M).group(1).split()
    assert {instance.cell for instance in block.instances} | set(fillers) == set(cells)
    assert [sites_of(cell) for cell in fillers] == [4, 2, 1]


def test_testbench_compares_every_output():
    block = domain.read(ROOT / "flow" / "block.v", "relevo_block")
    outputs = {name for name, port in block.ports.items() if port.direction == "output"}
    bench = (ROOT / "flow" / "block_tb.v").read_text()
    compared = re.search(r"wire \[\d+:0\] outputs = \{([^}]*)\};", bench).group(1)
    assert sorted(name.strip() for name in compared.split(",")) == sorted(outputs)


# Each patch must apply to the flow as it is, without offset or fuzz
@pytest.mark.parametrize("patch", sorted(path.name for path in (ROOT / "tests" / "faults").glob("*.patch")
                                         if "+++ b/flow/" in path.read_text()))
def test_flow_fault_applies_exactly(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


# GDS MERGE

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    assert build.main(["--out", str(out), "HVINV_X1", "HVTAP"]) == 0
    return out


def merge(tmp_path, views, gds, def_text=DEF):
    def_file = tmp_path / "tiny.def"
    if def_text is not None:
        def_file.write_text(def_text)
    command = [sys.executable, str(ROOT / "flow" / "merge_gds.py"), str(def_file), "--tech-lef", str(TECH_LEF),
               "--lef", str(views / "lef" / "relevo_site.lef"), str(views / "lef" / "HVINV_X1.lef"),
               str(views / "lef" / "HVTAP.lef"), "--gds", *[str(views / "gds" / f"{cell}.gds") for cell in gds],
               "--out", str(tmp_path / "tiny.gds")]
    return subprocess.run(command, capture_output=True, text=True)


def test_merge_takes_each_cell_from_its_gds(tmp_path, views):
    result = merge(tmp_path, views, ["HVINV_X1", "HVTAP"])
    assert result.returncode == 0, result.stderr
    merged, drawn = db.Layout(), db.Layout()
    merged.read(str(tmp_path / "tiny.gds"))
    drawn.read(str(views / "gds" / "HVINV_X1.gds"))
    inverter = merged.cell("HVINV_X1")
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        assert inverter.shapes(merged.layer(info)).size() == drawn.top_cell().shapes(index).size(), info


def test_merge_refuses_a_cell_without_gds(tmp_path, views):
    result = merge(tmp_path, views, ["HVINV_X1"])
    assert result.returncode != 0 and "no drawn layout for HVTAP" in result.stdout + result.stderr


def test_merge_refuses_a_cell_name_in_two_files(tmp_path, views):
    result = merge(tmp_path, views, ["HVINV_X1", "HVTAP", "HVINV_X1"])
    assert result.returncode != 0 and "cell HVINV_X1 is in both" in result.stdout + result.stderr


@pytest.mark.parametrize("def_text", [None, "VERSION 5.8 ;\nCOMPONENTS oops\n"])
def test_merge_fails_on_a_missing_or_garbled_def(tmp_path, views, def_text):
    result = merge(tmp_path, views, ["HVINV_X1", "HVTAP"], def_text)
    assert result.returncode != 0
