"""weyrbl bitcell layout"""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from layout import devices as d
else:
    from . import devices as d

import gdstk

NAME = "weyrbl_bitcell"
PORTS = ["WL", "RWL", "RWLB", "BL", "BLB", "RBL", "VDD", "VSS"]

L = 0.13
W_PD = 0.30     # xpdl, xpdr
W_PG = 0.20     # xpgl, xpgr
W_PU = 0.15     # xpul, xpur
W_READ = 0.30   # xra, xrn
W_HOLD = 0.15   # xrpw, xrpq
GAP = 0.14      # contact to gate, as a 0.30 um pad keeps, so that NMOS and PMOS contacts line up

X0 = 0.105      # half the Activ space at the left edge
RAIL = 0.26     # Metal1 rails, centred on the edges
TAP = 0.30      # tie Activ, centred on the edges
TRACK = 0.16    # Metal1 tracks in the gap
M1_SPACE = 0.18
PAD = 0.145     # half a Via1 landing
# gate contacts and Via1 of WL and RWL: their Metal1 keeps M1_SPACE from the rail
Y_VIA = RAIL / 2 + M1_SPACE + PAD
YA = round(Y_VIA + PAD + M1_SPACE, 3)   # bottom of the NMOS row
Y_QB = round(YA + 0.30 + M1_SPACE + TRACK / 2, 3)   # lower track of the gap
Y_Q = round(Y_QB + 0.48, 3)                         # upper track, far enough for the poly landings
# bottom of the PMOS row: the pads' Metal1 starts 0.02 um above it
YC = round(Y_Q + TRACK / 2 + M1_SPACE - 0.02, 3)
SHIFT = 0.12    # gate contacts in the gap sit this far off their gate's centre
# the n-well tie keeps 0.04 um from the PMOS row's pSD (pSD.d1)
HEIGHT = round(YC + 0.30 + d.PSD_PACTIV + 0.04 + TAP / 2, 3)

# Metal3 row lines: centre and width
Y_WL = Y_VIA
Y_RWL = round(Y_WL + 0.41, 3)
RWLB_WIDTH = 0.30
Y_RWLB = round(Y_RWL + 0.10 + 0.21 + RWLB_WIDTH / 2, 3)

# port shapes of the last draw(): name -> (layer, (x0, y0, x1, y1)), in the cell's coordinates
PORT_SHAPES = {}

# the pitch in x: the 6T line (four gates, two end contacts of 0.37 um and three inner ones of
# 0.44 um), the Activ space, the read stack (two gates, two ends, one inner) and X0 at both edges
WIDTH = round(X0 + (4 * L + 2 * 0.37 + 3 * 0.44) + 0.21 + (2 * L + 2 * 0.37 + 0.44) + X0, 3)


def _centre(box):
    return d.snap((box[0] + box[2]) / 2)


