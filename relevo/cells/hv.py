from .. import layers as L
from .. import template as T
from ..draw import CONT, CONT_POLY_TO_ACTIV, GATE_TO_ACTIV, M1_SPACE, Cell, Stack, snap
from ..schematic import read

H = T.ROW_HEIGHT
GATE_BAR = (2.33, 2.63)      # poly joining the inverter's gates, and the A contact on it
OUTPUT_BAR = (2.83, 3.05)    # Metal1 joining the inverter's drains across the gap
TIE_CONTACT = {True: 2.10, False: 3.0}   # y of the diode's gate contact in HVTIEHI and HVTIELO


def device(devices, model):
    found = [one for one in devices if one.model == model]
    if len(found) != 1:
        raise ValueError(f"expected one {model}, found {len(found)}")
    return found[0]


def fingers(devices, name):
    """The one sg13_hv_nmos and one sg13_hv_pmos of a stage, of equal finger count and L, fitting their bands."""
    nmos, pmos = device(devices, "sg13_hv_nmos"), device(devices, "sg13_hv_pmos")
    if nmos.ng != pmos.ng or nmos.l != T.HV_L or pmos.l != T.HV_L:
        raise ValueError(f"{name}: {nmos.name} and {pmos.name} must have equal fingers of L = {T.HV_L}")
    if nmos.finger > round(T.NMOS_TOP - T.NMOS_BOTTOM, 3) or pmos.finger > round(T.PMOS_TOP - T.PMOS_BOTTOM, 3):
        raise ValueError(f"{name}: a finger is wider than its band")
    return nmos, pmos


def source_drain(supply, output, count):
    """Diffusion nets of count gates side by side, sources on both ends."""
    return [supply if k % 2 == 0 else output for k in range(count + 1)]


def stacks(cell, low_items, high_items):
    x0 = T.ACTIVE_SIDE_MARGIN
    low = Stack(cell, low_items, x0, T.NMOS_BOTTOM, T.HV_L)
    high = Stack(cell, high_items, x0, T.PMOS_TOP, T.HV_L, up=False)
    assert low.x == high.x
    return low, high


def gate_poly(cell, low, high, n):
    """Poly of gate n across the gap between the bands."""
    x = low.x[n]
    cell.box(L.GATPOLY, x - T.HV_L / 2, low.span[n][1], x + T.HV_L / 2, high.span[n][0])


def rails(cell, low, high):
    for n in low.diffusions("VSS"):
        cell.wire(L.METAL1, [(low.x[n], 0), (low.x[n], low.metal[n][3])], 0.16)
    for n in high.diffusions("VDD"):
        cell.wire(L.METAL1, [(high.x[n], high.metal[n][1]), (high.x[n], H)], 0.16)


def strap(low, high, n):
    """Metal1 from the nMOS contacts of diffusion n to its pMOS contacts."""
    x = low.x[n]
    return (x - 0.08, low.metal[n][1], x + 0.08, high.metal[n][3])


def interleave(nets, gate, width):
    """Stack items of diffusions on nets with a gate of one width between each two."""
    items = []
    for k, net in enumerate(nets):
        items.append(("d", net))
        if k < len(nets) - 1:
            items.append(("g", gate, width))
    return items


def hvinv(schematic, name="HVINV_X1", sites=3):
    _, devices = read(schematic, name)
    nmos, pmos = fingers(devices, name)
    count = nmos.ng
    if T.NMOS_BOTTOM + nmos.finger > GATE_BAR[0] - GATE_TO_ACTIV + 1e-9:
        raise ValueError(f"{name}: nMOS fingers of {nmos.finger} um leave no room for the gate bar at "
                         f"y = {GATE_BAR[0]} um")
    cell = Cell(name, sites)
    cell.frame()

    # DEVICES
    low, high = stacks(cell, interleave(source_drain("VSS", "Y", count), "A", nmos.finger),
                       interleave(source_drain("VDD", "Y", count), "A", pmos.finger))
    gates = low.gates("A")
    for n in gates:
        gate_poly(cell, low, high, n)
    if count > 1:
        cell.box(L.GATPOLY, low.x[gates[0]] - T.HV_L / 2, GATE_BAR[0], low.x[gates[-1]] + T.HV_L / 2, GATE_BAR[1])

    # SUPPLIES
    rails(cell, low, high)

    # OUTPUT
    drains = low.diffusions("Y")
    for n in drains:
        cell.pin("Y", L.METAL1, *strap(low, high, n))
    last = low.x[drains[-1]] + 0.08
    if count == 1:
        cell.pin("Y", L.METAL1, 0.80, OUTPUT_BAR[0], last, 3.24)
    else:
        # The bar reaches at least the Metal2 track right of the first drain, which two fingers alone would miss
        first = low.x[drains[0]]
        track = (int(first / T.M2_PITCH) + 1) * T.M2_PITCH
        cell.pin("Y", L.METAL1, first - 0.08, OUTPUT_BAR[0], max(last, snap(track + 0.12)), OUTPUT_BAR[1])

    # INPUT
    cell.gate_contact(low.x[gates[0]], sum(GATE_BAR) / 2)
    cell.pin("A", L.METAL1, 0.33, 2.31, 0.84, 2.65)
    return cell.finish()


