from pathlib import Path

import klayout.db as db

from relevo import build
from relevo.lef import site_lef

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert build.main(["--out", str(tmp_path), "NOPE"]) == 2
    assert "unknown cell NOPE" in capsys.readouterr().err
    assert not list(tmp_path.glob("*/NOPE*"))


def test_builds_one_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert build.main(["--out", str(tmp_path), "HVINV_X1"]) == 0
    assert "HVINV_X1: 1.44 um wide" in capsys.readouterr().out

    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "HVINV_X1.gds"))
    assert [cell.name for cell in layout.each_cell()] == ["HVINV_X1"]

    lef = (tmp_path / "lef" / "HVINV_X1.lef").read_text()
    assert "MACRO HVINV_X1" in lef and "SIZE 1.44 BY 5.46 ;" in lef
    assert [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")] == ["A", "Y", "VDD", "VSS"]
    assert (tmp_path / "lef" / "relevo_site.lef").read_text() == site_lef()
    assert sorted(path.name for path in tmp_path.rglob("*.*")) == [
        "HVINV_X1.gds", "HVINV_X1.lef", "relevo_site.lef"]


def test_unknown_cell_among_known(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert build.main(["--out", str(tmp_path), "HVTAP", "NOPE"]) == 2
