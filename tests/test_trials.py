import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from relevo import kitdrc, trials
from relevo import layers as L
from relevo import template
from relevo.draw import nm

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
FOLDER = ROOT / "build" / "trials"
DR1_RULES = ("NW.f1", "NW.f1.digibnd", "TGO.e", "TGO.f", "NW.b", "NW.b1", "LU.a", "LU.b")
PLANTED_ARRAY = "TAP_OFFSET4_N_FS"   # tap under the middle of the VDDL island

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>Main DRC Run Report at</description>
 <top-cell>DR1_TRIALS</top-cell>
 <categories>
  <category><name>TGO.f</name><description>Min. ThickGateOx width</description><categories/></category>
  <category><name>NW.f1</name><description>Min. NWell space to substrate tie</description><categories/></category>
 </categories>
 <cells>
  <cell><name>DR1_TRIALS</name><variant/><references/></cell>
 </cells>
 <items>
  <item>
   <category>'TGO.f'</category>
   <cell>DR1_TRIALS</cell>
   <multiplicity>1</multiplicity>
   <values><value>polygon: (0,0;0,5;0.5,5;0.5,0)</value></values>
  </item>
 </items>
</report-database>
"""


@pytest.fixture(scope="module")
def trial():
    if not all((GDS / f"{name}.gds").is_file() for name in trials.CELLS):
        subprocess.run(["make", "views"], cwd=ROOT, check=True)
    return trials.write(GDS, FOLDER / "dr1.gds")


def found_markers(folder, top):
    return [marker for deck in kitdrc.DECKS for marker in kitdrc.markers(Path(folder) / deck / f"{top}.lyrdb")]


def describe(markers, gds, top):
    """One line per marker, naming the trial array that holds each place."""
    layout = db.Layout()
    layout.read(str(gds))
    arrays = [(instance.cell.name, instance.dbbox()) for instance in layout.cell(top).each_inst()]
    lines = []
    for rule, cell, shape, places in markers:
        names = [name for place in places for name, box in arrays if box.contains(place.center())]
        lines.append(f"{rule} in {cell} ({shape}) at {[str(place) for place in places]} in {names}")
    return "\n".join(lines)


# KIT DECKS ON THE TRIAL
def test_trial_passes_kit_decks(trial):
    counts = kitdrc.run(trial, trials.TOP, FOLDER)
    assert not [rule for rule in DR1_RULES if rule not in counts], "a DR1 rule did not run"
    assert not kitdrc.violations(counts), describe(found_markers(FOLDER, trials.TOP), trial, trials.TOP)


# REPORT AND LOG READER
def test_report_with_one_marker(tmp_path):
    report = tmp_path / "one.lyrdb"
    report.write_text(REPORT)
    assert kitdrc.read_report(report) == {"TGO.f": 1, "NW.f1": 0}
    assert kitdrc.violations(kitdrc.read_report(report)) == {"TGO.f": 1}


def test_missing_report_fails(tmp_path):
    with pytest.raises(kitdrc.DrcError):
        kitdrc.read_report(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text(REPORT[: len(REPORT) // 2])
    with pytest.raises(kitdrc.DrcError):
        kitdrc.read_report(report)


def test_marker_of_unknown_rule_fails(tmp_path):
    report = tmp_path / "unknown.lyrdb"
    report.write_text(REPORT.replace("<category>'TGO.f'</category>", "<category>'TGO.x'</category>"))
    with pytest.raises(kitdrc.DrcError):
        kitdrc.read_report(report)


@pytest.mark.parametrize("deck", list(kitdrc.DECKS))
def test_log_without_end_line_fails(tmp_path, deck):
    end = kitdrc.DECKS[deck][2]
    log = tmp_path / f"{deck}.log"
    log.write_text("2026-01-01 00:00:00 +0000: Memory Usage (1K) : Executing rule TGO.f\n")
    with pytest.raises(kitdrc.DrcError):
        kitdrc.check_log(log, end)
    finished = "KLayout DRC run for tables 'main'" if deck == "main" else "KLayout DRC run for maximum ruleSet"
    log.write_text(log.read_text() + f"2026-01-01 00:00:01 +0000: Memory Usage (1K) : {finished} completed in 2.5 seconds\n")
    kitdrc.check_log(log, end)


# PLANTED ERRORS
def plant(trial, out):
    """One tap array with its substrate tie grown to 0.17 um under the island, and two ThickGateOx strips
    0.5 um wide and 0.5 um apart beside it."""
    layout = db.Layout()
    layout.read(str(trial))
    array = layout.cell(PLANTED_ARRAY)
    activ, psd, nwell, oxide = (layout.layer(*layer) for layer in (L.ACTIV, L.PSD, L.NWELL, L.THICKGATEOX))

    wells = db.Region(array.begin_shapes_rec(nwell)).merged()
    island = min((polygon.bbox() for polygon in wells.each() if polygon.bbox().bottom > 0), key=lambda box: box.bottom)
    assert island.top < nm(template.ROW_HEIGHT / 2)
    ties = (db.Region(array.begin_shapes_rec(activ)) & db.Region(array.begin_shapes_rec(psd))).merged()
    tie = next(box for box in (polygon.bbox() for polygon in ties.each())
               if box.bottom < 0 < box.top and box.left < island.right and box.right > island.left)
    reach = island.bottom - nm(0.17)
    array.shapes(activ).insert(db.Box(tie.left, tie.top, tie.right, reach))
    array.shapes(psd).insert(db.Box(tie.left - nm(0.04), 0, tie.right + nm(0.04), reach + nm(0.04)))

    top = layout.create_cell("DR1_PLANTED")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    for x in (-20.0, -19.0):
        top.shapes(oxide).insert(db.Box(nm(x), 0, nm(x + 0.5), nm(5.0)))
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(out), options)
    return out, db.Box(tie.left, tie.top, tie.right, reach).to_dtype(layout.dbu)


def test_planted_errors_are_seen(trial):
    planted, tie = plant(trial, FOLDER / "planted.gds")
    folder = FOLDER / "planted"
    counts = kitdrc.run(planted, "DR1_PLANTED", folder)
    found = kitdrc.violations(counts)
    markers = found_markers(folder, "DR1_PLANTED")
    seen = describe(markers, planted, "DR1_PLANTED")
    assert found.get("NW.f1.digibnd", 0) >= 1, seen
    places = [place for rule, _, _, spots in markers if rule == "NW.f1.digibnd" for place in spots]
    assert any(place.touches(tie) for place in places), seen
    assert found.get("TGO.f", 0) >= 2, seen
    assert found.get("TGO.e", 0) >= 1, seen