def hvbuf(schematic, name="HVBUF_X2", sites=7):
    """An inverter stage on the left drives the output fingers on the right. AN crosses over the gap to a
    contact on the first output gate, above the pins of A and X."""
    _, devices = read(schematic, name)
    n_in, p_in = fingers([one for one in devices if one.gate == "A"], name)
    n_out, p_out = fingers([one for one in devices if one.gate == "AN"], name)
    if n_in.ng != 1 or n_in.drain != "AN" or n_out.drain != "X":
        raise ValueError(f"{name}: expected one input finger driving AN and output fingers on X")
    count = n_out.ng
    cell = Cell(name, sites)
    cell.frame()

    # DEVICES
    def row(supply, first, rest):
        return [("d", "AN"), ("g", "A", first)] + interleave(source_drain(supply, "X", count), "AN", rest)

    low, high = stacks(cell, row("VSS", n_in.finger, n_out.finger), row("VDD", p_in.finger, p_out.finger))
    for n in range(1, len(low.items), 2):
        gate_poly(cell, low, high, n)
    outputs = low.gates("AN")
    cell.box(L.GATPOLY, low.x[outputs[0]] - T.HV_L / 2, 2.85, low.x[outputs[-1]] + T.HV_L / 2, 3.15)

    # SUPPLIES
    rails(cell, low, high)

    # AN
    cell.box(L.METAL1, *strap(low, high, 0))
    cell.gate_contact(low.x[outputs[0]], 3.0)
    cell.wire(L.METAL1, [(low.x[0], 3.0), (low.x[outputs[0]], 3.0)], 0.16)

    # OUTPUT
    # X runs right from its first drain to the track before the last source, and A from beside the AN strap up
    # to X, so each holds two Metal2 tracks.
    drains = low.diffusions("X")
    for n in drains:
        cell.pin("X", L.METAL1, *strap(low, high, n))
    first = low.x[drains[0]]
    below = snap(int(first / T.M2_PITCH) * T.M2_PITCH)
    end = snap(low.x[-1] - 0.08 - M1_SPACE)
    x_left = min(below - 0.12, first - 0.08)
    cell.pin("X", L.METAL1, x_left, 2.31, max(end, first + 0.08), 2.65)

    # INPUT
    cell.gate_contact(low.x[1], 2.48)
    cell.pin("A", L.METAL1, snap(low.x[0] + 0.08 + M1_SPACE), 2.31, snap(x_left - M1_SPACE), 2.65)
    return cell.finish()


def hvtie(schematic, high, name=None):
    """A tie cell. A diode-connected device holds the output device's gate at its own rail: HVTIEHI's nMOS
    diode keeps the pMOS on, HVTIELO's pMOS diode keeps the nMOS on."""
    name = name or ("HVTIEHI" if high else "HVTIELO")
    output = "L_HI" if high else "L_LO"
    ports, devices = read(schematic, name)
    nmos, pmos = fingers(devices, name)
    diode, driver = (nmos, pmos) if high else (pmos, nmos)
    inner = diode.drain
    if diode.gate != inner or driver.gate != inner or driver.drain != output or nmos.ng != 1:
        raise ValueError(f"{name}: expected a diode on {inner} gating the one {output} finger")
    if inner in ports or inner in ("VDD", "VSS"):
        raise ValueError(f"{name}: the diode's node {inner} is a port, so a gate would sit on it")

    # The diode's gate contact stands in the gap, clear of its active by the contact-to-active rule
    contact = TIE_CONTACT[high]
    edge = T.NMOS_BOTTOM + diode.finger if high else T.PMOS_TOP - diode.finger
    if abs(contact - edge) < CONT / 2 + CONT_POLY_TO_ACTIV - 1e-9:
        raise ValueError(f"{name}: a diode finger of {diode.finger} um reaches the gate contact at y = {contact} um")
    cell = Cell(name, 3)
    cell.frame()

    # DEVICES
    low_out, high_out = (inner, output) if high else (output, inner)
    low, high_stack = stacks(cell, [("d", "VSS"), ("g", inner, nmos.finger), ("d", low_out)],
                             [("d", "VDD"), ("g", inner, pmos.finger), ("d", high_out)])
    gate_poly(cell, low, high_stack, 1)
    rails(cell, low, high_stack)
    gate_x, drain_x = low.x[1], low.x[2]

    # DIODE TO THE GATE, OUTPUT PIN ON THE OTHER SIDE OF THE GAP
    if high:
        cell.box(L.METAL1, drain_x - 0.08, low.metal[2][1], drain_x + 0.08, contact + 0.08)
        cell.gate_contact(gate_x, contact)
        cell.wire(L.METAL1, [(gate_x, contact), (drain_x, contact)], 0.16)
        cell.pin(output, L.METAL1, drain_x - 0.08, 2.83, drain_x + 0.08, high_stack.metal[2][3])
        cell.pin(output, L.METAL1, 0.80, 2.83, drain_x + 0.08, 3.24)
    else:
        cell.box(L.METAL1, drain_x - 0.08, contact - 0.08, drain_x + 0.08, high_stack.metal[2][3])
        cell.gate_contact(gate_x, contact)
        cell.wire(L.METAL1, [(gate_x, contact), (drain_x, contact)], 0.16)
        cell.pin(output, L.METAL1, drain_x - 0.08, low.metal[2][1], drain_x + 0.08, 2.65)
        cell.pin(output, L.METAL1, 0.80, 2.31, drain_x + 0.08, 2.65)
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
