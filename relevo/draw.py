import klayout.db as db

from . import layers as L
from . import template as T

DBU = 0.001

# RULE VALUES USED BY THE DRAWING
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
POLY_ENDCAP = 0.18
POLY_PAD = 0.30            # poly around a gate contact
CONT_POLY_TO_ACTIV = 0.14
GATE_TO_ACTIV = 0.07      # Gat.d
M1_ENDCAP = 0.05
M1_WIDTH = 0.16
M1_SPACE = 0.18
M1_WIDE_SPACE = 0.22
VIA = 0.19
M2_WIDTH = 0.20
M2_SPACE = 0.21


def nm(value):
    return int(round(value / DBU))


def snap(value):
    """Round to the 5 nm drawing grid."""
    return round(round(value / 0.005) * 0.005, 3)


class Cell:
    """One cell in its own layout, drawn in um with the VSS edge at y = 0."""

    def __init__(self, name, sites):
        self.name, self.sites = name, sites
        self.width = round(sites * T.SITE_WIDTH, 3)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.pins = {}          # name -> [(layer, box in um)]
        self.supplies = set()

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        shape = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def region(self, layer):
        return db.Region(self.top.shapes(self.layout.layer(*layer)))

    def replace(self, layer, region):
        shapes = self.top.shapes(self.layout.layer(*layer))
        shapes.clear()
        shapes.insert(region.merged())

    # FRAME
    def frame(self, zone=None):
        """Rails, wells, implants, ThickGateOx, DigiBnd and boundary. zone = (x0, x1) cuts the VDDL hole."""
        w, h = self.width, T.ROW_HEIGHT
        half = T.RAIL_WIDTH / 2
        self.pin("VSS", L.METAL1, 0, -half, w, half)
        self.pin("VDD", L.METAL1, 0, h - half, w, h + half)
        self.supplies |= {"VDD", "VSS"}
        self.box(L.NWELL, -T.NWELL_OVERHANG, T.NWELL_EDGE, w + T.NWELL_OVERHANG, h + T.NWELL_OVERHANG)
        self.box(L.PSD, -T.PSD_OVERHANG, T.PSD_BOTTOM, w + T.PSD_OVERHANG, T.PSD_TOP)
        oxide = db.Region(db.Box(nm(-T.TGO_OVERHANG), nm(-T.TGO_OVERHANG), nm(w + T.TGO_OVERHANG), nm(h + T.TGO_OVERHANG)))
        if zone:
            x0, x1 = zone
            assert x0 >= T.ZONE_SIDE_MARGIN - 1e-9 and x1 <= w - T.ZONE_SIDE_MARGIN + 1e-9, "VDDL hole too near a side edge"
            oxide -= db.Region(db.Box(nm(x0), nm(T.ZONE_BOTTOM), nm(x1), nm(T.ZONE_TOP)))
        self.top.shapes(self.layout.layer(*L.THICKGATEOX)).insert(oxide)
        self.box(L.DIGIBND, 0, -T.DIGIBND_OVERHANG, w, h + T.DIGIBND_OVERHANG)
        self.box(L.PRBOUNDARY, 0, 0, w, h)

    # CONTACTS AND VIAS
    def contacts(self, x, y0, y1, fixed=None):
        """A column of contacts centred on x, spread over y0..y1, with Metal1 over them. Returns the Metal1 box."""
        span = y1 - y0
        pitch = CONT + CONT_SPACE
        least = 2 * CONT_IN_ACTIV + CONT
        if span < least - 1e-9:
            raise ValueError(f"contact column at x = {x:g} over {y0:g}..{y1:g} has no room for one contact")
        room = int((span - least) / pitch + 1e-9) + 1
        if fixed is not None and not 1 <= fixed <= room:
            raise ValueError(f"contact column at x = {x:g} over {y0:g}..{y1:g} holds 1 to {room} contacts, not {fixed}")
        count = fixed or room
        used = CONT + (count - 1) * pitch
        start = snap(y0 + (span - used) / 2)
        for n in range(count):
            y = snap(start + n * pitch)
            self.box(L.CONT, x - CONT / 2, y, x + CONT / 2, y + CONT)
        metal = (x - M1_WIDTH / 2, snap(start - M1_ENDCAP), x + M1_WIDTH / 2, snap(start + used + M1_ENDCAP))
        self.box(L.METAL1, *metal)
        return metal

    def thin_contact(self, x, y, upright=False):
        """One contact on a thin-oxide diffusion, with Metal1 that ends on its sides, or above and below it if
        upright. Returns the Metal1 box."""
        self.box(L.CONT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        long, short = CONT / 2 + M1_ENDCAP, M1_WIDTH / 2
        if upright:
            long, short = short, long
        metal = (snap(x - long), snap(y - short), snap(x + long), snap(y + short))
        self.box(L.METAL1, *metal)
        return metal

    def gate_contact(self, x, y):
        """Contact on poly centred on (x, y), with its poly pad and a Metal1 pad."""
        pad = POLY_PAD / 2
        self.box(L.GATPOLY, x - pad, y - pad, x + pad, y + pad)
        self.box(L.CONT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        half = CONT / 2 + M1_ENDCAP
        self.box(L.METAL1, x - half, y - half, x + half, y + half)

    # WIRES AND PINS
    def wire(self, layer, points, width):
        """A Manhattan path through points, each segment a box of the given width with square ends."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def pin(self, name, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(L.PIN_OF[layer], x0, y0, x1, y1)
        text = db.Text(name, db.Trans(db.Vector(nm((x0 + x1) / 2), nm((y0 + y1) / 2))))
        self.top.shapes(self.layout.layer(*L.TEXT_OF[layer])).insert(text)
        self.pins.setdefault(name, []).append((layer, (x0, y0, x1, y1)))

    def finish(self):
        for layer in (L.METAL1, L.METAL2, L.METAL3, L.GATPOLY, L.ACTIV, L.PSD, L.NWELL):
            self.replace(layer, self.region(layer))
        return self

    def write(self, path):
        self.layout.write(str(path))


class Stack:
    """A row of transistors with shared diffusion, left to right, each gate a vertical poly line.

    items alternate ("d", net) for a contacted diffusion column and ("g", net, width) or ("g", net, width,
    length) for a gate, starting and ending with a diffusion. x0 is the left edge of the active, base the y of
    the band edge that every gate starts from, and up tells which way the gates grow. length is that of gates
    that give none. thin draws one contact a diffusion with the DigiBnd enclosure, for the 0.26 um sg13_lv
    fingers. reach maps a diffusion's index to the y range that its contacts may use. self.x holds the x of
    every item.
    """

    def __init__(self, cell, items, x0, base, length, up=True, thin=False, reach=None, upright=()):
        if kinds := sorted({item[0] for item in items} - {"d", "g"}):
            raise ValueError(f"a stack alternates diffusions (d) and gates (g), and holds no items of kind {kinds}")
        if len(items) < 3:
            raise ValueError(f"a stack alternates diffusions and gates and holds a gate, not just {len(items)} items")
        if items[0][0] != "d" or items[-1][0] != "d" or any(a[0] == b[0] for a, b in zip(items, items[1:])):
            raise ValueError("a stack alternates diffusions and gates and ends on diffusions")
        self.cell, self.items = cell, items
        self.lengths = {n: (items[n][3] if len(items[n]) > 3 else length) for n in range(1, len(items), 2)}
        x = [snap(x0 + CONT_IN_ACTIV + CONT / 2)]
        for n in range(1, len(items)):
            gate = n if n % 2 else n - 1
            x.append(snap(x[-1] + CONT / 2 + CONT_TO_GATE + self.lengths[gate] / 2))
        self.x = x
        self.x0, self.x1 = x0, snap(self.x[-1] + CONT / 2 + CONT_IN_ACTIV)
        edge = CONT / 2 + CONT_IN_ACTIV

        def span(width):
            return (base, snap(base + width)) if up else (snap(base - width), base)

        # Where a wider gate shares a diffusion with a narrower one, its active stops short of the narrower
        # gate's end cap by Gat.d, and the contacts stay where both actives overlap.
        stepped = CONT / 2 + CONT_TO_GATE - GATE_TO_ACTIV
        self.span, self.metal = {}, {}
        for n in range(1, len(items), 2):
            y0, y1 = span(items[n][2])
            half = self.lengths[n] / 2
            left = stepped if n >= 3 and items[n - 2][2] < items[n][2] else edge
            right = stepped if n + 2 < len(items) and items[n + 2][2] < items[n][2] else edge
            cell.box(L.ACTIV, self.x[n - 1] - left, y0, self.x[n + 1] + right, y1)
            cell.box(L.GATPOLY, self.x[n] - half, y0 - POLY_ENDCAP, self.x[n] + half, y1 + POLY_ENDCAP)
            self.span[n] = (y0, y1)
        for n in range(0, len(items), 2):
            widths = [items[m][2] for m in (n - 1, n + 1) if 0 <= m < len(items)]
            self.span[n] = span(max(widths))
            y0, y1 = span(min(widths))
            if thin:
                self.metal[n] = cell.thin_contact(self.x[n], snap((y0 + y1) / 2), upright=n in upright)
                continue
            if n in (reach or {}):
                y0, y1 = max(y0, reach[n][0]), min(y1, reach[n][1])
            self.metal[n] = cell.contacts(self.x[n], y0, y1)

    def net(self, n):
        return self.items[n][1]

    def gates(self, net):
        """Indices of the gates on net."""
        return [n for n in range(1, len(self.items), 2) if self.items[n][1] == net]

    def diffusions(self, net):
        return [n for n in range(0, len(self.items), 2) if self.items[n][1] == net]
