from itertools import product

from .. import layers as L
from .. import template as T
from ..draw import CONT, M1_WIDTH, POLY_ENDCAP, Cell, Stack, snap
from ..schematic import read
from .parts import (HOLE_PAST_ACTIVE, NMOS_TO_NWELL, NWELL_PAST_PMOS, island, metal_pad, poly_contact, via1, via2,
                    vddl_drop, vddl_rail)

H = T.ROW_HEIGHT
SITES = 27
GAP = 0.21               # Act.b between two stacks, and between the two nMOS rows beside the zone
PITCH = 0.415            # a gate or a diffusion every 0.415 um along an HV stack
LV_Y = snap((T.LV_BOTTOM + T.LV_TOP) / 2)
TOP_BAR = (1.22, 1.38)   # poly joining the thin-oxide gates on INB above their actives
LOW_BAR = (0.24, 0.42)   # poly joining the thin-oxide gates on A below their actives
A_CONTACT_Y = 0.48       # contact on the A poly, left of the thin-oxide actives
INB_CONTACT_Y = 1.22     # contact on the INB poly, between the thin-oxide nMOS and the island
LINK = (1.22, 1.38)      # Metal1 of N1 and N2 above the thin-oxide contacts
LANE = (1.60, 1.76)      # Metal1 joining the VSS sources of the HV nMOS over the zone
STRAP = (2.36, 2.52)     # Metal1 joining the two P1 drains of MN1 over the inner diffusions
GAP_Y = 2.92             # HV gate contacts between the bands
PBAR = (3.25, 3.39)      # poly joining the QB gates of MPX and MPQ under the pMOS
ABOVE_Y = 3.98           # gate contacts above the narrow pMOS
D_Y = 4.90               # contact on the bar over the MP2 gates
TIE_Y = 4.70             # contacts of the off pMOS gates, tied to VDD
T_ROW = (3.25, 3.41)     # Metal1 of T under the pMOS
X_PIN = (4.055, 4.345)   # Metal1 of pin X beside the drain of MPX, over the Metal1 track at y = 4.20 um
X_PIN_Y = 4.20
X_ACCESS_TOP = 5.045     # the Metal2 track of pin X stays free of other Metal2 from the pin up to here
M2_LEAST = 0.73          # Metal2 of a terminal long enough for M2.d at 0.20 um wide, via covers included
M2_SPACE = 0.21          # M2.b
M3_APART = 0.50          # two nets on one Metal3 track keep this far apart
M3_LEAST = 0.72          # Metal3 of a track long enough for M3.d at 0.20 um wide
VIA2_PITCH = 0.41        # V2.a 0.19 and V2.b 0.22: two Via2 on one track stand on one x or this far apart
A_ACCESS = 3.25          # the Metal2 track of pin A stays free of other Metal2 up to here (design review R5-1)
TRACKS = (0.70, 1.11, 1.52, 1.93, 2.34, 2.75, 3.16, 3.57, 3.98, 4.39, 4.80)   # Metal3 tracks of the internal nets
SPLITS = (3.3, 1.6)      # a net on two tracks: terminals below the split go to the low track
TRACK_PITCH = 0.41
COUPLED = (frozenset(("Q", "QB")), frozenset(("SET", "RESET")))   # kept off neighbouring tracks

# THE FLOORPLAN, AS FOUND BY A SEARCH OVER THE ORDERS OF THE STACKS FOR ONE THAT THE ROUTER BELOW COMPLETES
ZONE_SHIFT = 0.05        # the zone starts this far further in, so that INB's column keeps M2.b from pin A's track
CHAIN_X0 = 0.95          # the first stack starts here; its first terminal keeps M2.b from pin A's track
SECOND_FIRST = True
FLIP_FIRST = False
FLIP_SECOND = True
FLIP_PA = True
FLIP_PB = True
PA_X0 = 0.535

# What the LEF says of the cell's inner metal and of what it leaves to the router (doc/lsca.rst, section Layout)
LEF_NOTES = (
    "LSCA_X1 wires inside on Metal1, Metal2 and Metal3, not on Metal2 alone as the plan has level-shifter cells do.",
    "Its Metal2 columns and its Metal3 tracks from y = 0.60 um to 4.90 um are obstructions below; no Metal3 routing",
    "track crosses the cell clear of them, so a router crosses it on Metal4 and above. Pin X is also reached on",
    "Metal2 from above, on its track beside the drain of MPX.",
)

