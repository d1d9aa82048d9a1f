from pathlib import Path

import klayout.db as db
import pytest

from relevo import build, lef
from relevo import layers as L
from relevo.cells import hv

ROOT = Path(__file__).resolve().parents[1]


def devices_of(layout, cell):
    """Gate count and gate area in um2 of each band, from poly over active."""
    active = db.Region(cell.begin_shapes_rec(layout.layer(*L.ACTIV)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*L.GATPOLY)))
    gates = (active & poly).merged()
    bands = {"nmos": [], "pmos": []}
    for polygon in gates.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        bands["pmos" if box.bottom > 3.0 else "nmos"].append(round(box.height(), 3))
    return {band: sorted(widths) for band, widths in bands.items()}


@pytest.mark.parametrize("name, sites, nmos, pmos", [
    ("HVINV_X1", 3, [1.0], [1.43]),
    ("HVINV_X4", 9, [1.0] * 4, [1.43] * 4),
    ("HVBUF_X2", 7, [1.0] * 3, [1.43] * 3),
    ("HVTIEHI", 3, [0.5], [1.0]),
    ("HVTIELO", 3, [1.0], [0.5]),
    ("HVFILL2", 2, [], []),
    ("HVFILL4", 4, [], []),
])
def test_cells_draw_their_schematic_devices(monkeypatch, name, sites, nmos, pmos):
    monkeypatch.chdir(ROOT)
    cell = build.CELLS[name]()
    assert cell.width == pytest.approx(sites * 0.48)
    assert devices_of(cell.layout, cell.top) == {"nmos": nmos, "pmos": pmos}


def schematic(tmp_path, name, *lines):
    path = tmp_path / f"{name}.spice"
    ports = {"HVTIEHI": "L_HI", "HVTIELO": "L_LO"}.get(name, "A Y")
    path.write_text(f".subckt {name} {ports} VDD VSS\n" + "\n".join(lines) + f"\n.ends {name}\n")
    return path


def test_inverter_needs_equal_fingers(tmp_path):
    path = schematic(tmp_path, "HVINV_X4", "XN0 Y A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=4",
                     "XP0 Y A VDD VDD sg13_hv_pmos w=5.72u l=0.45u ng=2")
    with pytest.raises(ValueError, match="equal fingers"):
        hv.hvinv(path, "HVINV_X4", 9)


def test_finger_wider_than_its_band_fails(tmp_path):
    path = schematic(tmp_path, "HVINV_X4", "XN0 Y A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=4",
                     "XP0 Y A VDD VDD sg13_hv_pmos w=5.8u l=0.45u ng=4")
    with pytest.raises(ValueError, match="wider than its band"):
        hv.hvinv(path, "HVINV_X4", 9)


@pytest.mark.parametrize("name, high, lines", [
    ("HVTIEHI", True, ["XN0 LO VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1",
                       "XP0 L_HI LO VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1"]),
    ("HVTIELO", False, ["XP0 HI HI VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1",
                        "XN0 HI L_LO VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1"]),
])
def test_tie_needs_a_diode_on_the_driver_gate(tmp_path, name, high, lines):
    with pytest.raises(ValueError, match="expected a diode"):
        hv.hvtie(schematic(tmp_path, name, *lines), high)


def test_buffer_needs_one_input_finger(tmp_path):
    path = tmp_path / "HVBUF_X2.spice"
    path.write_text(".subckt HVBUF_X2 A X VDD VSS\n"
                    "XN0 AN A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2\n"
                    "XP0 AN A VDD VDD sg13_hv_pmos w=2.86u l=0.45u ng=2\n"
                    "XN1 X AN VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2\n"
                    "XP1 X AN VDD VDD sg13_hv_pmos w=2.86u l=0.45u ng=2\n.ends HVBUF_X2\n")
    with pytest.raises(ValueError, match="one input finger"):
        hv.hvbuf(path)


def test_two_fingers_reach_a_track(tmp_path, monkeypatch):
    path = schematic(tmp_path, "HVINV_X2", "XN0 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2",
                     "XP0 Y A VDD VDD sg13_hv_pmos w=2.86u l=0.45u ng=2")
    cell = hv.hvinv(path, "HVINV_X2", 6)
    assert lef.track_access(cell.layout, cell.top, ["A", "Y", "VDD", "VSS"]) == []


@pytest.mark.parametrize("width, fits", [(1.69, True), (1.70, False)])
def test_nmos_finger_leaves_room_for_the_gate_bar(tmp_path, width, fits):
    path = schematic(tmp_path, "HVINV_X4", f"XN0 Y A VSS VSS sg13_hv_nmos w={4 * width:.2f}u l=0.45u ng=4",
                     "XP0 Y A VDD VDD sg13_hv_pmos w=5.72u l=0.45u ng=4")
    if fits:
        hv.hvinv(path, "HVINV_X4", 9)
    else:
        with pytest.raises(ValueError, match="no room for the gate bar"):
            hv.hvinv(path, "HVINV_X4", 9)


@pytest.mark.parametrize("name, high, lines", [
    ("HVTIEHI", True, ["XN0 VSS VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1",
                       "XP0 L_HI VSS VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1"]),
    ("HVTIELO", False, ["XP0 VDD VDD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1",
                        "XN0 L_LO VDD VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1"]),
])
def test_tie_gate_on_a_rail_fails(tmp_path, name, high, lines):
    with pytest.raises(ValueError, match="is a port"):
        hv.hvtie(schematic(tmp_path, name, *lines), high)


# HVTIELO's pMOS diode is bounded by its band (1.43 um) before it reaches the contact.
@pytest.mark.parametrize("name, high, widths", [
    ("HVTIEHI", True, (1.31, 1.32)),
    ("HVTIELO", False, (1.43,)),
])
def test_tie_diode_clears_its_gate_contact(tmp_path, name, high, widths):
    for width, fits in zip(widths, (True, False)):
        nmos, pmos = (width, 1.0) if high else (1.0, width)
        inner, output = ("LO", "L_HI") if high else ("HI", "L_LO")
        diode, driver = ((f"XN0 {inner} {inner} VSS VSS sg13_hv_nmos w={nmos}u l=0.45u ng=1",
                          f"XP0 {output} {inner} VDD VDD sg13_hv_pmos w={pmos}u l=0.45u ng=1") if high else
                         (f"XP0 {inner} {inner} VDD VDD sg13_hv_pmos w={pmos}u l=0.45u ng=1",
                          f"XN0 {output} {inner} VSS VSS sg13_hv_nmos w={nmos}u l=0.45u ng=1"))
        path = schematic(tmp_path, name, diode, driver)
        if fits:
            hv.hvtie(path, high)
        else:
            with pytest.raises(ValueError, match="reaches the gate contact"):
                hv.hvtie(path, high)


def test_buffer_pins_hold_two_tracks(monkeypatch):
    monkeypatch.chdir(ROOT)
    cell = build.CELLS["HVBUF_X2"]()
    for pin, tracks in (("A", (0.96, 1.44)), ("X", (1.92, 2.40))):
        for x in tracks:
            cut = db.Region(db.Box(round((x - 0.095) * 1000), round(2.425 * 1000), round((x + 0.095) * 1000),
                                   round(2.615 * 1000)))
            _, nets = lef.pin_nets(cell.layout, cell.top, L.METAL1)
            assert (cut - nets[pin]).is_empty(), f"{pin} misses the track at {x}"
