from .. import layers as L
from .. import template as T
from ..draw import CONT, CONT_IN_ACTIV, CONT_TO_GATE, M1_WIDTH, POLY_ENDCAP, Cell, Stack, snap
from ..schematic import read
from .parts import (HOLE_PAST_ACTIVE, NMOS_TO_NWELL, NWELL_PAST_PMOS, island, metal_pad, poly_contact, via1, via2,
                    vddl_drop, vddl_rail)

H = T.ROW_HEIGHT
KEEPER_L = 2.0           # gate length of the latch's pMOS keepers
GAP = 0.21               # Act.b between two stacks
LV_Y = snap((T.LV_BOTTOM + T.LV_TOP) / 2)
TOP_BAR = (1.22, 1.38)   # poly joining thin-oxide gates above their actives, Gat.b 0.18 under the HV gates
LOW_BAR = (0.24, 0.42)   # poly joining thin-oxide gates below their actives
LANE = (1.82, 1.98)      # Metal1 joining the sources of the HV nMOS over the zone
A_CONTACT_Y = 0.48       # contact on the input poly, under the thin-oxide actives
LINK = (1.22, 1.38)      # Metal1 of N1 and N2 above the thin-oxide contacts
GAP_Y = 2.92             # HV gate contacts between the bands
PBAR = (3.10, 3.28)      # poly joining the QB gates under the pMOS
ABOVE_Y = 3.98           # gate contacts above the narrow pMOS
D_Y = 4.90               # contact on the bar over the MP2 gates
TIE_Y = 4.70             # contacts of the off pMOS gates, tied to VDD
T_ROW = (3.25, 3.41)     # Metal1 of T under the pMOS
# Metal3 track of each net; a terminal reaches its track with a Via1, Metal2 and a Via2 at its own x
M2_LEAST = 0.73          # Metal2 of a terminal long enough for M2.d at 0.20 um wide, via covers included
TRACK = {"INB": 1.11, "AP": 1.52, "SET": 1.93, "RESET": 2.34, "P1": 2.75, "P2": 3.16, "Q": 3.57, "QB": 3.98, "D": 4.39}


# Every device as drawn: model, total width, length and fingers, all in um. The schematic must agree.
SIZES = {
    "XMPA1": ("sg13_lv_pmos", 0.52, 0.13, 2), "XMPA2": ("sg13_lv_pmos", 0.52, 0.13, 2),
    "XMPAF": ("sg13_lv_pmos", 0.26, 0.5, 1), "XMNA1": ("sg13_lv_nmos", 0.26, 0.13, 1),
    "XMNA2": ("sg13_lv_nmos", 0.26, 0.13, 1), "XMNAF": ("sg13_lv_nmos", 0.26, 0.5, 1),
    "XMNB": ("sg13_lv_nmos", 0.26, 0.13, 1), "XMPB": ("sg13_lv_pmos", 0.52, 0.13, 2),
    "XMP1": ("sg13_hv_pmos", 0.3, 0.45, 1), "XMN2": ("sg13_hv_nmos", 0.5, 0.45, 1),
    "XMN1": ("sg13_hv_nmos", 1.84, 0.45, 2), "XMN4": ("sg13_hv_nmos", 0.5, 0.45, 1),
    "XMN3": ("sg13_hv_nmos", 1.84, 0.45, 2), "XMP2": ("sg13_hv_pmos", 2.4, 0.45, 2),
    "XMP5": ("sg13_hv_pmos", 0.3, 0.45, 1), "XMP6": ("sg13_hv_pmos", 0.3, 0.45, 1),
    "XMN5": ("sg13_hv_nmos", 1.84, 0.45, 2), "XMN6": ("sg13_hv_nmos", 1.84, 0.45, 2),
    "XMN9": ("sg13_hv_nmos", 0.3, 0.45, 1), "XMN10": ("sg13_hv_nmos", 0.3, 0.45, 1),
    "XMPHS": ("sg13_hv_pmos", 1.0, 0.45, 1), "XMPHR": ("sg13_hv_pmos", 1.0, 0.45, 1),
    "XMN7": ("sg13_hv_nmos", 0.5, 0.45, 1), "XMN8": ("sg13_hv_nmos", 0.5, 0.45, 1),
    "XMPQ": ("sg13_hv_pmos", 0.3, 2.0, 1), "XMNQ": ("sg13_hv_nmos", 0.3, 0.45, 1),
    "XMPQB": ("sg13_hv_pmos", 0.3, 2.0, 1), "XMNQB": ("sg13_hv_nmos", 0.3, 0.45, 1),
    "XMNX": ("sg13_hv_nmos", 0.92, 0.45, 1), "XMPX": ("sg13_hv_pmos", 1.43, 0.45, 1),
}


