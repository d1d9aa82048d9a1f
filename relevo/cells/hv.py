from .. import layers as L
from .. import template as T
from ..draw import Cell, Stack, snap
from ..schematic import read

H = T.ROW_HEIGHT


def device(devices, model):
    found = [one for one in devices if one.model == model]
    if len(found) != 1:
        raise ValueError(f"expected one {model}, found {len(found)}")
    return found[0]


def hvinv(schematic, name="HVINV_X1", sites=3):
    ports, devices = read(schematic, name)
    nmos, pmos = device(devices, "sg13_hv_nmos"), device(devices, "sg13_hv_pmos")
    for one in (nmos, pmos):
        if one.ng != 1 or one.l != T.HV_L:
            raise ValueError(f"{name}: {one.name} must be one finger of L = {T.HV_L}")
    if nmos.w > round(T.NMOS_TOP - T.NMOS_BOTTOM, 3) or pmos.w > round(T.PMOS_TOP - T.PMOS_BOTTOM, 3):
        raise ValueError(f"{name}: a device is wider than its band")
    cell = Cell(name, sites)
    cell.frame()
    x0 = T.ACTIVE_SIDE_MARGIN

    # DEVICES
    low = Stack(cell, [("d", "VSS"), ("g", "A", nmos.w), ("d", "Y")], x0, T.NMOS_BOTTOM, T.HV_L)
    high = Stack(cell, [("d", "VDD"), ("g", "A", pmos.w), ("d", "Y")], x0, T.PMOS_TOP, T.HV_L, up=False)
    gate_x, source_x, drain_x = low.x[1], low.x[0], low.x[2]
    cell.box(L.GATPOLY, gate_x - T.HV_L / 2, low.span[1][1], gate_x + T.HV_L / 2, high.span[1][0])

    # SUPPLIES
    cell.wire(L.METAL1, [(source_x, 0), (source_x, low.metal[0][3])], 0.16)
    cell.wire(L.METAL1, [(source_x, high.metal[0][1]), (source_x, H)], 0.16)

    # OUTPUT
    strap = (drain_x - 0.08, low.metal[2][1], drain_x + 0.08, high.metal[2][3])
    cell.pin("Y", L.METAL1, *strap)
    cell.pin("Y", L.METAL1, 0.80, 2.83, drain_x + 0.08, 3.24)

    # INPUT
    cell.gate_contact(gate_x, 2.48)
    cell.pin("A", L.METAL1, 0.33, 2.31, 0.84, 2.65)
    return cell.finish()


def hvtap(name="HVTAP"):
    cell = Cell(name, round(T.TAP_WIDTH / T.SITE_WIDTH))
    cell.frame()
    w = cell.width
    x0, x1 = T.TIE_SIDE_MARGIN, w - T.TIE_SIDE_MARGIN

    # SUBSTRATE TIE UNDER VSS
    cell.box(L.ACTIV, x0, -T.TIE_HALF, x1, T.TIE_HALF)
    cell.box(L.PSD, 0, -T.TIE_PSD_HALF, w, T.TIE_PSD_HALF)
    # N-WELL TIE UNDER VDD
    cell.box(L.ACTIV, x0, H - T.TIE_HALF, x1, H + T.TIE_HALF)
    # Contacts sit on the site grid, so that ties of taps in facing rows coincide or clear each other.
    for y in (0, H):
        for x in (T.SITE_WIDTH / 2, w - T.SITE_WIDTH / 2):
            cell.box(L.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return cell.finish()


def hvfill(sites, name=None):
    cell = Cell(name or f"HVFILL{sites}", sites)
    cell.frame()
    return cell.finish()