# Every device as drawn: model, total width, length and fingers, all in um. The schematic must agree.
SIZES = {
    "XMPA1": ("sg13_lv_pmos", 0.26, 0.13, 1), "XMPA2": ("sg13_lv_pmos", 0.26, 0.13, 1),
    "XMPAF": ("sg13_lv_pmos", 0.26, 0.5, 1), "XMNA1": ("sg13_lv_nmos", 0.26, 0.13, 1),
    "XMNA2": ("sg13_lv_nmos", 0.26, 0.13, 1), "XMNAF": ("sg13_lv_nmos", 0.26, 0.5, 1),
    "XMNB": ("sg13_lv_nmos", 0.26, 0.13, 1), "XMPB": ("sg13_lv_pmos", 0.26, 0.13, 1),
    "XMP1": ("sg13_hv_pmos", 0.3, 0.45, 1), "XMN2": ("sg13_hv_nmos", 0.5, 0.45, 1),
    "XMN1": ("sg13_hv_nmos", 1.84, 0.45, 2), "XMN4": ("sg13_hv_nmos", 0.5, 0.45, 1),
    "XMN3": ("sg13_hv_nmos", 1.84, 0.45, 2), "XMP2": ("sg13_hv_pmos", 2.4, 0.45, 2),
    "XMP5": ("sg13_hv_pmos", 0.3, 0.45, 1), "XMP6": ("sg13_hv_pmos", 0.3, 0.45, 1),
    "XMN5": ("sg13_hv_nmos", 1.84, 0.45, 2), "XMN6": ("sg13_hv_nmos", 1.84, 0.45, 2),
    "XMN9": ("sg13_hv_nmos", 0.3, 0.45, 1), "XMN10": ("sg13_hv_nmos", 0.3, 0.45, 1),
    "XMPHS": ("sg13_hv_pmos", 1.0, 0.45, 1), "XMPHR": ("sg13_hv_pmos", 1.0, 0.45, 1),
    "XMN7": ("sg13_hv_nmos", 0.5, 0.45, 1), "XMN8": ("sg13_hv_nmos", 0.5, 0.45, 1),
    "XMPQ": ("sg13_hv_pmos", 0.3, 2.0, 1), "XMPQB": ("sg13_hv_pmos", 0.3, 2.0, 1),
    "XMNQB": ("sg13_hv_nmos", 0.3, 0.45, 1),
    "XMNX": ("sg13_hv_nmos", 0.92, 0.45, 1), "XMPX": ("sg13_hv_pmos", 1.43, 0.45, 1),
}


def width(name):
    return SIZES[name][1] / SIZES[name][3]


def length(name):
    return SIZES[name][2]


def lsca(schematic, name="LSCA_X1", sites=SITES):
    ports, devices = read(schematic, name)
    found = {one.name: (one.model, one.w, one.l, one.ng) for one in devices}
    if found != SIZES:
        wrong = sorted(set(found) ^ set(SIZES) | {key for key in set(found) & set(SIZES) if found[key] != SIZES[key]})
        raise ValueError(f"{name}: the schematic differs from the drawing in {wrong}")
    cell = Cell(name, sites)
    zone = draw_zone(cell)
    stacks = place(cell, zone)
    terms = terminals(zone, stacks)
    routes = route(terms, fixed_metal2(zone, stacks), NETS)
    if routes is None:
        raise ValueError(f"{name}: no Metal3 track assignment completes the internal nets in {sites} sites")
    draw_devices(cell, zone, stacks)
    draw_routes(cell, terms, routes)
    vddl_rail(cell)
    cell.routes, cell.zone = routes, zone
    cell.lef_notes = LEF_NOTES
    return cell.finish()