def reaches(items):
    """Contacts of the sources between two full-width HV nMOS sit low, on the lane; all others sit high."""
    reach = {}
    for k in range(0, len(items), 2):
        widths = [items[m][2] for m in (k - 1, k + 1) if 0 <= m < len(items)]
        low = items[k][1] == "VSS" and min(widths) > 0.9
        reach[k] = (T.NMOS_OVER_ZONE_BOTTOM, 2.06) if low else (2.19, T.NMOS_TOP)
    return reach


def lsca(schematic, name="LSCA_X1", sites=33):
    ports, devices = read(schematic, name)
    found = {one.name: (one.model, one.w, one.l, one.ng) for one in devices}
    if found != SIZES:
        wrong = sorted(set(found) ^ set(SIZES) | {key for key in set(found) & set(SIZES) if found[key] != SIZES[key]})
        raise ValueError(f"{name}: the schematic differs from the drawing in {wrong}")
    cell = Cell(name, sites)
    lv = T.LV_L

    # THIN-OXIDE DEVICES IN THE VDDL ZONE
    thin = round(T.LV_TOP - T.LV_BOTTOM, 3)
    x = snap(T.ZONE_SIDE_MARGIN + HOLE_PAST_ACTIVE)
    naf = Stack(cell, [("d", "VDDL"), ("g", "INB", thin, 0.5), ("d", "N2")], x, T.LV_BOTTOM, lv, thin=True,
                upright={0})
    n = Stack(cell, [("d", "AP"), ("g", "INB", thin), ("d", "VSS"), ("g", "A", thin), ("d", "N2"), ("g", "A", thin),
                     ("d", "INB")], snap(naf.x1 + GAP), T.LV_BOTTOM, lv, thin=True)
    p0 = snap(n.x1 + NMOS_TO_NWELL + NWELL_PAST_PMOS)
    p = Stack(cell, [("d", "VDDL"), ("g", "A", thin), ("d", "N1"), ("g", "A", thin), ("d", "INB"), ("g", "A", thin),
                     ("d", "N1"), ("g", "A", thin), ("d", "VDDL"), ("g", "INB", thin), ("d", "AP"), ("g", "INB", thin),
                     ("d", "VDDL")], p0, T.LV_BOTTOM, lv, thin=True, upright={0})
    paf = Stack(cell, [("d", "N1"), ("g", "INB", thin, 0.5), ("d", "VSS")], snap(p.x1 + GAP), T.LV_BOTTOM, lv, thin=True)
    tie_x, island_x1 = island(cell, p0, paf.x1)
    hole = (T.ZONE_SIDE_MARGIN, snap(tie_x + 0.155 + HOLE_PAST_ACTIVE))
    cell.frame(zone=hole)

    # HV NMOS IN ONE ROW, TOP-ALIGNED: SOURCES BETWEEN FULL-WIDTH DEVICES CONTACTED LOW ON THE LANE
    over = [("d", "VSS"), ("g", "INB", 0.92), ("d", "SET"), ("g", "INB", 0.92), ("d", "VSS"),
            ("g", "AP", 0.92), ("d", "RESET"), ("g", "AP", 0.92), ("d", "VSS"),
            ("g", "AP", 0.92), ("d", "P1"), ("g", "AP", 0.92), ("d", "VSS"),
            ("g", "Q", 0.3), ("d", "QB"), ("g", "SET", 0.5), ("d", "VSS"),
            ("g", "INB", 0.92), ("d", "P2"), ("g", "INB", 0.92), ("d", "VSS"),
            ("g", "RESET", 0.5), ("d", "Q"), ("g", "QB", 0.3), ("d", "VSS"), ("g", "QB", 0.92), ("d", "X")]
    u = Stack(cell, over, T.ACTIVE_SIDE_MARGIN, T.NMOS_TOP, T.HV_L, up=False, reach=reaches(over))
    pairs = [("d", "P1"), ("g", "QB", 0.5), ("d", "D"), ("g", "Q", 0.5), ("d", "P2")]
    v = Stack(cell, pairs, snap(u.x1 + GAP), T.NMOS_TOP, T.HV_L, up=False, reach=reaches(pairs))
    cross = [("d", "RESET"), ("g", "SET", 0.3), ("d", "VSS"), ("g", "RESET", 0.3), ("d", "SET")]
    c = Stack(cell, cross, snap(v.x1 + GAP), T.NMOS_TOP, T.HV_L, up=False, reach=reaches(cross))

    # HV PMOS, BOTTOM-ALIGNED, ON THE SAME COLUMNS AS THE NMOS
    # Past MPQB, whose 2 um gate comes first, every pMOS column stands on an nMOS column, so all terminals keep
    # the Metal2 pitch of 0.415 um.
    past_keeper = CONT_IN_ACTIV + CONT / 2 + 2 * (CONT / 2 + CONT_TO_GATE + KEEPER_L / 2)
    pa = Stack(cell, [("d", "QB"), ("g", "Q", 0.3, KEEPER_L), ("d", "VDD"), ("g", "VDD", 1.0), ("d", "SET"),
                      ("g", "Q", 0.3), ("d", "T"), ("g", "D", 1.2), ("d", "VDD"), ("g", "D", 1.2), ("d", "T"),
                      ("g", "QB", 0.3), ("d", "RESET"), ("g", "VDD", 1.0), ("d", "VDD"), ("g", "D", 0.3), ("d", "D")],
               snap(u.x[6] - past_keeper), T.PMOS_BOTTOM, T.HV_L)
    # The output pMOS stands over the output nMOS, so X runs straight across the gap.
    pb = Stack(cell, [("d", "X"), ("g", "QB", 1.43), ("d", "VDD"), ("g", "QB", 0.3, KEEPER_L), ("d", "Q")],
               snap(u.x[-1] - 0.15), T.PMOS_BOTTOM, T.HV_L)
    if max(c.x1, pb.x1) > cell.width - T.ACTIVE_SIDE_MARGIN + 1e-9:
        raise ValueError(f"{name}: the devices do not fit in {sites} sites")
    cell.stacks = dict(naf=naf, n=n, p=p, paf=paf, u=u, v=v, c=c, pa=pa, pb=pb)
    zone = zone_wiring(cell, naf, n, p, paf, tie_x)
    zone["hole"] = hole
    hv_wiring(cell, zone, u, v, c, pa, pb)
    vddl_rail(cell)
    return cell.finish()


