"""SG13G2 drawing helpers"""

import math
from dataclasses import dataclass, field

import gdstk

# Lengths are in um on the kit's 5 nm grid, rectangles are (x0, y0, x1, y1), and MOS gates run
# along y with their fingers side by side in x.

GRID = 0.005

# (GDS layer, datatype) of the drawing layers
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# datatypes of pin shapes and of port text on a metal
PIN = 2
TEXT = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
}

# rules of the kit (SG13G2 layout rules), um and um2
CONT = 0.16          # Cnt.a
CONT_SPACE = 0.18    # Cnt.b
ACTIV_CONT = 0.07    # Cnt.c
POLY_CONT = 0.07     # Cnt.d
CONT_GATE = 0.11     # Cnt.f
POLY_ACTIV = 0.07    # Gat.d
ENDCAP = 0.18        # Gat.c
M1_ENDCAP = 0.05     # M1.c1
PSD_PACTIV = 0.18    # pSD.c
PSD_GATE = 0.30      # pSD.i, and pSD.j for its space to an NFET gate
PSD_TIE = 0.03       # pSD.c1
NWELL_PACTIV = 0.31  # NW.c
NWELL_TIE = 0.24     # NW.e
VIA = 0.19           # V1.a, Vn.a
TOPVIA1 = 0.42       # TV1.a
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}
# narrowest contacted diffusion: Cont plus its Activ enclosure on both sides
CONTACTED = CONT + 2 * ACTIV_CONT


def snap(value):
    """Round a length in um to the 5 nm grid. Returns the rounded float."""
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1, datatype=None):
    """Draw a rectangle on a named layer of LAYERS.

    cell: gdstk.Cell; layer: a name of LAYERS; x0, y0, x1, y1: corners in um, in any order;
    datatype: overrides the layer's (PIN for a pin shape). Returns the (x0, y0, x1, y1) drawn, sorted.
    """
    number, kind = LAYERS[layer]
    if datatype is not None:
        kind = datatype
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    return (x0, y0, x1, y1)


def label(cell, metal, text, x, y, pin=None):
    """Put a port label on a metal: text on the metal's datatype 25.

    cell: gdstk.Cell; metal: a name of LAYERS, such as "Metal2"; text: the port's name; x, y: a point
    on the metal, in um; pin: an optional (x0, y0, x1, y1) also drawn on the metal's pin datatype 2.
    Returns the gdstk.Label.
    """
    number = LAYERS[metal][0]
    mark = gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=TEXT)
    cell.add(mark)
    if pin is not None:
        rect(cell, metal, *pin, datatype=PIN)
    return mark


def contact_count(length, size=CONT, space=CONT_SPACE, enclosure=ACTIV_CONT):
    """How many cuts of a size fit in a length with an enclosure at both ends. Returns an int (at least 1)."""
    return max(1, int(math.floor((length - 2 * enclosure + space) / (size + space) + 1e-6)))


def cuts(cell, layer, x0, y0, x1, y1, size=CONT, space=CONT_SPACE, enclosure=ACTIV_CONT):
    """Fill a rectangle with a centred array of square cuts (Cont, Via1, ...).

    cell: gdstk.Cell; layer: the cut's name in LAYERS; x0, y0, x1, y1: the rectangle to fill; size,
    space: the cut and its spacing; enclosure: the least margin to the rectangle's edge.
    Returns the list of cut rectangles.
    """
    nx = contact_count(x1 - x0, size, space, enclosure)
    ny = contact_count(y1 - y0, size, space, enclosure)
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    left = snap((x0 + x1 - span_x) / 2)
    bottom = snap((y0 + y1 - span_y) / 2)
    drawn = []
    for i in range(nx):
        for j in range(ny):
            cx = left + i * (size + space)
            cy = bottom + j * (size + space)
            drawn.append(rect(cell, layer, cx, cy, cx + size, cy + size))
    return drawn