# THE VDDL ZONE
def draw_zone(cell):
    """Thin-oxide devices, left to right: the nMOS input stack, the nMOS feedback device, the island with the pMOS
    feedback device and the pMOS input stack, and the island's tie."""
    lv, thin = T.LV_L, round(T.LV_TOP - T.LV_BOTTOM, 3)
    x = snap(T.ZONE_SIDE_MARGIN + HOLE_PAST_ACTIVE + ZONE_SHIFT)
    n = Stack(cell, [("d", "INB"), ("g", "A", thin), ("d", "N2"), ("g", "A", thin), ("d", "VSS"), ("g", "INB", thin),
                     ("d", "AP")], x, T.LV_BOTTOM, lv, thin=True)
    naf = Stack(cell, [("d", "N2"), ("g", "INB", thin, length("XMNAF")), ("d", "VDDL")], snap(n.x1 + GAP),
                T.LV_BOTTOM, lv, thin=True)
    p0 = snap(naf.x1 + NMOS_TO_NWELL + NWELL_PAST_PMOS)
    paf = Stack(cell, [("d", "VSS"), ("g", "INB", thin, length("XMPAF")), ("d", "N1")], p0, T.LV_BOTTOM, lv,
                thin=True)
    p = Stack(cell, [("d", "AP"), ("g", "INB", thin), ("d", "VDDL"), ("g", "A", thin), ("d", "N1"), ("g", "A", thin),
                     ("d", "INB")], snap(paf.x1 + GAP), T.LV_BOTTOM, lv, thin=True, upright={2})
    tie_x, _ = island(cell, p0, p.x1)
    hole = (T.ZONE_SIDE_MARGIN, snap(tie_x + 0.155 + HOLE_PAST_ACTIVE))
    cell.frame(zone=hole)
    strap = M1_WIDTH / 2

    # A: THE INPUT GATES JOIN BELOW THE ACTIVES; THE BAR RUNS LEFT TO THE PIN AND RIGHT TO THE HV A COLUMN
    for stack in (n, p):
        for k in stack.gates("A"):
            x0, x1 = gate_edges(stack, k)
            poly(cell, x0, LOW_BAR[1], x1, snap(T.LV_BOTTOM - POLY_ENDCAP))
    # The two input gates of each stack share one block of poly, so no notch stands between them.
    for stack in (n, p):
        ks = stack.gates("A")
        poly(cell, gate_edges(stack, ks[0])[0], LOW_BAR[0], gate_edges(stack, ks[-1])[1], snap(T.LV_BOTTOM - POLY_ENDCAP))
    poly(cell, gate_edges(n, 1)[0], LOW_BAR[0], gate_edges(p, 5)[1], LOW_BAR[1])
    a_x = snap(T.M2_PITCH - 0.04)
    poly_contact(cell, a_x, A_CONTACT_Y, tall=False)
    poly(cell, snap(a_x - 0.15), LOW_BAR[0], gate_edges(n, 1)[0], LOW_BAR[1])
    cell.pin("A", L.METAL1, snap(a_x - 0.14), snap(A_CONTACT_Y - 0.08), snap(T.M2_PITCH + 0.095),
             snap(2 * T.M1_PITCH + 0.13))

    # INB: THE FOUR THIN-OXIDE GATES ON INB STAND SIDE BY SIDE ACROSS THE ISLAND'S EDGE AND JOIN ABOVE THE
    # ACTIVES, WITH ONE CONTACT BETWEEN THE FEEDBACK GATES
    groups = [(n, 5), (naf, 1), (paf, 1), (p, 1)]
    poly(cell, gate_edges(n, 5)[0], TOP_BAR[0], gate_edges(p, 1)[1], TOP_BAR[1])
    for stack, k in groups:
        g0, g1 = gate_edges(stack, k)
        poly(cell, g0, snap(T.LV_TOP + POLY_ENDCAP), g1, TOP_BAR[0])
    # The contact stands midway between the thin-oxide nMOS and the island, so its Metal1 keeps M1.b from both.
    inb_x = snap((naf.x1 + paf.x0) / 2)
    poly_contact(cell, inb_x, INB_CONTACT_Y, tall=False)

    # VDDL: THE PMOS SOURCE, THE NMOS FEEDBACK SOURCE AND THE TIE EACH DROP TO THE RAIL
    cell.thin_contact(tie_x, LV_Y)
    drops = {naf.x[2]: snap(int(naf.x[2] / T.M2_PITCH) * T.M2_PITCH), p.x[2]: None, tie_x: None}
    for x, track in drops.items():
        drops[x] = vddl_drop(cell, x, LV_Y, track)
        cell.box(L.METAL1, x - strap, 0.60, x + strap, LV_Y)

    # VSS OF THE THIN-OXIDE NMOS AND OF THE FEEDBACK PMOS
    for x in (n.x[4], paf.x[0]):
        cell.box(L.METAL1, x - strap, 0, x + strap, LV_Y)

    # N2 AND N1 RUN ABOVE THE CONTACTS
    for a, b in ((n.x[2], naf.x[0]), (paf.x[2], p.x[4])):
        cell.box(L.METAL1, a - strap, LV_Y, a + strap, LINK[1])
        cell.box(L.METAL1, b - strap, LV_Y, b + strap, LINK[1])
        cell.box(L.METAL1, a - strap, LINK[0], b + strap, LINK[1])
    # Landing pads large enough for M1.d under the Via1 of the INB and AP drains.
    for x in (n.x[0], n.x[6], p.x[0], p.x[6]):
        cell.box(L.METAL1, x - strap, 0.60, x + strap, LV_Y)
    return dict(hole=hole, n=n, naf=naf, paf=paf, p=p, tie_x=tie_x, inb_x=inb_x, a_x=a_x, drops=drops)


def poly(cell, x0, y0, x1, y1):
    cell.box(L.GATPOLY, x0, y0, x1, y1)