def poly(cell, x0, y0, x1, y1):
    cell.box(L.GATPOLY, x0, y0, x1, y1)


def gate_edges(stack, k):
    half = stack.lengths[k] / 2
    return snap(stack.x[k] - half), snap(stack.x[k] + half)


def zone_wiring(cell, naf, n, p, paf, tie_x):
    strap = M1_WIDTH / 2
    # A: THE GATES JOIN BELOW THE ACTIVES; ITS CONTACT AND PIN STAND IN THE ISLAND GAP
    a_gates = [(n, k) for k in n.gates("A")] + [(p, k) for k in p.gates("A")]
    left, right = gate_edges(n, n.gates("A")[0])[0], gate_edges(p, p.gates("A")[-1])[1]
    poly(cell, left, LOW_BAR[0], right, LOW_BAR[1])
    for stack, k in a_gates:
        x0, x1 = gate_edges(stack, k)
        poly(cell, x0, LOW_BAR[1], x1, snap(T.LV_BOTTOM - POLY_ENDCAP))
    # The two input gates of the nMOS share one block of poly, so no notch stands between them.
    poly(cell, gate_edges(n, 3)[0], LOW_BAR[0], gate_edges(n, 5)[1], snap(T.LV_BOTTOM - POLY_ENDCAP))
    # The bar runs on to the first Metal2 track, left of the zone's actives, where the router reaches the pin
    # from a Metal3 track that the cell leaves free there.
    # The contact stands 0.04 um left of the track, so that its Metal1 keeps M1.b from the VDDL source.
    a_x = snap(T.M2_PITCH - 0.04)
    poly(cell, snap(a_x - 0.15), LOW_BAR[0], left, LOW_BAR[1])
    poly_contact(cell, a_x, A_CONTACT_Y, tall=False)
    cut = 0.095
    cell.pin("A", L.METAL1, snap(a_x - 0.14), snap(A_CONTACT_Y - 0.08), snap(T.M2_PITCH + cut),
             snap(2 * T.M1_PITCH + 0.13))

    # INB: THE GATES JOIN ABOVE THE ACTIVES, EACH GROUP RISING INTO AN HV GATE ON INB
    zone = {"bars": []}
    for stack_groups in (((naf, 1), (n, 1)), ((p, 9), (p, 11), (paf, 1))):
        x0 = min(gate_edges(st, k)[0] for st, k in stack_groups)
        x1 = max(gate_edges(st, k)[1] for st, k in stack_groups)
        poly(cell, x0, TOP_BAR[0], x1, TOP_BAR[1])
        for st, k in stack_groups:
            g0, g1 = gate_edges(st, k)
            poly(cell, g0, snap(T.LV_TOP + POLY_ENDCAP), g1, TOP_BAR[0])
        zone["bars"].append((x0, x1))
    # INB and AP drains rise in Metal2 to their Metal3 tracks.
    zone["rises"] = {"INB": [n.x[6], p.x[4]], "AP": [n.x[0], p.x[10]]}
    for net, xs in zone["rises"].items():
        for x in xs:
            rise(cell, x, LV_Y, TRACK[net], m1="h", grow=-1)
    # Landing pads large enough for M1.d: the nMOS drains reach down, the pMOS drains widen between their
    # neighbours.
    for x in (n.x[0], n.x[6]):
        cell.box(L.METAL1, x - strap, 0.60, x + strap, LV_Y)
    for x in (p.x[4], p.x[10]):
        cell.box(L.METAL1, x - 0.20, 0.79, x + 0.20, 1.03)

    # VDDL: THE ISLAND'S SOURCES JOIN LOW IN METAL1 AND DROP TO THE RAIL ONCE; THE NMOS SOURCE AND THE TIE DROP
    # ON THEIR OWN
    low = (0.44, 0.60)
    for x in (p.x[0], p.x[8], p.x[12]):
        cell.box(L.METAL1, x - strap, low[0], x + strap, LV_Y)
    cell.box(L.METAL1, p.x[0] - strap, low[0], p.x[12] + strap, low[1])
    track = snap(round(p.x[8] / T.M2_PITCH) * T.M2_PITCH)
    vddl_drop(cell, track, snap(sum(low) / 2))
    # The nMOS source's via stands on the Metal2 track itself, so no jog narrows the pin A's way up.
    drop = snap(round(naf.x[0] / T.M2_PITCH) * T.M2_PITCH)
    cell.box(L.METAL1, naf.x[0] - strap, snap(LV_Y - strap), drop, snap(LV_Y + strap))
    vddl_drop(cell, drop, LV_Y)
    cell.thin_contact(tie_x, LV_Y)
    vddl_drop(cell, tie_x, LV_Y)
    for x in (naf.x[0], tie_x):
        cell.box(L.METAL1, x - strap, 0.60, x + strap, LV_Y)

    # VSS OF THE THIN-OXIDE NMOS AND OF THE FEEDBACK PMOS
    for x in (n.x[2], paf.x[2]):
        cell.box(L.METAL1, x - strap, 0, x + strap, LV_Y)

    # N2 AND N1 RUN ABOVE THE CONTACTS
    for a, b in ((naf.x[2], n.x[4]), (p.x[2], paf.x[0])):
        cell.box(L.METAL1, a - strap, LV_Y, a + strap, LINK[1])
        cell.box(L.METAL1, b - strap, LV_Y, b + strap, LINK[1])
        cell.box(L.METAL1, a - strap, LINK[0], b + strap, LINK[1])
    cell.box(L.METAL1, p.x[6] - strap, LV_Y, p.x[6] + strap, LINK[1])
    return zone