# Cells abut in x as copies and in y as mirrored pairs, the second flipped about the first's top
# edge, so a pair shares its VDD rail and n-well tie and pairs share VSS and the substrate tie.
# Rails, ties, NWell and pSD reach past the cell edges onto the neighbour's matching shapes.
def draw():
    """Draw the bitcell. Returns a gdstk.Cell named weyrbl_bitcell, its origin at the lower left corner."""
    cell = gdstk.Cell(NAME)

    def rect(layer, *box):
        return d.rect(cell, layer, *box)

    def via1(x, y, left=PAD, right=PAD):
        rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        return rect("Metal1", x - left, y - PAD, x + right, y + PAD)

    def via2(x, y):
        rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stub(x, y0, y1):
        """Metal2 from a via at y0 to one at y1, 0.20 um wide, long enough for M2.d."""
        low, high = min(y0, y1) - PAD, max(y0, y1) + PAD
        while 0.20 * (high - low) < 0.16:
            high += d.GRID
        return rect("Metal2", x - 0.10, low, x + 0.10, high)

    # NMOS row: the 6T line and the read stack
    down = YA - (Y_VIA - 0.15)
    pgl = d.nmos(cell, X0, YA, W_PG, L, pad="bottom", ext_bottom=down)
    # the pdl/pdr pair starts where its first contact lands on pgl's right pad
    xq = d.snap(pgl.sd[1][0] - d.ACTIV_CONT)
    core_n = d.nmos(cell, xq, YA, W_PD, L, nf=2, gap=GAP, ext_top=YC - YA - W_PD)
    pgr = d.nmos(cell, d.snap(core_n.sd[2][0] - d.ACTIV_CONT), YA, W_PG, L, pad="bottom", ext_bottom=down)
    xb = d.snap(pgr.active[2] + 0.21)
    read_n = d.nmos(cell, xb, YA, W_READ, L, nf=2, gap=GAP, ext_top=YC - YA - W_READ)
    g5 = read_n.gates[0]
    rect("GatPoly", g5[0], Y_VIA - 0.15, g5[2], YA)
    width = d.snap(read_n.active[2] + X0)
    assert abs(width - WIDTH) < 1e-6, (width, WIDTH)
    top = HEIGHT

    # PMOS row, gates on the same lines as the NMOS below
    core_p = d.pmos(cell, xq, YC, W_PU, L, nf=2, pad="bottom", implant=False, well=False)
    read_p = d.pmos(cell, xb, YC, W_HOLD, L, nf=2, pad="bottom", implant=False, well=False,
                    contacts=[True, False, True], bare=0.44)

    # wells, implants and ties across the whole width; the xrpq drain pad ends X0 from the right
    # edge, so NWell and pSD reach past both edges onto the neighbour's
    well_over = d.snap(d.NWELL_PACTIV - X0)
    psd_over = d.snap(d.PSD_PACTIV - X0)
    rect("NWell", -well_over, YC - d.NWELL_PACTIV, width + well_over, top + TAP / 2 + d.NWELL_TIE)
    rect("pSD", -psd_over, YC - d.PSD_GATE, width + psd_over, YC + 0.30 + d.PSD_PACTIV)
    d.ntap(cell, 0.24, top - TAP / 2, width - 0.24, top + TAP / 2, metal=False, well=False)
    rect("pSD", 0, -TAP / 2 - d.PSD_TIE, width, TAP / 2 + d.PSD_TIE)
    d.ptap(cell, 0.12, -TAP / 2, width - 0.12, TAP / 2, metal=False)

    # rails
    rect("Metal1", 0, -RAIL / 2, width, RAIL / 2)
    rect("Metal1", 0, top - RAIL / 2, width, top + RAIL / 2)

    # x of the contacts: c0 BL, c1 Q, c2 VSS, c3 QB, c4 BLB, c5 RBL, c6 MID, c7 RWLB
    c0, c1 = _centre(pgl.sd[0]), _centre(pgl.sd[1])
    c2, c3 = _centre(core_n.sd[1]), _centre(core_n.sd[2])
    c4 = _centre(pgr.sd[1])
    c5, c6, c7 = (_centre(box) for box in read_n.sd)
    y_via = d.snap(YA + 0.15)

    # WL: both access gates contacted below the row, Metal1 over to a Via1 and Via2 stacked on the
    # free Metal2 columns of Q and QB
    for gate, x in ((pgl.gate_x[0], c1), (pgr.gate_x[0], c3)):
        d.gate_contact(cell, gate, Y_VIA, along="x")
        rect("Metal1", min(gate, x) - 0.13, Y_VIA - 0.08, max(gate, x) + 0.13, Y_VIA + 0.08)
        via1(x, Y_VIA)
        via2(x, Y_WL)
        rect("Metal2", x - 0.195, Y_WL - 0.195, x + 0.195, Y_WL + 0.195)
    # RWL: the xra/xrpw gate contacted below the row, Via1 above MID, a Metal2 stub up to its line
    gate = read_n.gate_x[0]
    d.gate_contact(cell, gate, Y_VIA, along="x")
    rect("Metal1", gate - 0.13, Y_VIA - 0.08, c6 + 0.13, Y_VIA + 0.08)
    via1(c6, Y_VIA)
    via2(c6, Y_RWL)
    stub(c6, Y_VIA, Y_RWL)
    # RWLB: a via on the xrn source, a Metal2 stub up to its line
    via1(c7, y_via, left=0.19)
    via2(c7, Y_RWLB)
    stub(c7, y_via, Y_RWLB)
    lines = {
        "WL": rect("Metal3", 0, Y_WL - 0.10, width, Y_WL + 0.10),
        "RWL": rect("Metal3", 0, Y_RWL - 0.10, width, Y_RWL + 0.10),
        "RWLB": rect("Metal3", 0, Y_RWLB - RWLB_WIDTH / 2, width, Y_RWLB + RWLB_WIDTH / 2),
    }

    # cross-coupling. Lower track: QB from the pdl/pul gate to the QB contacts, and MID from the
    # xra/xrn middle over to the xrpq drain. Upper track: Q to the pdr/pur gate, and QB to the
    # xrn/xrpq gate. Each landing sits SHIFT off its gate, away from the vertical wire beside it.
    g2, g3 = core_n.gate_x
    g6 = read_n.gate_x[1]
    landings = ((d.snap(g2 + SHIFT), Y_QB), (d.snap(g3 - SHIFT), Y_Q), (d.snap(g6 - SHIFT), Y_Q))
    for x, y in landings:
        rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    n_q, n_qb = core_n.sd[0], core_n.sd[2]
    p_q, p_vdd, p_qb = core_p.sd
    rect("Metal1", landings[0][0] - 0.13, Y_QB - TRACK / 2, c3 + 0.08, Y_QB + TRACK / 2)
    rect("Metal1", c1 - 0.08, Y_Q - TRACK / 2, landings[1][0] + 0.13, Y_Q + TRACK / 2)
    rect("Metal1", c3 - 0.08, Y_Q - TRACK / 2, landings[2][0] + 0.13, Y_Q + TRACK / 2)
    rect("Metal1", n_q[0], n_q[1], n_q[2], p_q[3])
    rect("Metal1", n_qb[0], n_qb[1], n_qb[2], p_qb[3])
    # MID
    mid_n = read_n.sd[1]
    mid_p = read_p.sd[2]
    rect("Metal1", mid_n[0], mid_n[1], mid_n[2], Y_QB + TRACK / 2)
    rect("Metal1", mid_n[0], Y_QB - TRACK / 2, mid_p[2], Y_QB + TRACK / 2)
    rect("Metal1", mid_p[0], Y_QB - TRACK / 2, mid_p[2], mid_p[3])

    # VDD: the PMOS sources up to the rail
    for pad in (p_vdd, read_p.sd[0]):
        rect("Metal1", pad[0], pad[1], pad[2], top)

    # BL, BLB and RBL: a Via1 on each contact, Metal2 through the cell
    via1(c0, y_via, right=0.19)
    via1(c4, y_via, left=0.19)
    via1(c5, y_via, right=0.19)
    for x in (c0, c4, c5):
        rect("Metal2", x - 0.10, 0, x + 0.10, top)

    # VSS: a Metal2 strap from the pdl/pdr source down to the rail
    via1(c2, y_via, left=0.17, right=0.17)
    rect("Via1", c2 - 0.095, -0.095, c2 + 0.095, 0.095)
    rect("Metal2", c2 - 0.10, -PAD, c2 + 0.10, y_via + PAD)

    # ports
    PORT_SHAPES.clear()
    PORT_SHAPES["VSS"] = ("Metal1", (0, -RAIL / 2, width, RAIL / 2))
    PORT_SHAPES["VDD"] = ("Metal1", (0, top - RAIL / 2, width, top + RAIL / 2))
    for name, box in lines.items():
        PORT_SHAPES[name] = ("Metal3", box)
    for name, x in (("BL", c0), ("BLB", c4), ("RBL", c5)):
        PORT_SHAPES[name] = ("Metal2", (d.snap(x - 0.10), 0, d.snap(x + 0.10), top))
    d.label(cell, "Metal1", "VSS", width / 2, 0)
    d.label(cell, "Metal1", "VDD", width / 2, top)
    for name, box in lines.items():
        d.label(cell, "Metal3", name, width / 2, (box[1] + box[3]) / 2)
    for name, x in (("BL", c0), ("BLB", c4), ("RBL", c5)):
        d.label(cell, "Metal2", name, x, top / 2)
    return cell


def stack(rows=16, columns=1, cell=None):
    """Place the bitcell in mirrored pairs, rows high and columns wide.

    rows: cells in y, the odd ones mirrored about their top edge; columns: copies in x at WIDTH;
    cell: the bitcell to place (default: a new draw()). Returns a gdstk.Cell that references it.
    """
    cell = cell or draw()
    top = gdstk.Cell(f"{NAME}_stack{rows}x{columns}")
    for column in range(columns):
        for row in range(rows):
            x = column * WIDTH
            if row % 2 == 0:
                top.add(gdstk.Reference(cell, (x, row * HEIGHT)))
            else:
                top.add(gdstk.Reference(cell, (x, (row + 1) * HEIGHT), x_reflection=True))
    return top


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    out.mkdir(parents=True, exist_ok=True)
    bitcell = draw()
    library = d.new_library()
    library.add(bitcell)
    library.write_gds(out / f"{NAME}.gds")
    print(f"{NAME}: {WIDTH} x {HEIGHT} um")