def gate_edges(stack, k):
    half = stack.lengths[k] / 2
    return snap(stack.x[k] - half), snap(stack.x[k] + half)


# THE HV DEVICES
def high(items):
    """Every diffusion of the top-aligned row is contacted in its upper part, next to the gap."""
    return {k: (snap(T.NMOS_TOP - 0.47), T.NMOS_TOP) for k in range(0, len(items), 2)}


def place(cell, zone):
    """HV nMOS in one top-aligned row, with a second row beside the zone under MN1 and MN3, and HV pMOS in one
    bottom-aligned row. Returns the stacks by name."""
    top, hv, gap = T.NMOS_TOP, T.HV_L, GAP
    right = snap(cell.width - T.ACTIVE_SIDE_MARGIN)
    # THE FIRST STAGE'S PULL-DOWNS AND THE LATCH'S NMOS OVER THE ZONE, IN TWO STACKS
    first = [("d", "SET"), ("g", "RESET", width("XMN9")), ("d", "VSS"), ("g", "RESET", width("XMN8")), ("d", "Q")]
    second = [("d", "VSS"), ("g", "Q", width("XMNQB")), ("d", "QB"), ("g", "SET", width("XMN7")), ("d", "VSS"),
              ("g", "SET", width("XMN10")), ("d", "RESET")]
    chains = [first[::-1] if FLIP_FIRST else first, second[::-1] if FLIP_SECOND else second]
    if SECOND_FIRST:
        chains.reverse()
    c = Stack(cell, chains[0], CHAIN_X0, top, hv, up=False, reach=high(chains[0]))
    c2 = Stack(cell, chains[1], snap(c.x1 + gap), top, hv, up=False, reach=high(chains[1]))
    # THE OUTPUT NMOS
    out = [("d", "VSS"), ("g", "QB", width("XMNX")), ("d", "X")]
    n = Stack(cell, out, snap(c2.x1 + gap), top, hv, up=False, reach=high(out))
    # THE PAIRS OVER THE ZONE, THEN MN1 AND MN3 BESIDE IT, EACH IN TWO FINGERS, WITH MN6 AND MN5 UNDER THEM
    w1, w3, w6, w5 = (width(name) for name in ("XMN1", "XMN3", "XMN6", "XMN5"))
    inputs = [("d", "P2"), ("g", "Q", width("XMN4")), ("d", "D"), ("g", "QB", width("XMN2")), ("d", "P1"),
              ("g", "AP", w1), ("d", "VSS"), ("g", "INB", w3), ("d", "P2"), ("g", "INB", w3), ("d", "VSS"),
              ("g", "AP", w1), ("d", "P1")]
    reach = high(inputs)
    for k in (6, 8, 10):   # the inner diffusions are contacted low, under the strap that joins the P1 drains
        reach[k] = (T.NMOS_OVER_ZONE_BOTTOM, snap(T.NMOS_OVER_ZONE_BOTTOM + 0.44))
    beside = zone["hole"][1] + HOLE_PAST_ACTIVE
    m = Stack(cell, inputs, snap(max(n.x1 + gap, beside - 4 * PITCH + 0.15)), top, hv, up=False, reach=reach)
    lower = [("d", "RESET"), ("g", "AP", w6), ("d", "VSS"), ("g", "INB", w5), ("d", "SET"), ("g", "INB", w5),
             ("d", "VSS"), ("g", "AP", w6), ("d", "RESET")]
    low = Stack(cell, lower, snap(m.x[4] - 0.15), T.NMOS_BOTTOM, hv)
    if m.x1 > right + 1e-9:
        raise ValueError(f"LSCA_X1: the devices do not fit in {cell.sites} sites")
    if T.NMOS_BOTTOM + max(w6, w5) + gap > top - max(w1, w3) + 1e-9:
        raise ValueError("LSCA_X1: the fingers of MN1 over MN6 and MN3 over MN5 do not fit in the nMOS band")
    if low.x0 < beside - 1e-9:
        raise ValueError(f"LSCA_X1: the lower nMOS row at x = {low.x0} reaches into the zone's ThickGateOx margin")

    # PMOS: THE FIRST STAGE, THE LATCH KEEPER MPQB AND THE DIODE FROM THE LEFT; THE OUTPUT AND MPQ AT THE RIGHT
    kl = length("XMPQ")
    pa_items = [("d", "QB"), ("g", "Q", width("XMPQB"), kl), ("d", "VDD"), ("g", "VDD", width("XMPHS")), ("d", "SET"),
                ("g", "Q", width("XMP5")), ("d", "T"), ("g", "D", width("XMP2")), ("d", "VDD"), ("g", "D", width("XMP2")),
                ("d", "T"), ("g", "QB", width("XMP6")), ("d", "RESET"), ("g", "VDD", width("XMPHR")), ("d", "VDD"),
                ("g", "D", width("XMP1")), ("d", "D")]
    pb_items = [("d", "X"), ("g", "QB", width("XMPX")), ("d", "VDD"), ("g", "QB", width("XMPQ"), kl), ("d", "Q")]
    if FLIP_PA:
        pa_items = pa_items[::-1]
    if FLIP_PB:
        pb_items = pb_items[::-1]
    pa = Stack(cell, pa_items, PA_X0, T.PMOS_BOTTOM, hv)
    pb_length = 2 * (CONT / 2 + 0.07) + 2 * 2 * (CONT / 2 + 0.11) + hv + kl
    pb = Stack(cell, pb_items, snap(right - pb_length), T.PMOS_BOTTOM, hv)
    if pa.x1 > pb.x0 - gap + 1e-9:
        raise ValueError(f"LSCA_X1: the pMOS do not fit in {cell.sites} sites")
    stacks = dict(c=c, c2=c2, n=n, m=m, low=low, pa=pa, pb=pb)
    cell.stacks = stacks
    return stacks