def landing(cell, x, y, above_points):
    """Metal1 under a terminal's Via1, large enough for M1.d: contacts above the narrow pMOS grow taller, nMOS
    drains reach down towards the lane and pMOS drains down into the gap. Gate contacts in the gap have
    their pads already."""
    if y == GAP_Y:
        return
    if (x, y) in above_points:
        metal_pad(cell, x, y, 0.26, 0.35)
    elif y < T.NMOS_TOP:
        cell.box(L.METAL1, x - 0.115, 2.16, x + 0.115, y + 0.11)
    elif y < D_Y - 0.5:
        cell.box(L.METAL1, x - 0.08, T_ROW[0], x + 0.08, y)


def rise(cell, x, y, track, m1="v", grow=1):
    """Via1 at (x, y), Metal2 to the net's Metal3 track, Via2 there. Metal2 too short for M2.d grows up, or down
    if grow is negative."""
    via1(cell, x, y, m1=m1)
    via2(cell, x, track, m2="v", m3="h")
    y0, y1 = min(y, track), max(y, track)
    short = M2_LEAST - (y1 - y0)
    if short > 0:
        if grow > 0:
            y1 = snap(y1 + short)
        else:
            y0 = snap(y0 - short)
    cell.box(L.METAL2, x - 0.10, y0, x + 0.10, y1)


