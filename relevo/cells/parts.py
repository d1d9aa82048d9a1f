"""Drawing pieces that the level-shifter cells share."""

from .. import layers as L
from .. import template as T
from ..draw import CONT, M1_WIDTH, VIA, snap

TIE_WIDTH = 0.31         # VDDL tie in the island, wide enough for the least active area
TIE_TO_PSD = 0.05        # tie active past the island pSD
PSD_PAST_ACTIVE = 0.18   # island pSD past the sg13_lv pMOS active (pSD.c)
NWELL_PAST_TIE = 0.24    # NW.e
NWELL_PAST_PMOS = 0.31   # NW.c
NMOS_TO_NWELL = 0.31     # NW.d
HOLE_PAST_ACTIVE = 0.27  # TGO.b
JOG_LOWEST = 0.355       # a flipped neighbour's via pad, 0.145 past the VSS edge, plus M2.b 0.21


def by_name(devices, *names):
    found = {one.name: one for one in devices}
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the schematic lacks {missing}")
    return [found[name] for name in names]


def check(device, model, fingers, length, widest):
    if device.model != model or device.ng != fingers or device.l != length:
        raise ValueError(f"{device.name} must be {model}, ng={fingers}, l={length}")
    if device.finger > widest + 1e-9:
        raise ValueError(f"{device.name}: {device.finger} um fingers exceed {widest} um")


def metal_pad(cell, x, y, width, height, layer=L.METAL1):
    cell.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def poly_contact(cell, x, y, tall=True):
    """Contact on poly centred on (x, y). The poly pad must be drawn by the caller or already there."""
    cell.box(L.GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cell.box(L.CONT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    if tall:
        metal_pad(cell, x, y, M1_WIDTH, CONT + 0.10)
    else:
        metal_pad(cell, x, y, CONT + 0.10, M1_WIDTH)


def cover(cell, layer, x, y, along, side):
    """Metal over a via: end caps along the wire, the side enclosure across it."""
    long, short = VIA + 2 * 0.05, VIA + 2 * side
    width, height = (short, long) if along == "v" else (long, short)
    metal_pad(cell, x, y, width, height, layer)


def via1(cell, x, y, m1="v", m2="v"):
    half = VIA / 2
    cell.box(L.VIA1, x - half, y - half, x + half, y + half)
    cover(cell, L.METAL1, x, y, m1, 0.01)
    cover(cell, L.METAL2, x, y, m2, 0.005)


def via2(cell, x, y, m2="v", m3="h"):
    half = VIA / 2
    cell.box(L.VIA2, x - half, y - half, x + half, y + half)
    cover(cell, L.METAL2, x, y, m2, 0.005)
    cover(cell, L.METAL3, x, y, m3, 0.005)


def island(cell, pmos_x0, pmos_x1):
    """The VDDL n-well island over the sg13_lv pMOS actives pmos_x0..pmos_x1, its pSD and its N+ tie on the
    right. Returns (tie x, island right edge)."""
    psd_x1 = snap(pmos_x1 + PSD_PAST_ACTIVE)
    tie_x0 = snap(psd_x1 + TIE_TO_PSD)
    tie_x1 = snap(tie_x0 + TIE_WIDTH)
    right = snap(tie_x1 + NWELL_PAST_TIE)
    cell.box(L.ACTIV, tie_x0, T.ISLAND_TIE_BOTTOM, tie_x1, T.ISLAND_TIE_TOP)
    cell.box(L.NWELL, snap(pmos_x0 - NWELL_PAST_PMOS), T.ISLAND_BOTTOM, right, T.ISLAND_TOP)
    cell.box(L.PSD, snap(pmos_x0 - PSD_PAST_ACTIVE), T.ISLAND_PSD_BOTTOM, psd_x1, T.ISLAND_PSD_TOP)
    return snap((tie_x0 + tie_x1) / 2), right


def vddl_rail(cell):
    rail = T.VDDL_RAIL_WIDTH / 2
    cell.pin("VDDL", L.METAL3, 0, -rail, cell.width, rail)
    cell.supplies.add("VDDL")


def vddl_drop(cell, x, y, track=None):
    """VDDL from Metal1 at (x, y) down to the Metal3 rail. The via to the rail is centred on the VSS edge and on
    the nearest Metal2 track, so that the one of a flipped neighbour either coincides with it or clears it. A
    jog from x to the track stays JOG_LOWEST above the edge, clear of a flipped neighbour's via pad."""
    if track is None:
        track = snap(round(x / T.M2_PITCH) * T.M2_PITCH)
    via1(cell, x, y, m1="h")
    via2(cell, track, 0)
    half = 0.10
    cell.box(L.METAL2, track - half, 0, track + half, y)
    if x != track:
        cell.box(L.METAL2, min(x, track) - half, JOG_LOWEST, max(x, track) + half, y)
    return track