def gate_runs(stack):
    """The gates of an HV nMOS stack in runs of neighbours on one net, each run contacted once in the gap."""
    runs = []
    for k in range(1, len(stack.items), 2):
        if runs and stack.net(runs[-1][-1]) == stack.net(k):
            runs[-1].append(k)
        else:
            runs.append([k])
    return runs


# TERMINALS AND TRACKS
class Terminal:
    """Where a net leaves a device for a Metal3 track: a Via1 at (x, y), then a Metal2 column at x."""

    def __init__(self, net, x, y, kind):
        self.net, self.x, self.y, self.kind = net, snap(x), snap(y), kind


def column(x, low, high):
    """A Metal2 column from low to high, covers of both vias included, grown for M2.d away from the VDD rail."""
    y0, y1 = low - 0.145, high + 0.145
    short = M2_LEAST - (y1 - y0)
    if short > 0:
        if y1 + short <= H - 0.415 + 1e-9:
            y1 += short
        else:
            y0 -= short
    return (snap(x - 0.10), snap(y0), snap(x + 0.10), snap(y1))


def diff_y(st, k):
    """A diffusion's terminal: the middle of a one-contact column, else its contact nearest the gap."""
    bottom, top = st.metal[k][1], st.metal[k][3]
    if top - bottom < 0.4:
        return snap((bottom + top) / 2)
    return snap(top - 0.145) if top <= T.NMOS_TOP + 0.01 else snap(bottom + 0.145)


NETS = ("INB", "AP", "SET", "RESET", "Q", "QB", "D", "P2", "X")
QUIET = ("VSS", "VDD", "T", "P1")     # joined in Metal1 or in the diffusion, with no Metal3 track


def terminals(zone, s):
    c, c2, n, m, low, pa, pb = (s[k] for k in ("c", "c2", "n", "m", "low", "pa", "pb"))
    found = []
    for st, kind in ((c, "diff_n"), (c2, "diff_n"), (n, "diff_n"), (m, "diff_n"), (low, "lower"), (pa, "diff_p"),
                     (pb, "diff_p")):
        for k in range(0, len(st.items), 2):
            if st.net(k) not in QUIET and not (st is pb and st.net(k) == "X"):
                found.append(Terminal(st.net(k), st.x[k], diff_y(st, k), kind))
    # The drain of MPX joins pin X in Metal1; X's column lands on the pin at its Metal2 track.
    found.append(Terminal("X", x_access(pb), X_PIN_Y, "pin"))
    # Gate contacts: in the gap, one for each run of neighbouring gates on one net; above the narrow pMOS; on the bar
    # over the MP2 gates. MPX takes QB from MPQ through the poly under the pMOS.
    for st in (c, c2, n, m):
        for run in gate_runs(st):
            found.append(Terminal(st.net(run[0]), st.x[run[0]], GAP_Y, "gap"))
    for st in (pa, pb):
        for k in range(1, len(st.items), 2):
            net, wide = st.net(k), st.items[k][2] > 0.31
            if net == "VDD" or (st is pb and wide):
                continue
            if wide:
                if net == "D" and k == min(j for j in st.gates("D") if st.items[j][2] > 0.31):
                    found.append(Terminal(net, st.x[k], D_Y, "bar"))
                continue
            found.append(Terminal(net, st.x[k], ABOVE_Y, "above"))
    zn, zp = zone["n"], zone["p"]
    for x, net in ((zn.x[0], "INB"), (zp.x[6], "INB"), (zn.x[6], "AP"), (zp.x[0], "AP")):
        found.append(Terminal(net, x, LV_Y, "zone"))
    found.append(Terminal("INB", zone["inb_x"], INB_CONTACT_Y, "contact"))
    return found