def hv_wiring(cell, zone, u, v, c, pa, pb):
    strap = M1_WIDTH / 2

    # VSS: THE LANE, STUBS FROM SOURCES CONTACTED HIGH, AND ONE DROP TO THE RAIL PAST THE ZONE
    sources = [(u, k) for k in u.diffusions("VSS")] + [(c, k) for k in c.diffusions("VSS")]
    cell.box(L.METAL1, u.x[0], LANE[0], c.x[c.diffusions("VSS")[0]], LANE[1])
    for st, k in sources:
        y0, y1 = st.metal[k][1], st.metal[k][3]
        cell.box(L.METAL1, st.x[k] - strap, LANE[0], st.x[k] + strap, max(y1, LANE[1]))
    drop = min(x for x in (u.x[k] for k in u.diffusions("VSS")) if x > zone["hole"][1] + strap)
    cell.box(L.METAL1, drop - strap, 0, drop + strap, LANE[1])

    # GATE CONTACTS IN THE GAP: COMBS JOINED BY A BAR OVER THEIR DRAINS
    def comb(st, ks, contact_k):
        x0 = min(gate_edges(st, k)[0] for k in ks)
        x1 = max(gate_edges(st, k)[1] for k in ks)
        top = snap(T.NMOS_TOP + POLY_ENDCAP)
        for k in ks:
            g0, g1 = gate_edges(st, k)
            poly(cell, g0, top, g1, GAP_Y)
        if len(ks) > 1:
            poly(cell, x0, top, x1, snap(top + 0.16))
        poly_contact(cell, st.x[contact_k], GAP_Y)
        return st.x[contact_k]

    gap = {}
    gap["INB_L"] = comb(u, [1, 3], 3)
    gap["AP_6"] = comb(u, [5, 7], 7)
    gap["AP_1"] = comb(u, [9, 11], 11)
    gap["Q_QB"] = comb(u, [13], 13)
    gap["SET_7"] = comb(u, [15], 15)
    gap["INB_R"] = comb(u, [17, 19], 19)
    gap["RESET_8"] = comb(u, [21], 21)
    gap["QB"] = comb(u, [23, 25], 23)
    gap["Q_4"] = comb(v, [3], 3)
    gap["SET_10"] = comb(c, [1], 1)
    gap["RESET_9"] = comb(c, [3], 3)

    # The lv INB groups rise into the INB gates above them.
    for (x0, x1), k in zip(zone["bars"], (3, 17)):
        g0, g1 = gate_edges(u, k)
        lo, hi = max(x0, g0), min(x1, g1)
        if hi - lo < 0.13:
            raise ValueError(f"the INB gate at {u.x[k]} stands over no thin-oxide INB bar {x0}..{x1}")
        poly(cell, g0, TOP_BAR[0], g1, snap(T.NMOS_TOP - 0.92 - POLY_ENDCAP))
    for x in gap.values():
        metal_pad(cell, x, GAP_Y, 0.32, 0.29)
    rise(cell, gap["INB_L"], GAP_Y, TRACK["INB"])
    rise(cell, gap["INB_R"], GAP_Y, TRACK["INB"])
    rise(cell, gap["AP_6"], GAP_Y, TRACK["AP"])
    rise(cell, gap["AP_1"], GAP_Y, TRACK["AP"])
    for net, xs in (("INB", zone["rises"]["INB"] + [gap["INB_L"], gap["INB_R"]]),
                    ("AP", zone["rises"]["AP"] + [gap["AP_6"], gap["AP_1"]])):
        y = TRACK[net]
        cell.box(L.METAL3, min(xs) - 0.145, y - 0.10, max(xs) + 0.145, y + 0.10)

    # QB POLY: MNQ AND MNX BELOW, MPX, MPQ AND MN2 JOINED BY A SECOND BAR UNDER THE PMOS
    mnx0, mnx1 = gate_edges(u, 25)
    poly(cell, mnx0, GAP_Y, mnx1, PBAR[1])
    mpx0, mpx1 = gate_edges(pb, 1)
    mn2 = gate_edges(v, 1)
    mpq = gate_edges(pb, 3)
    poly(cell, mnx0, PBAR[0], max(mn2[1], mpq[0] + 0.13), PBAR[1])
    poly(cell, mn2[0], snap(T.NMOS_TOP + POLY_ENDCAP), mn2[1], PBAR[0])
    poly(cell, mpq[0], PBAR[1], snap(mpq[0] + 0.3), T.PMOS_BOTTOM)
    poly(cell, mpx0, PBAR[1], mpx1, T.PMOS_BOTTOM)

    # PMOS GATE CONTACTS ABOVE THE NARROW PMOS, AND THE MP2 GATES JOINED ABOVE THEIR ACTIVES
    top = {}
    for key, k in (("Q_QB", 1), ("Q_5", 5), ("QB_6", 11), ("D_1", 15)):
        g0, g1 = gate_edges(pa, k)
        poly(cell, g0, snap(T.PMOS_BOTTOM + 0.3), g1, snap(ABOVE_Y + 0.15))
        poly_contact(cell, pa.x[k], ABOVE_Y)
        top[key] = pa.x[k]
    d0, d1 = gate_edges(pa, 7)[0], gate_edges(pa, 9)[1]
    mp2_top = snap(T.PMOS_BOTTOM + 1.2 + POLY_ENDCAP)
    poly(cell, d0, mp2_top, d1, snap(mp2_top + 0.16))
    poly_contact(cell, pa.x[7], D_Y)
    metal_pad(cell, pa.x[7], D_Y, 0.30, 0.30)
    # MPHS AND MPHR: GATES ON VDD
    for k in (3, 13):
        g0, g1 = gate_edges(pa, k)
        poly(cell, g0, snap(T.PMOS_BOTTOM + 1.0), g1, snap(TIE_Y + 0.15))
        poly_contact(cell, pa.x[k], TIE_Y)
        cell.box(L.METAL1, pa.x[k] - strap, TIE_Y, pa.x[k] + strap, H)

    # PMOS SOURCES TO THE VDD RAIL
    for st, k in [(pa, k) for k in pa.diffusions("VDD")] + [(pb, k) for k in pb.diffusions("VDD")]:
        cell.box(L.METAL1, st.x[k] - strap, st.metal[k][1], st.x[k] + strap, H)

    # T: METAL1 UNDER THE PMOS
    t = pa.diffusions("T")
    for k in t:
        cell.box(L.METAL1, pa.x[k] - strap, T_ROW[0], pa.x[k] + strap, pa.metal[k][3])
    cell.box(L.METAL1, pa.x[t[0]] - strap, T_ROW[0], pa.x[t[-1]] + strap, T_ROW[1])

    # X: STRAIGHT UP ACROSS THE GAP; THE PIN COVERS A METAL2 TRACK
    xk = len(u.items) - 1
    x_x = u.x[xk]
    track = snap(round(x_x / T.M2_PITCH) * T.M2_PITCH)
    cell.box(L.METAL1, x_x - strap, u.metal[xk][1], x_x + strap, pb.metal[0][3])
    cell.pin("X", L.METAL1, snap(min(x_x, track) - 0.15), snap(u.metal[xk][3]), snap(max(x_x, track) + 0.15),
             snap(pb.metal[0][1]))

    # TERMINALS TO THE METAL3 TRACKS
    def diff(st, k):
        """A drain's terminal: the middle of a one-contact column, else the first contact."""
        bottom, top = st.metal[k][1], st.metal[k][3]
        return st.x[k], snap((bottom + top) / 2 if top - bottom < 0.4 else bottom + 0.145)

    terms = {
        "SET": [diff(u, 2), diff(pa, 4), (gap["SET_7"], GAP_Y), (gap["SET_10"], GAP_Y), diff(c, 4)],
        "RESET": [diff(u, 6), diff(pa, 12), (gap["RESET_8"], GAP_Y), diff(c, 0), (gap["RESET_9"], GAP_Y)],
        "Q": [(top["Q_QB"], ABOVE_Y), (top["Q_5"], ABOVE_Y), (gap["Q_QB"], GAP_Y), diff(u, 22), diff(pb, 4),
              (gap["Q_4"], GAP_Y)],
        "QB": [diff(pa, 0), diff(u, 14), (top["QB_6"], ABOVE_Y), (gap["QB"], GAP_Y)],
        "D": [(pa.x[7], D_Y), (top["D_1"], ABOVE_Y), diff(pa, 16), diff(v, 2)],
        "P1": [diff(u, 10), diff(v, 0)],
        "P2": [diff(u, 18), diff(v, 4)],
    }
    above_points = {(x, ABOVE_Y) for x in top.values()}
    for net, points in terms.items():
        y = TRACK[net]
        for x, y0 in points:
            # Metal2 that would grow past the track towards the VDD rail grows downwards instead.
            rise(cell, x, y0, y, grow=-1 if y0 > y + 0.45 else 1)
            landing(cell, x, y0, above_points)
        xs = [x for x, _ in points]
        cell.box(L.METAL3, min(xs) - 0.145, y - 0.10, max(xs) + 0.145, y + 0.10)