@dataclass
class Mos:
    """A drawn MOS transistor.

    kind: "nmos" or "pmos"; w, l: per finger, um; nf: fingers.
    gates: a poly rectangle per finger, left to right; gate_x: their centres in x.
    sd: a Metal1 rectangle per diffusion, left to right (nf + 1 of them), 0.16 um wide over its
    contacts, as long as the channel is wide (or the pad, with 0.05 um end caps); None where
    mos(contacts=...) left a diffusion bare.
    source, drain: sd[0::2] and sd[1::2]; channel: the Activ strip (x0, y0, x1, y1).
    active: the bounding box of all Activ drawn, pads included; implant: the pSD drawn, or None;
    well: the NWell drawn, or None.
    """

    kind: str
    w: float
    l: float
    nf: int
    gates: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    sd: list = field(default_factory=list)
    channel: tuple = None
    active: tuple = None
    implant: tuple = None
    well: tuple = None

    @property
    def source(self):
        """The Metal1 of the even diffusions, sd[0::2]. Returns a list of rectangles."""
        return self.sd[0::2]

    @property
    def drain(self):
        """The Metal1 of the odd diffusions, sd[1::2]. Returns a list of rectangles."""
        return self.sd[1::2]


def mos(cell, kind, x, y, w, l, nf=1, pad="center", ext_bottom=ENDCAP, ext_top=ENDCAP,
        gap=CONT_GATE, implant=True, well=True, contacts=None, bare=0.18):
    """Draw an NMOS or PMOS with its source/drain contacts and Metal1 on them.

    cell: gdstk.Cell; kind: "nmos" or "pmos"; x, y: lower left corner of the channel's Activ strip;
    w, l: width and length per finger, um; nf: fingers, sharing their diffusions;
    pad: for w under 0.30 um, where the 0.30 um contact pads sit against the strip: "center", "bottom"
    (flush with the strip's bottom edge) or "top"; ext_bottom, ext_top: poly beyond the strip, at
    least 0.18; gap: contact to gate spacing, at least 0.11 (a pad keeps 0.07 to the poly instead);
    implant: a PMOS gets its pSD; well: a PMOS gets its NWell (turn both off to draw them as one
    region for many devices); contacts: which diffusions get contacts and Metal1, a list of nf + 1
    booleans (default all), so that a diffusion shared only between two fingers can stay uncontacted;
    bare: the length of such an uncontacted inner diffusion, at least 0.18 (Gat.b).
    Returns a Mos with the gates, the source/drain Metal1 and the outlines.
    """
    assert kind in ("nmos", "pmos")
    assert ext_bottom >= ENDCAP - 1e-9 and ext_top >= ENDCAP - 1e-9
    if contacts is None:
        contacts = [True] * (nf + 1)
    narrow = w < CONTACTED - 1e-9
    if narrow:
        if pad == "bottom":
            pad_y = (y, y + CONTACTED)
        elif pad == "top":
            pad_y = (y + w - CONTACTED, y + w)
        else:
            pad_y = (y + w / 2 - CONTACTED / 2, y + w / 2 + CONTACTED / 2)
        pad_y = (snap(pad_y[0]), snap(pad_y[1]))
        # a contacted pad is CONTACTED wide in x and keeps POLY_ACTIV from the gates
        end = CONTACTED + POLY_ACTIV
        inner = POLY_ACTIV + CONTACTED + POLY_ACTIV
    else:
        pad_y = (y, y + w)
        end = ACTIV_CONT + CONT + gap
        inner = gap + CONT + gap

    device = Mos(kind=kind, w=w, l=l, nf=nf)
    # x of each diffusion region's left and right edge
    regions = []
    cursor = x
    for index in range(nf + 1):
        first = index == 0
        last = index == nf
        if first or last:
            length = end if contacts[index] else max(0.23, ACTIV_CONT + CONT + gap)
        else:
            length = inner if contacts[index] else bare
        regions.append((snap(cursor), snap(cursor + length)))
        cursor += length
        if not last:
            gate = (snap(cursor), snap(y - ext_bottom), snap(cursor + l), snap(y + w + ext_top))
            device.gates.append(rect(cell, "GatPoly", *gate))
            device.gate_x.append(snap(cursor + l / 2))
            cursor += l
    x1 = snap(cursor)
    device.channel = rect(cell, "Activ", x, y, x1, y + w)
    lows, highs = [y], [y + w]

    for index, (left, right) in enumerate(regions):
        if not contacts[index]:
            device.sd.append(None)
            continue
        if narrow:
            first = index == 0
            last = index == nf
            if first:
                pad_x = (left, left + CONTACTED)
            elif last:
                pad_x = (right - CONTACTED, right)
            else:
                pad_x = (left + POLY_ACTIV, left + POLY_ACTIV + CONTACTED)
            rect(cell, "Activ", pad_x[0], pad_y[0], pad_x[1], pad_y[1])
            lows.append(pad_y[0])
            highs.append(pad_y[1])
            centre = (pad_x[0] + pad_x[1]) / 2
        else:
            first = index == 0
            last = index == nf
            if first:
                centre = right - gap - CONT / 2
            elif last:
                centre = left + gap + CONT / 2
            else:
                centre = (left + right) / 2
        cx0 = snap(centre - CONT / 2)
        drawn = cuts(cell, "Cont", cx0, pad_y[0], cx0 + CONT, pad_y[1])
        top = max(c[3] for c in drawn) + M1_ENDCAP
        bottom = min(c[1] for c in drawn) - M1_ENDCAP
        if not narrow:
            top, bottom = max(top, y + w), min(bottom, y)
        device.sd.append(rect(cell, "Metal1", cx0, bottom, cx0 + CONT, top))

    device.active = (x, snap(min(lows)), x1, snap(max(highs)))
    if kind == "pmos":
        ax0, ay0, ax1, ay1 = device.active
        if implant:
            device.implant = rect(cell, "pSD", ax0 - PSD_PACTIV, min(ay0 - PSD_PACTIV, y - PSD_GATE),
                                  ax1 + PSD_PACTIV, max(ay1 + PSD_PACTIV, y + w + PSD_GATE))
        if well:
            device.well = rect(cell, "NWell", ax0 - NWELL_PACTIV, ay0 - NWELL_PACTIV,
                               ax1 + NWELL_PACTIV, ay1 + NWELL_PACTIV)
    return device