def x_access(pb):
    """The Metal2 track of pin X: the last one left of the drain of MPX."""
    drain = pb.x[pb.diffusions("X")[0]]
    return snap(int(round((drain - 0.21) / T.M2_PITCH, 6)) * T.M2_PITCH)


def fixed_metal2(zone=None, stacks=None):
    """Metal2 that no track changes: the way of pin A (R5-1), the way of pin X from above, and the VDDL drops."""
    boxes = [("A", snap(T.M2_PITCH - 0.10), 0.0, snap(T.M2_PITCH + 0.10), A_ACCESS)]
    if stacks:
        x = x_access(stacks["pb"])
        boxes.append(("X", snap(x - 0.10), snap(X_PIN_Y - 0.145), snap(x + 0.10), X_ACCESS_TOP))
    for x, track in (zone or {}).get("drops", {}).items():
        boxes.append(("VDDL", snap(min(x, track) - 0.10), -0.145, snap(max(x, track) + 0.10), snap(LV_Y + 0.145)))
    return boxes


def apart(a, b):
    """Two Metal2 boxes keep M2.b, or more, in x or in y."""
    return max(b[0] - a[2], a[0] - b[2]) >= M2_SPACE - 1e-9 or max(b[1] - a[3], a[1] - b[3]) >= M2_SPACE - 1e-9


def shapes(mine, plan):
    """Metal2 boxes, Via2 points and Metal3 spans of one net's plan. Terminals that go to one track and stand less
    than a pitch apart share one column, at the leftmost or the rightmost of them as the plan's last item says,
    which the others reach with a Metal2 jog at their own height."""
    side = plan[-1]

    def track_of(t):
        return plan[1] if plan[0] == "one" or t.y < plan[4] else plan[2]

    groups = {}
    for t in sorted(mine, key=lambda t: (t.x, t.y)):
        groups.setdefault(track_of(t), []).append(t)
    boxes, vias, spans = [], [], {}
    for track, ts in groups.items():
        clusters = []
        for t in ts:
            if clusters and t.x - clusters[-1][-1].x < PITCH - 1e-6:
                clusters[-1].append(t)
            else:
                clusters.append([t])
        for cluster in clusters:
            x, ys = cluster[side].x, [t.y for t in cluster]
            boxes.append(column(x, min(ys + [track]), max(ys + [track])))
            vias.append((x, track))
            spans.setdefault(track, []).append(x)
            for t in cluster:
                if t.x != x:
                    boxes.append((snap(min(x, t.x) - 0.10), snap(t.y - 0.145), snap(max(x, t.x) + 0.10),
                                  snap(t.y + 0.145)))
    if plan[0] == "two":
        low, high, x, _, y = plan[1:6]
        boxes.append(column(x, min(low, y), max(high, y)))
        vias += [(x, low), (x, high)]
        spans.setdefault(low, []).append(x)
        spans.setdefault(high, []).append(x)
    out = []
    for track, xs in spans.items():
        # A stretch of track holds M3.d with its via covers: 0.72 um at 0.20 um wide.
        x0, x1 = min(xs), max(xs)
        short = M3_LEAST - 0.29 - (x1 - x0)
        if short > 0:
            x0, x1 = snap(x0 - short / 2), snap(x1 + short / 2)
        out.append((track, x0, x1))
    return boxes, vias, tuple(out)


def options(net, terms, fixed):
    """Every way of the net: one track, or a low and a high track joined by a column at one of its terminals.
    Each way is (Metal2 boxes, Metal3 spans, plan)."""
    mine = [t for t in terms if t.net == net]
    clear = [box for other, *box in fixed if other != net]
    plans = [("one", track, side) for track in TRACKS for side in (0, -1)]
    for split, low, high, side in product(SPLITS, TRACKS, TRACKS, (0, -1)):
        if high > low and any(t.y < split for t in mine) and any(t.y >= split for t in mine):
            plans += [("two", low, high, t.x, split, t.y, side) for t in mine]
    ways = []
    for plan in plans:
        boxes, vias, spans = shapes(mine, plan)
        if all(apart(a, b) for a in boxes for b in clear) and \
                all(joinable(a, b) for i, a in enumerate(boxes) for b in boxes[i + 1:]) and \
                all(a == b or a[1] != b[1] or abs(a[0] - b[0]) >= VIA2_PITCH - 1e-9
                    for i, a in enumerate(vias) for b in vias[i + 1:]):
            ways.append((boxes, spans, plan))
    return ways


def joinable(a, b):
    """Two Metal2 boxes of one net: touching, or apart by M2.b, which also keeps their Via2 apart by V2.b."""
    touching = a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
    return touching or apart(a, b)


