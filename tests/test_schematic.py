import pytest

from relevo.schematic import SchematicError, read

GOOD = """\
* INV_X2 Y = !A
.subckt INV_X2 A Y VDD
+ VSS
XN0 Y A VSS VSS sg13_hv_nmos w=1840n l=0.45u
+ ng=2
* a comment line
XP0 Y A VDD VDD sg13_hv_pmos w=1.43u
+ l=450n ng=1
.ends INV_X2
"""


def device_line(rest):
    return f".subckt BAD A Y VDD VSS\nXN0 Y A VSS VSS {rest}\n.ends BAD\n"


def written(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_good_subcircuit(tmp_path):
    ports, devices = read(written(tmp_path, GOOD), "INV_X2")
    assert ports == ["A", "Y", "VDD", "VSS"]
    nmos, pmos = devices
    assert (nmos.name, nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("XN0", "Y", "A", "VSS", "VSS")
    assert (nmos.model, nmos.w, nmos.l, nmos.ng, nmos.finger) == ("sg13_hv_nmos", 1.84, 0.45, 2, 0.92)
    assert (pmos.model, pmos.w, pmos.l, pmos.ng) == ("sg13_hv_pmos", 1.43, 0.45, 1)
    assert pmos.p_type and not nmos.p_type
    assert nmos.thick and pmos.thick


def test_name_defaults_to_file_stem(tmp_path):
    ports, devices = read(written(tmp_path, GOOD, "INV_X2.spice"))
    assert ports == ["A", "Y", "VDD", "VSS"] and len(devices) == 2


def test_committed_inverter():
    ports, devices = read("cells/HVINV_X1.spice", "HVINV_X1")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [(one.name, one.w, one.l) for one in devices] == [("XN0", 1.0, 0.45), ("XP0", 1.43, 0.45)]


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        read(tmp_path / "absent.spice", "INV_X2")


def test_missing_subcircuit(tmp_path):
    with pytest.raises(SchematicError, match="no subcircuit INV_X4"):
        read(written(tmp_path, GOOD), "INV_X4")


def test_name_is_not_a_prefix(tmp_path):
    with pytest.raises(SchematicError, match="no subcircuit INV"):
        read(written(tmp_path, GOOD), "INV")


# BAD DEVICE LINES
@pytest.mark.parametrize("rest", [
    "",                                          # no model
    "sg13_hv_nmos",                              # still no sizes
    "sg13_lv_nfet w=1u l=0.13u",                 # unknown model
], ids=["short", "no_sizes", "unknown_model"])
def test_unreadable_line(tmp_path, rest):
    with pytest.raises(SchematicError):
        read(written(tmp_path, device_line(rest)), "BAD")


def test_not_a_subcircuit_instance(tmp_path):
    text = ".subckt BAD A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends BAD\n"
    with pytest.raises(SchematicError, match="cannot read the line"):
        read(written(tmp_path, text), "BAD")


def test_too_few_nodes(tmp_path):
    text = ".subckt BAD A Y VDD VSS\nXN0 Y A VSS sg13_hv_nmos w=1u l=0.45u\n.ends BAD\n"
    with pytest.raises(SchematicError, match="cannot read the line"):
        read(written(tmp_path, text), "BAD")


def test_device_without_w(tmp_path):
    with pytest.raises(SchematicError, match="XN0 has no w"):
        read(written(tmp_path, device_line("sg13_hv_nmos l=0.45u ng=1")), "BAD")


def test_device_without_l(tmp_path):
    with pytest.raises(SchematicError, match="XN0 has no l"):
        read(written(tmp_path, device_line("sg13_hv_nmos w=1u")), "BAD")


@pytest.mark.parametrize("ng", ["0", "-1"])
def test_no_fingers(tmp_path, ng):
    with pytest.raises(SchematicError, match=f"ng={ng}"):
        read(written(tmp_path, device_line(f"sg13_hv_nmos w=1u l=0.45u ng={ng}")), "BAD")


def test_one_finger_passes(tmp_path):
    _, (device,) = read(written(tmp_path, device_line("sg13_hv_nmos w=1u l=0.45u ng=1")), "BAD")
    assert device.ng == 1


# GARBLED VALUES
@pytest.mark.parametrize("rest", [
    "sg13_hv_nmos w=1u l=0.45q",
    "sg13_hv_nmos w=abc l=0.45u",
    "sg13_hv_nmos w= l=0.45u",
    "sg13_hv_nmos w=1.2.3u l=0.45u",
    "sg13_hv_nmos w=. l=0.45u",
    "sg13_hv_nmos w=1u l=0.45u ng=two",
    "sg13_hv_nmos w=1u l=0.45u ng=1.5",
], ids=["unit", "letters", "empty", "two_points", "point", "ng_word", "ng_fraction"])
def test_garbled_value(tmp_path, rest):
    with pytest.raises(SchematicError):
        read(written(tmp_path, device_line(rest)), "BAD")


def test_zero_width(tmp_path):
    with pytest.raises(SchematicError):
        read(written(tmp_path, device_line("sg13_hv_nmos w=0u l=0.45u")), "BAD")


def test_multiplier_is_not_dropped(tmp_path):
    try:
        _, (device,) = read(written(tmp_path, device_line("sg13_hv_nmos w=1u l=0.45u m=2")), "BAD")
    except SchematicError:
        return
    assert device.w == 2.0


def test_subcircuit_without_ports(tmp_path):
    text = ".subckt BARE\nXN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends BARE\n"
    ports, devices = read(written(tmp_path, text), "BARE")
    assert ports == [] and len(devices) == 1


def test_size_in_metres(tmp_path):
    _, (device,) = read(written(tmp_path, device_line("sg13_hv_nmos w=1.84e-6 l=4.5e-7")), "BAD")
    assert (device.w, device.l) == (1.84, 0.45)


def test_size_in_explicit_microns(tmp_path):
    _, (device,) = read(written(tmp_path, device_line("sg13_hv_nmos w=1.84um l=0.45")), "BAD")
    assert (device.w, device.l) == (1.84, 0.45)


def test_zero_length(tmp_path):
    with pytest.raises(SchematicError, match="zero"):
        read(written(tmp_path, device_line("sg13_hv_nmos w=1u l=0")), "BAD")


@pytest.mark.parametrize("multiplier", ["2", "0", "two"])
def test_multiplier_refused(tmp_path, multiplier):
    with pytest.raises(SchematicError, match=f"m={multiplier}; the layout draws no multipliers"):
        read(written(tmp_path, device_line(f"sg13_hv_nmos w=1u l=0.45u m={multiplier}")), "BAD")


def test_multiplier_of_one(tmp_path):
    _, (device,) = read(written(tmp_path, device_line("sg13_hv_nmos w=1u l=0.45u m=1")), "BAD")
    assert device.w == 1.0


def test_size_given_twice(tmp_path):
    with pytest.raises(SchematicError, match="gives w twice"):
        read(written(tmp_path, device_line("sg13_hv_nmos w=1u l=0.45u w=2u")), "BAD")


def test_continuation_after_spaces(tmp_path):
    text = ".subckt BAD A Y\n  + VDD VSS\nXN0 Y A VSS VSS sg13_hv_nmos w=1u\n   + l=0.45u\n.ends BAD\n"
    ports, (device,) = read(written(tmp_path, text), "BAD")
    assert ports == ["A", "Y", "VDD", "VSS"] and device.l == 0.45


def test_duplicate_device(tmp_path):
    text = (".subckt BAD A Y VDD VSS\nXN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
            "xn0 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u\n.ends BAD\n")
    with pytest.raises(SchematicError, match="xn0 appears twice"):
        read(written(tmp_path, text), "BAD")


def test_directory_as_path(tmp_path):
    with pytest.raises(SchematicError, match="not a file"):
        read(tmp_path, "BAD")