def nmos(cell, x, y, w, l, nf=1, **options):
    """Draw an NMOS; the same arguments and result as mos() without kind. Returns a Mos."""
    return mos(cell, "nmos", x, y, w, l, nf, **options)


def pmos(cell, x, y, w, l, nf=1, **options):
    """Draw a PMOS with its pSD and NWell; the same arguments and result as mos() without kind. Returns a Mos."""
    return mos(cell, "pmos", x, y, w, l, nf, **options)


def gate_contact(cell, x, y, along="x"):
    """Draw a contact on poly: a 0.30 um poly landing, one Cont and Metal1 on it.

    cell: gdstk.Cell; x, y: the contact's centre; along: "x" or "y", the direction of the Metal1's
    0.05 um end caps. Keep the Cont 0.14 um from Activ (Cnt.e) and the landing 0.07 um (Gat.d).
    Returns a dict with the "poly", "cont" and "m1" rectangles.
    """
    half = CONT / 2
    poly = rect(cell, "GatPoly", x - half - POLY_CONT, y - half - POLY_CONT, x + half + POLY_CONT, y + half + POLY_CONT)
    cont = rect(cell, "Cont", x - half, y - half, x + half, y + half)
    if along == "x":
        m1 = rect(cell, "Metal1", x - half - M1_ENDCAP, y - half, x + half + M1_ENDCAP, y + half)
    else:
        m1 = rect(cell, "Metal1", x - half, y - half - M1_ENDCAP, x + half, y + half + M1_ENDCAP)
    return {"poly": poly, "cont": cont, "m1": m1}