def compatible(a, b, apart_tracks=False):
    """Two nets' ways: Metal2 apart, no stretch of track shared, and, for the two sides of the latch and of the
    first stage, no stretches on neighbouring tracks side by side, which would couple them."""
    for track, x0, x1 in a[1]:
        for other, u0, u1 in b[1]:
            near = abs(track - other) < TRACK_PITCH + 1e-6 if apart_tracks else track == other
            if near and not (x1 + M3_APART <= u0 or u1 + M3_APART <= x0):
                return False
    return all(apart(p, q) for p in a[0] for q in b[0])


def wire_length(way):
    """Metal2 and Metal3 of a way, in um: the router tries the shortest ways first, for the least capacitance."""
    boxes, spans, _ = way
    return round(sum(b[3] - b[1] for b in boxes) + sum(x1 - x0 for _, x0, x1 in spans), 3)


def route(terms, fixed, nets):
    """The first assignment of ways to nets, nets with the fewest ways first and each net's shortest ways first, that
    keeps every Metal2 column of one net M2.b from those of every other and no two nets on one stretch of a Metal3
    track. None if there is no such assignment."""
    ways = {net: sorted(options(net, terms, fixed), key=wire_length) for net in nets}
    memo = {}

    def fits(a, i, b, j):
        key = (a, i, b, j) if a < b else (b, j, a, i)
        if key not in memo:
            memo[key] = compatible(ways[a][i], ways[b][j], frozenset((a, b)) in COUPLED)
        return memo[key]

    left = {net: list(range(len(ways[net]))) for net in nets}
    changed = True
    while changed:
        changed = False
        for a in nets:
            for b in nets:
                if a != b:
                    keep = [i for i in left[a] if any(fits(a, i, b, j) for j in left[b])]
                    changed |= len(keep) != len(left[a])
                    left[a] = keep
        if any(not left[net] for net in nets):
            return None
    order = sorted(nets, key=lambda net: (len(left[net]), nets.index(net)))

    def search(k, chosen):
        if k == len(order):
            return dict(chosen)
        a = order[k]
        for i in left[a]:
            if all(fits(a, i, b, j) for b, j in chosen.items()):
                chosen[a] = i
                found = search(k + 1, chosen)
                if found:
                    return found
                del chosen[a]
        return None

    found = search(0, {})
    return None if found is None else {net: ways[net][i][2] for net, i in found.items()}


