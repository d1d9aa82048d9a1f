from .. import layers as L
from .. import template as T
from ..draw import M1_WIDTH, POLY_ENDCAP, Cell, Stack, snap
from ..schematic import read
from .parts import TIE_WIDTH, by_name, check, island, metal_pad, poly_contact, vddl_drop, vddl_rail, via1

H = T.ROW_HEIGHT
GAP_CONTACT_Y = 3.17     # gate contacts between the nMOS and pMOS bands
A_BAR = (1.11, 1.26)     # poly joining the input gates, just above the thin-oxide actives
AN_CONTACT_Y = 1.52      # contact on the poly joining the AN gates, just under the HV nMOS
TRACK_Y = 0.91           # Metal1 through the thin-oxide contacts


def lsxc(schematic, name="LSXC_X1", sites=10):
    ports, devices = read(schematic, name)
    mna, mpa, mn1, mn2, mp1, mp2, mnx, mpx = by_name(devices, "XMNA", "XMPA", "XMN1", "XMN2", "XMP1", "XMP2", "XMNX", "XMPX")
    lv_width = round(T.LV_TOP - T.LV_BOTTOM, 3)
    over_zone = round(T.NMOS_TOP - T.NMOS_OVER_ZONE_BOTTOM, 3)
    pmos_band = round(T.PMOS_TOP - T.PMOS_BOTTOM, 3)
    check(mna, "sg13_lv_nmos", 1, T.LV_L, lv_width)
    check(mpa, "sg13_lv_pmos", 1, T.LV_L, lv_width)
    for one in (mn1, mn2):
        check(one, "sg13_hv_nmos", 2, T.HV_L, over_zone)
    check(mnx, "sg13_hv_nmos", 1, T.HV_L, over_zone)
    for one in (mp1, mp2, mpx):
        check(one, "sg13_hv_pmos", 1, T.HV_L, pmos_band)
    if abs(mna.finger - lv_width) > 1e-6 or abs(mpa.finger - lv_width) > 1e-6:
        raise ValueError(f"thin-oxide fingers are {lv_width} um in the VDDL zone")

    cell = Cell(name, sites)
    hole = (T.ZONE_SIDE_MARGIN, snap(cell.width - T.ZONE_SIDE_MARGIN))
    cell.frame(zone=hole)
    x0 = T.ACTIVE_SIDE_MARGIN

    # HV NMOS OVER THE ZONE: MN1, MN2 (two fingers each) AND THE OUTPUT NMOS
    w1, w2, wx = mn1.finger, mn2.finger, mnx.finger
    low = Stack(cell, [("d", "VSS"), ("g", "A", w1), ("d", "N1"), ("g", "A", w1), ("d", "VSS"),
                       ("g", "AN", w2), ("d", "N2"), ("g", "AN", w2), ("d", "VSS"), ("g", "N1", wx), ("d", "X")],
                x0, T.NMOS_OVER_ZONE_BOTTOM, T.HV_L)
    xs = low.x
    d0, g1, d1, g2, d2, g3, d3, g4, d4, g5, d5 = xs

    # HV PMOS: MP1 AND MP2 SHARING VDD | BREAK | OUTPUT PMOS
    high_left = Stack(cell, [("d", "N1"), ("g", "N2", mp1.finger), ("d", "VDD"), ("g", "N1", mp2.finger), ("d", "N2")],
                      snap(d1 - 0.15), T.PMOS_BOTTOM, T.HV_L)
    high_right = Stack(cell, [("d", "VDD"), ("g", "N1", mpx.finger), ("d", "X")], snap(d4 - 0.15), T.PMOS_BOTTOM, T.HV_L)
    assert high_left.x == [d1, g2, d2, g3, d3] and high_right.x == [d4, g5, d5]
    hl, hr = high_left.metal, high_right.metal

    # GATE POLY BETWEEN THE BANDS
    half = T.HV_L / 2
    gap_pad = (snap(GAP_CONTACT_Y - 0.15), snap(GAP_CONTACT_Y + 0.15))
    cell.box(L.GATPOLY, g5 - half, low.span[9][1], g5 + half, T.PMOS_BOTTOM)     # output inverter gate, N1
    cell.box(L.GATPOLY, g3 - half, gap_pad[0], g5 + half, gap_pad[1])              # MP2 and output gates, N1
    cell.box(L.GATPOLY, g3 - half, gap_pad[0], g3 + half, T.PMOS_BOTTOM)
    cell.box(L.GATPOLY, g2 - half, gap_pad[0], g2 + half, T.PMOS_BOTTOM)           # MP1 gate, N2
    poly_contact(cell, g2, GAP_CONTACT_Y, tall=False)
    poly_contact(cell, d4, GAP_CONTACT_Y, tall=False)

    # N1, N2 AND X STRAPS ACROSS THE GAP
    strap = M1_WIDTH / 2
    cell.box(L.METAL1, d1 - strap, low.metal[2][1], d1 + strap, hl[0][3])
    cell.box(L.METAL1, d3 - strap, low.metal[6][1], d3 + strap, hl[4][3])
    cell.box(L.METAL1, d5 - strap, low.metal[10][1], d5 + strap, hr[2][3])
    cell.wire(L.METAL1, [(g2, GAP_CONTACT_Y), (d3, GAP_CONTACT_Y)], M1_WIDTH)       # N2 to the MP1 gate
    via1(cell, d1, GAP_CONTACT_Y, m2="h")                                            # N1 over N2 in Metal2
    via1(cell, d4, GAP_CONTACT_Y, m1="h", m2="h")
    metal_pad(cell, d4, GAP_CONTACT_Y, 0.42, 0.22)
    cell.wire(L.METAL2, [(d1, GAP_CONTACT_Y), (d4, GAP_CONTACT_Y)], 0.20)

    # SUPPLIES OF THE HV DEVICES
    # Metal2 never reaches the VSS edge, where a flipped neighbour's VDDL via may lie, so the inner sources
    # join the outer one in Metal2 and it alone goes down to the rail in Metal1.
    cell.box(L.METAL1, d0 - strap, 0, d0 + strap, low.metal[0][3])
    vss_y = snap(low.metal[0][1] + 0.15)
    for x in (d0, d2, d4):
        via1(cell, x, vss_y, m2="h")
    cell.wire(L.METAL2, [(d0, vss_y), (d4, vss_y)], 0.20)
    cell.box(L.METAL1, d2 - strap, hl[2][1], d2 + strap, H)
    cell.box(L.METAL1, d4 - strap, hr[0][1], d4 + strap, H)

    # THIN-OXIDE INVERTER IN THE VDDL ZONE
    lv_x0 = snap(hole[0] + 0.27)
    lv_n = [snap(lv_x0 + 0.15 + n * 0.255) for n in range(3)]                        # VSS, A, AN
    cell.box(L.ACTIV, lv_x0, T.LV_BOTTOM, snap(lv_n[2] + 0.15), T.LV_TOP)
    lv_p0 = snap(lv_n[2] + 0.15 + 0.31 + 0.31)
    lv_p = [snap(lv_p0 + 0.15 + n * 0.255) for n in range(3)]                        # AN, A, VDDL
    cell.box(L.ACTIV, lv_p0, T.LV_BOTTOM, snap(lv_p[2] + 0.15), T.LV_TOP)
    tie_x, _ = island(cell, lv_p0, snap(lv_p[2] + 0.15))
    if tie_x + TIE_WIDTH / 2 + 0.27 > hole[1] + 1e-9:
        raise ValueError(f"{name}: the VDDL zone does not fit in {sites} sites")
    for x in (lv_n[1], lv_p[1]):
        cell.box(L.GATPOLY, x - T.LV_L / 2, snap(T.LV_BOTTOM - POLY_ENDCAP), x + T.LV_L / 2, A_BAR[1])
    for x in (lv_n[0], lv_n[2], lv_p[0], lv_p[2], tie_x):
        cell.thin_contact(x, TRACK_Y)

    # A: POLY BAR OVER THE THIN-OXIDE GATES UP TO MN1
    cell.box(L.GATPOLY, g1 - half, A_BAR[0], lv_p[1] + T.LV_L / 2, A_BAR[1])
    for x in (g1, g2):
        cell.box(L.GATPOLY, x - half, A_BAR[0], x + half, T.NMOS_OVER_ZONE_BOTTOM)
    # The pin stands above MN1, where the pMOS band is empty, clear of the thin-oxide contacts below.
    cell.box(L.GATPOLY, g1 - half, low.span[1][1], g1 + half, gap_pad[1])
    poly_contact(cell, g1, GAP_CONTACT_Y, tall=False)
    cell.pin("A", L.METAL1, snap(T.M2_PITCH - 0.12), snap(GAP_CONTACT_Y - 0.08), snap(g1 + 0.13), 4.40)

    # AN: THIN-OXIDE DRAINS TO THE MN2 GATES
    cell.box(L.GATPOLY, g3 - half, snap(AN_CONTACT_Y - 0.08), g4 + half, snap(T.NMOS_OVER_ZONE_BOTTOM - 0.07))
    poly_contact(cell, g4, AN_CONTACT_Y, tall=False)
    cell.wire(L.METAL1, [(lv_n[2], TRACK_Y), (lv_p[0], TRACK_Y)], M1_WIDTH)
    cell.wire(L.METAL1, [(lv_p[0], TRACK_Y), (lv_p[0], AN_CONTACT_Y - 0.05), (g4, AN_CONTACT_Y - 0.05)], M1_WIDTH)

    # VSS OF THE THIN-OXIDE NMOS
    cell.box(L.METAL1, lv_n[0] - strap, 0, lv_n[0] + strap, snap(TRACK_Y + 0.08))

    # VDDL: SOURCE AND TIE, DOWN TO THE METAL3 RAIL
    cell.wire(L.METAL1, [(lv_p[2], TRACK_Y), (tie_x, TRACK_Y)], M1_WIDTH)
    vddl_drop(cell, snap(round(lv_p[2] / T.M2_PITCH) * T.M2_PITCH), TRACK_Y)
    vddl_rail(cell)

    # OUTPUT PIN OVER A METAL2 TRACK
    track = snap(int(d5 / T.M2_PITCH) * T.M2_PITCH)
    cell.pin("X", L.METAL1, snap(track - 0.10), 2.80, d5 + strap, 3.50)
    return cell.finish()