def _tie(cell, x0, y0, x1, y1, metal):
    active = rect(cell, "Activ", x0, y0, x1, y1)
    drawn = cuts(cell, "Cont", x0, y0, x1, y1)
    m1 = None
    if metal:
        left = min(c[0] for c in drawn)
        right = max(c[2] for c in drawn)
        bottom = min(c[1] for c in drawn)
        top = max(c[3] for c in drawn)
        if right - left >= top - bottom:
            m1 = rect(cell, "Metal1", left - M1_ENDCAP, bottom, right + M1_ENDCAP, top)
        else:
            m1 = rect(cell, "Metal1", left, bottom - M1_ENDCAP, right, top + M1_ENDCAP)
    return active, m1


def ptap(cell, x0, y0, x1, y1, metal=True):
    """Draw a substrate tie: P+ Activ with contacts, its pSD and Metal1 over the contacts.

    cell: gdstk.Cell; x0, y0, x1, y1: the tie's Activ, at least 0.30 um across; metal: draw the
    Metal1. The pSD grows 0.03 um around the Activ (pSD.c1) and must reach 0.25 um2 (pSD.k),
    so a tie of 0.30 um needs a length of 0.64 um or more. Keep it 0.18 um from N+ Activ (pSD.d),
    0.30 um from an NFET gate (pSD.j) and 0.24 um from NWell (NW.f).
    Returns a dict with the "active", "psd" and "m1" rectangles.
    """
    active, m1 = _tie(cell, x0, y0, x1, y1, metal)
    psd = rect(cell, "pSD", x0 - PSD_TIE, y0 - PSD_TIE, x1 + PSD_TIE, y1 + PSD_TIE)
    return {"active": active, "psd": psd, "m1": m1}


def ntap(cell, x0, y0, x1, y1, metal=True, well=True):
    """Draw an n-well tie: N+ Activ with contacts, NWell around it and Metal1 over the contacts.

    cell: gdstk.Cell; x0, y0, x1, y1: the tie's Activ, at least 0.30 um across; metal: draw the
    Metal1; well: draw NWell 0.24 um around the Activ (NW.e; turn off when a larger NWell covers it).
    Keep it 0.03 um from pSD (pSD.d1). Returns a dict with the "active", "nwell" and "m1" rectangles.
    """
    active, m1 = _tie(cell, x0, y0, x1, y1, metal)
    nwell = None
    if well:
        nwell = rect(cell, "NWell", x0 - NWELL_TIE, y0 - NWELL_TIE, x1 + NWELL_TIE, y1 + NWELL_TIE)
    return {"active": active, "nwell": nwell, "m1": m1}


# cut size, spacing, lower metal enclosure and upper metal enclosure of each via
_VIA_RULES = {
    "Via1": (VIA, 0.22, 0.05, 0.05),
    "Via2": (VIA, 0.22, 0.05, 0.05),
    "Via3": (VIA, 0.22, 0.05, 0.05),
    "Via4": (VIA, 0.22, 0.05, 0.05),
    "TopVia1": (TOPVIA1, 0.42, 0.10, 0.42),
}
_MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal1": 1.64}