# DRAWING
def draw_devices(cell, zone, s):
    """Gate contacts, supplies, T, the P1 strap and pin X: the Metal1 and poly that no track changes."""
    c, c2, n, m, low, pa, pb = (s[k] for k in ("c", "c2", "n", "m", "low", "pa", "pb"))
    strap = M1_WIDTH / 2

    # HV NMOS GATE CONTACTS IN THE GAP: ONE FOR EACH RUN OF NEIGHBOURING GATES ON ONE NET, JOINED BY A POLY BAR
    top = snap(T.NMOS_TOP + POLY_ENDCAP)
    for st in (c, c2, n, m):
        for run in gate_runs(st):
            for k in run:
                g0, g1 = gate_edges(st, k)
                poly(cell, g0, top, g1, GAP_Y)
            if len(run) > 1:
                poly(cell, gate_edges(st, run[0])[0], top, gate_edges(st, run[-1])[1], snap(top + 0.16))
            poly_contact(cell, st.x[run[0]], GAP_Y)
            metal_pad(cell, st.x[run[0]], GAP_Y, 0.32, 0.29)

    # HV PMOS GATES: THE NARROW ONES CONTACTED ABOVE, MP2 ON A BAR ABOVE, MPHS AND MPHR TIED TO VDD, MPX JOINED TO
    # MPQ UNDER THE PMOS
    for st in (pa, pb):
        for k in range(1, len(st.items), 2):
            net, w = st.net(k), st.items[k][2]
            g0, g1 = gate_edges(st, k)
            if net == "VDD":
                poly(cell, g0, snap(T.PMOS_BOTTOM + w), g1, snap(TIE_Y + 0.15))
                poly_contact(cell, st.x[k], TIE_Y)
                cell.box(L.METAL1, st.x[k] - strap, TIE_Y, st.x[k] + strap, H)
            elif w <= 0.31:
                poly(cell, g0, snap(T.PMOS_BOTTOM + w), g1, snap(ABOVE_Y + 0.15))
                poly_contact(cell, st.x[k], ABOVE_Y)
    mp2 = [k for k in pa.gates("D") if pa.items[k][2] > 0.31]
    bar = snap(T.PMOS_BOTTOM + width("XMP2") + POLY_ENDCAP)
    poly(cell, gate_edges(pa, mp2[0])[0], bar, gate_edges(pa, mp2[-1])[1], snap(bar + 0.16))
    poly_contact(cell, pa.x[mp2[0]], D_Y)
    metal_pad(cell, pa.x[mp2[0]], D_Y, 0.30, 0.30)
    ends = [gate_edges(pb, k) for k in pb.gates("QB")]
    poly(cell, min(e[0] for e in ends), PBAR[0], max(e[1] for e in ends), PBAR[1])

    # PMOS SOURCES TO THE VDD RAIL, AND T UNDER THE PMOS
    for st in (pa, pb):
        for k in st.diffusions("VDD"):
            cell.box(L.METAL1, st.x[k] - strap, st.metal[k][1], st.x[k] + strap, H)
    t = pa.diffusions("T")
    for k in t:
        cell.box(L.METAL1, pa.x[k] - strap, T_ROW[0], pa.x[k] + strap, pa.metal[k][3])
    cell.box(L.METAL1, pa.x[t[0]] - strap, T_ROW[0], pa.x[t[-1]] + strap, T_ROW[1])

    # VSS: THE SOURCES OVER THE ZONE JOIN ON A LANE, WHICH REACHES THE RAIL THROUGH THE INNER DIFFUSIONS BESIDE
    # THE ZONE, WHERE THE SOURCES OF THE UPPER AND THE LOWER ROW MEET
    over = [(st, k) for st in (c, c2, n) for k in st.diffusions("VSS")]
    for st, k in over:
        cell.box(L.METAL1, st.x[k] - strap, LANE[0], st.x[k] + strap, st.metal[k][3])
    inner = m.diffusions("VSS")
    cell.box(L.METAL1, min(st.x[k] for st, k in over) - strap, LANE[0], m.x[inner[0]] + strap, LANE[1])
    for k in inner:
        cell.box(L.METAL1, m.x[k] - strap, 0, m.x[k] + strap, m.metal[k][3])

    # P1: THE DRAINS OF MN1 JOIN OVER THE INNER DIFFUSIONS
    p1 = m.diffusions("P1")
    cell.box(L.METAL1, m.x[p1[0]] - strap, STRAP[0], m.x[p1[-1]] + strap, STRAP[1])

    # PIN X: BESIDE THE DRAIN OF MPX, OVER A METAL1 TRACK, REACHING THE METAL2 TRACK WHERE X'S COLUMN LANDS
    drain = pb.diffusions("X")[0]
    cell.pin("X", L.METAL1, snap(x_access(pb) - 0.105), X_PIN[0], snap(pb.x[drain] + strap), X_PIN[1])

    # THE CONTACT ON THE INB POLY GETS METAL1 ENOUGH FOR M1.D
    metal_pad(cell, zone["inb_x"], INB_CONTACT_Y, 0.26, 0.35)


def landing(cell, t):
    """Metal1 under a terminal's Via1, large enough for M1.d: contacts above the narrow pMOS grow taller, nMOS
    drains contacted high reach down, those contacted low reach up, and pMOS drains reach down into the gap."""
    if t.kind == "above":
        metal_pad(cell, t.x, t.y, 0.26, 0.35)
    elif t.kind == "diff_n" and t.y > T.NMOS_TOP - 0.5:
        cell.box(L.METAL1, t.x - 0.115, 2.16, t.x + 0.115, t.y + 0.11)
    elif t.kind == "diff_n":
        cell.box(L.METAL1, t.x - 0.115, 1.76, t.x + 0.115, 2.18)
    elif t.kind == "diff_p":
        cell.box(L.METAL1, t.x - 0.08, T_ROW[0], t.x + 0.08, t.y)


def draw_routes(cell, terms, routes):
    """Via1 and Metal1 landing of every terminal, then each net's Metal2, Via2 and Metal3 as planned."""
    for net, plan in routes.items():
        mine = [t for t in terms if t.net == net]
        for t in mine:
            via1(cell, t.x, t.y, m1="h" if t.kind == "zone" else "v")
            landing(cell, t)
        boxes, vias, spans = shapes(mine, plan)
        for box in boxes:
            cell.box(L.METAL2, *box)
        # The column that lands on pin X is part of the pin, so the router may reach X on Metal2 from above.
        for t in (t for t in mine if t.kind == "pin"):
            cell.pin(net, L.METAL2, *next(b for b in boxes if b[0] < t.x < b[2] and b[1] < t.y < b[3]))
        for x, y in vias:
            via2(cell, x, y)
        for track, x0, x1 in spans:
            cell.box(L.METAL3, x0 - 0.145, track - 0.10, x1 + 0.145, track + 0.10)