def via_stack(cell, x, y, bottom="Metal1", top="Metal2", nx=1, ny=1, pads=True):
    """Draw a stack of vias from one metal up to another, centred on a point.

    cell: gdstk.Cell; x, y: the centre; bottom, top: names in METALS ("Metal1" to "TopMetal1"), bottom
    below top; nx, ny: cuts per level in x and y; pads: draw each metal's landing (the enclosures of
    V1.c1, Vn.c1, TV1.c and TV1.d on all sides, and the metal's least width). The bottom and top
    landings keep their small size, since the wires they join give the area; the metals in between
    are grown to their least area (M2.d to M5.d), as nothing else joins them.
    Returns a dict from layer name to rectangle: the landing of every metal, and of each via level
    the bounding box of its cuts.
    """
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    assert len(levels) >= 2, "top must be above bottom"
    drawn = {}
    landing = {}
    for lower, upper in zip(levels, levels[1:]):
        via = VIAS[(lower, upper)]
        size, space, below, above = _VIA_RULES[via]
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        x0 = snap(x - span_x / 2)
        y0 = snap(y - span_y / 2)
        for i in range(nx):
            for j in range(ny):
                cx = x0 + i * (size + space)
                cy = y0 + j * (size + space)
                rect(cell, via, cx, cy, cx + size, cy + size)
        drawn[via] = (x0, y0, snap(x0 + span_x), snap(y0 + span_y))
        for metal, margin in ((lower, below), (upper, above)):
            half_x = max(span_x / 2 + margin, _MIN_WIDTH[metal] / 2)
            half_y = max(span_y / 2 + margin, _MIN_WIDTH[metal] / 2)
            old = landing.get(metal, (0, 0))
            landing[metal] = (max(old[0], half_x), max(old[1], half_y))
    if pads:
        for metal in levels:
            half_x, half_y = landing[metal]
            if metal not in (bottom, top) and metal in MIN_AREA:
                need = MIN_AREA[metal] + 0.005
                while (2 * half_x) * (2 * half_y) < need:
                    half_x += GRID
                    half_y += GRID
            half_x = math.ceil(half_x / GRID - 1e-6) * GRID
            half_y = math.ceil(half_y / GRID - 1e-6) * GRID
            drawn[metal] = rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)
    return drawn


def cmim(cell, x, y, w, l):
    """Draw the kit's MIM capacitor cap_cmim as its PCell (cmim_code.py) draws it.

    cell: gdstk.Cell; x, y: lower left corner of the MIM layer; w, l: the MIM's width and length, um,
    at least 1.14 (MIM.a). The Metal5 bottom plate grows 0.6 um around the MIM, Vmim cuts of
    0.42 um at 0.84 um pitch fill it with 0.36 um margin, and TopMetal1 covers them by 0.42 um. Under
    2.40 um a side has one cut and its TopMetal1 is narrower than TM1.a (1.64 um): use 2.40 um or more.
    Returns a dict with "mim", "plus" (TopMetal1, the top plate) and "minus" (Metal5, the bottom plate).
    """
    over = 0.36      # Mim_d
    pitch_gap = 0.84
    size = 0.42      # TV1_a
    top_over = 0.42  # TV1_d
    bottom_over = 0.6  # Mim_c

    def grid_fix(value):
        return math.floor(value / GRID + 0.001) * GRID

    def count(length):
        return int(math.floor((length - 2 * over + pitch_gap) / (size + pitch_gap) + 0.001))

    nx, ny = count(w), count(l)
    xoffset = grid_fix((w - (nx * (size + pitch_gap) - pitch_gap + 2 * over)) / 2)
    yoffset = grid_fix((l - (ny * (size + pitch_gap) - pitch_gap + 2 * over)) / 2)
    cy = over + yoffset
    while cy + size + over <= l + 0.001:
        cx = over + xoffset
        while cx + size + over <= w + 0.001:
            rect(cell, "Vmim", x + cx, y + cy, x + cx + size, y + cy + size)
            cx += size + pitch_gap
        cy += size + pitch_gap
    top_x1 = cx + top_over - pitch_gap
    top_y1 = cy + top_over - pitch_gap
    low = over - top_over
    mim = rect(cell, "MIM", x, y, x + w, y + l)
    minus = rect(cell, "Metal5", x - bottom_over, y - bottom_over, x + w + bottom_over, y + l + bottom_over)
    plus = rect(cell, "TopMetal1", x + low + xoffset, y + low + yoffset, x + top_x1, y + top_y1)
    return {"mim": mim, "plus": plus, "minus": minus}


def bbox(cell, layer=None):
    """Bounding box of a cell's polygons, of one named layer or of all. Returns (x0, y0, x1, y1) or None."""
    boxes = []
    for polygon in cell.get_polygons():
        if layer is not None and (polygon.layer, polygon.datatype) != LAYERS[layer]:
            continue
        (a, b), (c, d) = polygon.bounding_box()
        boxes.append((a, b, c, d))
    if not boxes:
        return None
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def new_library():
    """A gdstk.Library in um with a 1 nm database unit. Returns it."""
    return gdstk.Library(unit=1e-6, precision=1e-9)
