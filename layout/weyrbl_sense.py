"""weyrbl sense amplifier layout"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from layout import devices as d
else:
    from . import devices as d

import gdstk

NAME = "weyrbl_sense"
PORTS = ["INP", "INN", "SAEG", "QB", "VDD", "VSS"]

WIDTH = 9.0
CENTRE = WIDTH / 2

HALF_VIA = 0.095
PAD = 0.145          # half a via landing with its 0.05 end caps
WIRE = 0.10          # half a Metal2 or Metal3 track

# heights, bottom up
VSS_LOW = (0.15, 0.55)                          # rail over the lower substrate tie
Y_N = 1.05                                      # output latch NMOS
Y_P1 = 3.95                                     # 1 um PMOS of the output latch
Y_P2 = 5.65                                     # 0.5 um PMOS of the output latch
VDD_RAIL = (6.55, 6.95)                         # rail over the n-well tie
Y_GATE_LOW = 7.32                               # latch PMOS gate crossing, RESETB
Y_GATE_HIGH = 7.82                              # latch PMOS gate contacts, SETB
Y_LATCH = 8.15                                  # latch PMOS row
Y_PRE_TOP = 10.15                               # precharge row, tops aligned
Y_PRE_GATE = d.snap(Y_PRE_TOP + 0.35)           # precharge gate contacts, SAEG track
Y_PRE_DRAIN = d.snap(Y_PRE_GATE + 0.55)         # SETB, RESETB and MID tracks
Y_MID_LOW = d.snap(Y_PRE_DRAIN + 0.55)          # MID tracks under the lower quad row
Y_L2 = d.snap(Y_MID_LOW + 0.85)                 # lower quad row
Y_SETB_CROSS = d.snap(Y_L2 + 0.975)
Y_RESETB_CROSS = d.snap(Y_SETB_CROSS + 0.55)
Y_L1 = d.snap(Y_RESETB_CROSS + 0.83)            # upper quad row
Y_MID_HIGH = d.snap(Y_L1 + 1.505)               # MID tracks over the upper quad row
Y_DRAIN_HIGH = d.snap(Y_MID_HIGH + 0.55)        # tops of the SETB and RESETB lines
Y_IN = d.snap(Y_DRAIN_HIGH + 0.79)              # input row
W_IN = 1.25                                     # eight fingers of 1.25 um, four per device
Y_INP = d.snap(Y_IN + W_IN + 0.88)              # INP bar over the input gates
SAEG_BUS = (d.snap(Y_IN + W_IN + 1.20), d.snap(Y_IN + W_IN + 1.60))
INN_BUS = (d.snap(SAEG_BUS[1] + 0.30), d.snap(SAEG_BUS[1] + 0.70))
Y_TAIL = d.snap(INN_BUS[1] + 0.40)
# rail over the upper substrate tie
VSS_HIGH = (d.snap(Y_TAIL + 0.80), d.snap(Y_TAIL + 1.20))
HEIGHT = d.snap(VSS_HIGH[1] + 0.20)

# vertical Metal3 lines through the middle of the cell, mirror images about the centre
X_MIDP = 2.16        # from the input drains to the precharge row
X_MIDN_INNER = 3.72  # from the input drains to the lower quad row
X_SETB = 3.07
X_SAEG = CENTRE
X_RESETB = WIDTH - X_SETB
X_MIDP_INNER = WIDTH - X_MIDN_INNER
X_MIDN = WIDTH - X_MIDP

X_INP = 2.94        # over a TAIL strip, leaving the centre line to SAEG
X_QB = 7.16
# The VSS straps on both edges merge with a neighbour's. Their vias sit far enough in to clear the
# neighbour's (V1.b), and the merged 0.63 um strap keeps 0.24 um (M2.e) from the SAEG track.
X_STRAP = 0.21
STRAP = 0.315


def _box(*values):
    return tuple(d.snap(value) for value in values)


# pin shapes of each port, (metal, (x0, y0, x1, y1)) in um from the lower left corner
PINS = {
    "INP": [("Metal2", _box(X_INP - WIRE, HEIGHT - 0.40, X_INP + WIRE, HEIGHT))],
    "INN": [("Metal3", _box(0, INN_BUS[0], WIDTH, INN_BUS[1]))],
    "SAEG": [("Metal3", _box(0, SAEG_BUS[0], WIDTH, SAEG_BUS[1]))],
    "QB": [("Metal2", _box(X_QB - WIRE, 0, X_QB + WIRE, 0.40))],
    "VDD": [("Metal1", _box(0, VDD_RAIL[0], WIDTH, VDD_RAIL[1]))],
    "VSS": [("Metal1", _box(0, VSS_LOW[0], WIDTH, VSS_LOW[1])), ("Metal1", _box(0, VSS_HIGH[0], WIDTH, VSS_HIGH[1]))],
}


def _check(drawn, wanted, what):
    if abs(drawn - wanted) > 1e-6:
        raise ValueError(f"{what} drawn at x = {drawn}, expected {wanted}")


def _centre(box):
    return d.snap((box[0] + box[2]) / 2)


def _middle(box):
    return d.snap((box[1] + box[3]) / 2)


class Sketch:
    """Thin wrappers over devices.py for the wires of one cell."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        return d.rect(self.cell, layer, x0, y0, x1, y1)

    def cut(self, via, x, y):
        self.rect(via, x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)

    def pad(self, metal, x, y, half_x=PAD, half_y=PAD):
        return self.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def hline(self, metal, x0, x1, y, half=WIRE):
        low, high = sorted((x0, x1))
        return self.rect(metal, low - PAD, y - half, high + PAD, y + half)

    def vline(self, metal, x, y0, y1, half=WIRE):
        low, high = sorted((y0, y1))
        return self.rect(metal, x - half, low - PAD, x + half, high + PAD)

    def via1(self, x, y, half_x=PAD, half_y=PAD):
        self.cut("Via1", x, y)
        self.pad("Metal1", x, y, half_x, half_y)

    def via2(self, x, y):
        self.cut("Via2", x, y)

    def stack(self, x, y, bottom="Metal1", top="Metal3"):
        return d.via_stack(self.cell, x, y, bottom, top)

    def riser(self, strip, y):
        """Metal1 from a source/drain strip to a height, as wide as the strip."""
        return self.rect("Metal1", strip[0], min(strip[1], y), strip[2], max(strip[3], y))

    def poly_contact(self, x, y, half_x=0.16, half_y=PAD):
        """A Cont on a 0.30 um poly landing, with a Metal1 pad of at least 0.09 um2."""
        self.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        return self.pad("Metal1", x, y, half_x, half_y)


def draw():
    """Draw the sense amplifier. Returns a gdstk.Cell named weyrbl_sense, its origin at the lower left corner."""
    cell = gdstk.Cell(NAME)
    s = Sketch(cell)

    _rails(s)
    _output_latch(s)
    _precharge_row(s)
    _latch_quad(s)
    _input_row(s)

    # mark the boundary and label the ports
    cell.add(gdstk.rectangle((0, 0), (WIDTH, HEIGHT), layer=189, datatype=0))
    for name, shapes in PINS.items():
        for metal, box in shapes:
            d.label(cell, metal, name, _centre(box), _middle(box), pin=box)
    return cell


def _rails(s):
    # draw the supply rails over their ties
    s.rect("Metal1", 0, VSS_LOW[0], WIDTH, VSS_LOW[1])
    d.ptap(s.cell, 0.30, VSS_LOW[0] + 0.05, WIDTH - 0.30, VSS_LOW[1] - 0.05, metal=False)
    s.rect("Metal1", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    d.ntap(s.cell, 0.30, VDD_RAIL[0] + 0.05, WIDTH - 0.30, VDD_RAIL[1] - 0.05, metal=False, well=False)
    s.rect("Metal1", 0, VSS_HIGH[0], WIDTH, VSS_HIGH[1])
    d.ptap(s.cell, 0.30, VSS_HIGH[0] + 0.05, WIDTH - 0.30, VSS_HIGH[1] - 0.05, metal=False)

    # join the two VSS rails on Metal2 along both edges, where the straps of neighbours meet
    low = _middle((0, VSS_LOW[0], 0, VSS_LOW[1]))
    high = _middle((0, VSS_HIGH[0], 0, VSS_HIGH[1]))
    for x, edge in ((X_STRAP, 0), (WIDTH - X_STRAP, WIDTH)):
        s.cut("Via1", x, low)
        s.cut("Via1", x, high)
        s.rect("Metal2", edge, low - PAD, edge + (STRAP if edge == 0 else -STRAP), high + PAD)

    # cover the PMOS rows and the VDD tie with one NWell band
    s.rect("NWell", 0, Y_P1 - d.NWELL_PACTIV, WIDTH, Y_PRE_TOP + d.NWELL_PACTIV)

    # run the buses through the whole width
    s.rect("Metal3", 0, SAEG_BUS[0], WIDTH, SAEG_BUS[1])
    s.rect("Metal3", 0, INN_BUS[0], WIDTH, INN_BUS[1])


# output latch
L_LOGIC = 0.13
X_STACK = 3.11
X_P1 = 3.84
Y_C1 = 2.00          # SETB and RESETB gate contacts
Y_C2 = 2.50          # QI and QBI gate contacts
Y_C3 = 3.00          # QI crossing on Metal2
Y_C4 = 3.50          # QBI crossing on Metal2
Y_JOG = 5.30         # 1 um PMOS drains over to the QI and QBI lines
SHIFT = 0.165        # QI and QBI contacts sit off their gate line, away from the drain lines


def _output_latch(s):
    cell = s.cell

    # place the NAND stacks, SETB and RESETB on the bottom devices next to the shared VSS
    stack = d.nmos(cell, X_STACK, Y_N, 0.5, L_LOGIC, nf=4, contacts=[True, False, True, False, True], bare=0.60)
    p1 = d.pmos(cell, X_P1, Y_P1, 1.0, L_LOGIC, nf=2, implant=False, well=False)
    p2_set = d.pmos(cell, X_STACK, Y_P2, 0.5, L_LOGIC, implant=False, well=False)
    p2_reset = d.pmos(cell, WIDTH - X_STACK - p2_set.active[2] + p2_set.active[0], Y_P2, 0.5, L_LOGIC,
                      implant=False, well=False)

    # implant every PMOS of the latch
    right = max(p1.active[2], p2_reset.active[2])
    s.rect("pSD", X_STACK - d.PSD_PACTIV, Y_P1 - d.PSD_GATE, right + d.PSD_PACTIV, Y_P2 + 0.5 + d.PSD_GATE)

    # extend the gates up to the PMOS that share them
    qbi_gate, setb_gate, resetb_gate, qi_gate = stack.gates
    top_p1 = Y_P1 + 1.0 + d.ENDCAP
    top_p2 = Y_P2 + 0.5 + d.ENDCAP
    for gate in (setb_gate, resetb_gate):
        s.rect("GatPoly", gate[0], gate[1], gate[2], top_p1)
    for gate in (qbi_gate, qi_gate):
        s.rect("GatPoly", gate[0], gate[1], gate[2], top_p2)

    # take SETB and RESETB down from their Metal3 lines
    for gate, x_line in ((setb_gate, X_SETB), (resetb_gate, X_RESETB)):
        x = _centre(gate)
        s.poly_contact(x, Y_C1, half_x=PAD, half_y=0.16)
        s.cut("Via1", x, Y_C1)
        s.hline("Metal2", x_line, x, Y_C1)
        s.via2(x_line, Y_C1)

    # join the NMOS drains to the 0.5 um PMOS drains
    qi_n, vss_n, qbi_n = [strip for strip in stack.sd if strip is not None]
    x_qi = _centre(qi_n)
    x_qbi = _centre(qbi_n)
    s.rect("Metal1", qi_n[0], qi_n[1], qi_n[2], p2_set.sd[0][3])
    s.rect("Metal1", qbi_n[0], qbi_n[1], qbi_n[2], p2_reset.sd[1][3])

    # bring the 1 um PMOS drains over to those lines
    qi_p1, vdd_p1, qbi_p1 = p1.sd
    for strip, x_line in ((qi_p1, x_qi), (qbi_p1, x_qbi)):
        s.riser(strip, Y_JOG + WIRE)
        s.rect("Metal1", min(x_line - 0.08, strip[0]), Y_JOG - WIRE, max(x_line + 0.08, strip[2]), Y_JOG + WIRE)

    # cross-couple QI and QBI, one Metal2 track each
    x_qbi_contact = d.snap(_centre(qbi_gate) + SHIFT)
    x_qi_contact = d.snap(_centre(qi_gate) - SHIFT)
    for x, gate in ((x_qbi_contact, qbi_gate), (x_qi_contact, qi_gate)):
        s.rect("GatPoly", min(x - 0.15, gate[0]), Y_C2 - 0.15, max(x + 0.15, gate[2]), Y_C2 + 0.15)
        s.rect("Cont", x - 0.08, Y_C2 - 0.08, x + 0.08, Y_C2 + 0.08)
    s.rect("Metal1", x_qi_contact - 0.08, Y_C2 - 0.13, x_qi_contact + 0.08, Y_C3)
    s.via1(x_qi_contact, Y_C3)
    s.via1(x_qi, Y_C3)
    s.hline("Metal2", x_qi, x_qi_contact, Y_C3)
    s.rect("Metal1", x_qbi_contact - 0.08, Y_C2 - 0.13, x_qbi_contact + 0.08, Y_C4)
    s.via1(x_qbi_contact, Y_C4)
    s.via1(x_qbi, Y_C4)
    s.hline("Metal2", x_qbi_contact, x_qbi, Y_C4)

    # take QB to the bottom edge
    s.rect("Metal1", x_qbi - 0.08, Y_C2 - 0.08, X_QB, Y_C2 + 0.08)
    s.via1(X_QB, Y_C2)
    s.rect("Metal2", X_QB - WIRE, 0, X_QB + WIRE, Y_C2 + PAD)

    # tie the sources to the rails
    s.riser(vss_n, VSS_LOW[1])
    for strip in (vdd_p1, p2_set.sd[1], p2_reset.sd[0]):
        s.riser(strip, VDD_RAIL[0])


def _precharge_row(s):
    cell = s.cell
    top = Y_PRE_TOP

    # place the precharge islands up to the centre, then their mirror images, above the latch PMOS
    pre_mp = d.pmos(cell, 0.55, top - 0.3, 0.3, L_LOGIC, implant=False, well=False)
    pre_sp = d.pmos(cell, X_SETB - 0.66, top - 0.5, 0.5, L_LOGIC, implant=False, well=False)
    latch = d.pmos(cell, 3.77, Y_LATCH, 1.0, 0.2, nf=2, implant=False, well=False)
    pre_sn = d.pmos(cell, WIDTH - pre_sp.active[2], top - 0.5, 0.5, L_LOGIC, implant=False, well=False)
    pre_mn = d.pmos(cell, WIDTH - pre_mp.active[2], top - 0.3, 0.3, L_LOGIC, implant=False, well=False)
    s.rect("pSD", pre_mp.active[0] - d.PSD_PACTIV, Y_LATCH - d.PSD_GATE,
           pre_mn.active[2] + d.PSD_PACTIV, top + d.PSD_GATE)
    vdd_mp, midp = pre_mp.sd
    vdd_sp, setb_sp = pre_sp.sd
    setb_l, vdd_l, resetb_l = latch.sd
    resetb_sn, vdd_sn = pre_sn.sd
    midn, vdd_mn = pre_mn.sd
    _check(_centre(setb_sp), X_SETB, "SETB precharge drain")

    # contact the precharge gates over their sources, on the SAEG track
    gate_xs = []
    for device, source in ((pre_mp, vdd_mp), (pre_sp, vdd_sp), (pre_sn, vdd_sn), (pre_mn, vdd_mn)):
        gate = device.gates[0]
        x = _centre(source)
        s.rect("GatPoly", gate[0], gate[1], gate[2], Y_PRE_GATE + 0.15)
        s.rect("GatPoly", min(x - 0.15, gate[0]), Y_PRE_GATE - 0.15, max(x + 0.15, gate[2]), Y_PRE_GATE + 0.15)
        s.rect("Cont", x - 0.08, Y_PRE_GATE - 0.08, x + 0.08, Y_PRE_GATE + 0.08)
        s.via1(x, Y_PRE_GATE, half_x=0.16)
        gate_xs.append(x)
    s.hline("Metal2", gate_xs[0], gate_xs[-1], Y_PRE_GATE)
    s.via2(X_SAEG, Y_PRE_GATE)
    s.vline("Metal3", X_SAEG, Y_PRE_GATE, SAEG_BUS[0] + 0.2)

    # bring every drain up to the drain tracks, each a mirror image of its partner
    for strip in (midp, setb_sp, setb_l, resetb_l, resetb_sn, midn):
        s.riser(strip, Y_PRE_DRAIN)
        s.via1(_centre(strip), Y_PRE_DRAIN)
    for first, second, x_line in ((midp, None, X_MIDP), (setb_sp, setb_l, X_SETB),
                                  (resetb_sn, resetb_l, X_RESETB), (midn, None, X_MIDN)):
        ends = [_centre(first), x_line] + ([_centre(second)] if second else [])
        s.hline("Metal2", min(ends), max(ends), Y_PRE_DRAIN)
        s.via2(x_line, Y_PRE_DRAIN)

    # cross the latch PMOS gates below the row, between two VDD tracks that shield them alike
    for gate, under, x_line, y_track in ((latch.gates[0], setb_l, X_RESETB, Y_GATE_LOW),
                                         (latch.gates[1], resetb_l, X_SETB, Y_GATE_HIGH)):
        x = _centre(under)
        s.rect("GatPoly", gate[0], Y_GATE_HIGH - 0.15, gate[2], gate[3])
        s.rect("GatPoly", min(x - 0.15, gate[0]), Y_GATE_HIGH - 0.15, max(x + 0.15, gate[2]), Y_GATE_HIGH + 0.15)
        s.rect("Cont", x - 0.08, Y_GATE_HIGH - 0.08, x + 0.08, Y_GATE_HIGH + 0.08)
        # both contacts reach down to the lower track, so that the two nets carry the same Metal1
        s.rect("Metal1", x - 0.08, Y_GATE_LOW, x + 0.08, Y_GATE_HIGH + 0.13)
        s.via1(x, y_track)
        s.hline("Metal2", x, x_line, y_track)
        s.via2(x_line, y_track)
    s.pad("Metal1", _centre(resetb_l), Y_GATE_LOW, 0.08, 0.13)
    s.pad("Metal1", _centre(setb_l), Y_GATE_HIGH, 0.16, PAD)
    y_shield_low = d.snap(2 * Y_GATE_LOW - Y_GATE_HIGH)
    # The upper shield sits 0.03 um nearer its track than the lower one, because the lower track also
    # sees the VDD rail beyond its shield. At 0.47 um SETB and RESETB match to VDD within 0.01 fF.
    y_shield_high = d.snap(Y_GATE_HIGH + 0.47)
    for y in (y_shield_low, y_shield_high):
        s.hline("Metal2", X_SETB - 0.2, X_RESETB + 0.2, y)
    for x in (X_SETB, CENTRE, X_RESETB):
        s.cut("Via1", x, y_shield_low)
    s.via1(CENTRE, y_shield_high)

    # tie the sources to the VDD rail
    for strip in (vdd_mp, vdd_sp, vdd_l, vdd_sn, vdd_mn):
        s.riser(strip, VDD_RAIL[1])


# cross-coupled NMOS quad: upper row A B, lower row B A, each island dummy | source | gate | drain | gate | source
W_QUAD = 0.625       # four fingers make each device's 2.5 um
L_QUAD = 0.4
X_QUAD = 1.36


def _island(s, x, y, mirrored):
    """One island of the quad: a dummy at the outer end, then two fingers around the drain.

    Returns (sources, drain, real gates, dummy gate), the sources with the dummy's outer strip first.
    """
    device = d.nmos(s.cell, x, y, W_QUAD, L_QUAD, nf=3)
    strips = device.sd
    gates = device.gates
    if mirrored:
        strips = strips[::-1]
        gates = gates[::-1]
    outer, inner, drain, far = strips
    return [outer, inner, far], drain, gates[1:], gates[0]


def _strap(s, strips, y):
    """Metal1 across some source/drain strips at one height."""
    s.rect("Metal1", min(strip[0] for strip in strips), y - 0.08, max(strip[2] for strip in strips), y + 0.08)


def _latch_quad(s):
    cell = s.cell
    end = d.ACTIV_CONT + d.CONT + d.CONT_GATE
    inner = 2 * d.CONT_GATE + d.CONT
    right = d.snap(WIDTH - X_QUAD - (3 * L_QUAD + 2 * end + 2 * inner))
    y_l1 = d.snap(Y_L1)
    y_l2 = d.snap(Y_L2)
    upper_a = _island(s, X_QUAD, y_l1, False)
    upper_b = _island(s, right, y_l1, True)
    lower_b = _island(s, X_QUAD, y_l2, False)
    lower_a = _island(s, right, y_l2, True)
    _check(_centre(upper_a[1]), X_SETB, "quad drain")

    # contact the upper dummies above the row and the gate pairs below
    y_dummy = d.snap(y_l1 + W_QUAD + 0.33)
    y_up_gate = d.snap(y_l1 - 0.33)
    for sources, drain, gates, dummy in (upper_a, upper_b):
        s.rect("GatPoly", dummy[0], dummy[1], dummy[2], y_dummy + 0.15)
        d.gate_contact(cell, _centre(dummy), y_dummy, along="x")
        _strap(s, sources[:2], y_dummy)
        s.rect("GatPoly", min(g[0] for g in gates), y_up_gate - 0.15, max(g[2] for g in gates), y_up_gate + 0.15)
        xd = _centre(drain)
        s.rect("Cont", xd - 0.08, y_up_gate - 0.08, xd + 0.08, y_up_gate + 0.08)

    # contact the lower dummies and gate pairs below the row
    y_low_gate = d.snap(y_l2 - 0.33)
    for sources, drain, gates, dummy in (lower_b, lower_a):
        s.rect("GatPoly", dummy[0], y_low_gate - 0.15, dummy[2], dummy[3])
        d.gate_contact(cell, _centre(dummy), y_low_gate, along="x")
        _strap(s, sources[:2], y_low_gate)
        s.rect("GatPoly", min(g[0] for g in gates), y_low_gate - 0.15, max(g[2] for g in gates), y_low_gate + 0.15)
        xd = _centre(drain)
        s.rect("Cont", xd - 0.08, y_low_gate - 0.08, xd + 0.08, y_low_gate + 0.08)
        s.pad("Metal1", xd, y_low_gate, 0.16, PAD)

    # join the lower gate pairs to SETB and RESETB
    s.stack(X_SETB, y_low_gate, "Metal1", "Metal3")
    s.stack(X_RESETB, y_low_gate, "Metal1", "Metal3")

    # join each upper gate pair to the lower drain under it, then cross over on Metal2
    for (_, upper_drain, _, _), (_, lower_drain, _, _) in ((upper_a, lower_b), (upper_b, lower_a)):
        s.rect("Metal1", upper_drain[0], lower_drain[1], upper_drain[2], y_up_gate + 0.13)
    y_setb, y_resetb = d.snap(Y_SETB_CROSS), d.snap(Y_RESETB_CROSS)
    s.via1(X_SETB, y_resetb)
    s.hline("Metal2", X_SETB, X_RESETB, y_resetb)
    s.via2(X_RESETB, y_resetb)
    s.via1(X_RESETB, y_setb)
    s.hline("Metal2", X_SETB, X_RESETB, y_setb)
    s.via2(X_SETB, y_setb)
    # shield both crossing tracks alike with VSS tracks out to the edge straps
    for y in (2 * y_setb - y_resetb + 0.05, 2 * y_resetb - y_setb - 0.05):
        s.rect("Metal2", 0, d.snap(y) - WIRE, WIDTH, d.snap(y) + WIRE)

    # bring the upper drains up to the top of the SETB and RESETB lines
    y_drain = d.snap(Y_DRAIN_HIGH)
    for (_, drain, _, _), x_line in ((upper_a, X_SETB), (upper_b, X_RESETB)):
        s.riser(drain, y_drain)
        s.stack(x_line, y_drain, "Metal1", "Metal3")
    s.vline("Metal3", X_SETB, Y_C1, y_drain)
    s.vline("Metal3", X_RESETB, Y_C1, y_drain)

    # join the sources of each island to the MID line over it, above the upper row and below the lower
    for (sources, _, _, _), x_line, y in ((upper_a, X_MIDP, Y_MID_HIGH), (upper_b, X_MIDN, Y_MID_HIGH),
                                          (lower_b, X_MIDN_INNER, Y_MID_LOW), (lower_a, X_MIDP_INNER, Y_MID_LOW)):
        y = d.snap(y)
        xs = [_centre(strip) for strip in sources]
        for strip, x in zip(sources, xs):
            s.riser(strip, y)
            s.via1(x, y)
        s.hline("Metal2", min(xs), max(xs), y)
        s.via2(x_line, y)


# input pair: dummy A A B B A A B B dummy on one diffusion, the mirror image of A is B
L_IN = 0.4
X_IN = 0.45


def _input_row(s):
    cell = s.cell
    y_in = d.snap(Y_IN)
    row = d.nmos(cell, X_IN, y_in, W_IN, L_IN, nf=10)
    strips = row.sd
    gates = row.gates
    top = y_in + W_IN
    y_gate = d.snap(top + 0.33)
    x_inp = [_centre(strips[2]), _centre(strips[6])]
    x_inn = [_centre(strips[4]), _centre(strips[8])]
    _check(x_inp[0], X_MIDP, "input drain")
    _check(x_inn[0], X_MIDN_INNER, "input drain")

    # join the drains of each device on a Metal2 track, the two tracks between two TAIL tracks
    y_tail_low, y_midn, y_midp, y_tail = (d.snap(y_in - 0.05 + 0.41 * i) for i in range(4))
    for xs, y in ((x_inp, y_midp), (x_inn, y_midn)):
        for x in xs:
            s.via1(x, y)
        s.hline("Metal2", xs[0], xs[1], y)
    tails = [strips[i] for i in (1, 3, 5, 7, 9)]
    for strip in tails:
        s.riser(strip, y_tail_low - PAD)
        for y in (y_tail_low, y_tail):
            s.via1(_centre(strip), y)
    for y in (y_tail_low, y_tail):
        s.hline("Metal2", _centre(tails[0]), _centre(tails[-1]), y)
    # fill the notch between the upper via pads and the dummy straps above the end strips
    for strip in (tails[0], tails[-1]):
        x = _centre(strip)
        s.rect("Metal1", x - PAD, y_tail, x + PAD, y_gate)

    # take each drain down on its own MID line, the outer two to the precharge row
    for x, y, bottom in ((x_inp[0], y_midp, Y_PRE_DRAIN), (x_inn[0], y_midn, Y_MID_LOW),
                         (x_inp[1], y_midp, Y_MID_LOW), (x_inn[1], y_midn, Y_PRE_DRAIN)):
        s.via2(x, y)
        # every line starts at the upper track, so that each crosses the others alike
        s.vline("Metal3", x, d.snap(bottom), y_midp)

    # tie each dummy gate and outer strip to the TAIL strip beside it
    for gate, outer, inner in ((gates[0], strips[0], strips[1]), (gates[9], strips[10], strips[9])):
        s.rect("GatPoly", gate[0], gate[1], gate[2], y_gate + 0.15)
        d.gate_contact(cell, _centre(gate), y_gate, along="x")
        s.riser(outer, y_gate + 0.08)
        s.riser(inner, y_gate + 0.08)
        s.rect("Metal1", min(outer[0], inner[0]), y_gate - 0.08, max(outer[2], inner[2]), y_gate + 0.08)

    # join the gate pairs above the row, contacts over their drains
    for first in (1, 3, 5, 7):
        s.rect("GatPoly", gates[first][0], y_gate - 0.15, gates[first + 1][2], y_gate + 0.15)
    for x in x_inp + x_inn:
        s.rect("Cont", x - 0.08, y_gate - 0.08, x + 0.08, y_gate + 0.08)

    # take INN down from its bus
    y_inn = _middle((0, INN_BUS[0], 0, INN_BUS[1]))
    y_inn_via = d.snap(y_gate + 0.10)
    for x in x_inn:
        s.rect("Metal1", x - 0.08, y_gate - 0.13, x + 0.08, y_inn_via)
        s.via1(x, y_inn_via, half_x=0.16)
        s.vline("Metal2", x, y_inn_via, y_inn)
        s.via2(x, y_inn)

    # join both INP pairs on Metal1 and take INP up to the top edge
    y_inp = d.snap(Y_INP)
    for x in x_inp:
        s.rect("Metal1", x - 0.13, y_gate - 0.08, x + 0.13, y_gate + 0.08)
        s.rect("Metal1", x - 0.08, y_gate - 0.08, x + 0.08, y_inp + 0.12)
    s.rect("Metal1", x_inp[0] - 0.08, y_inp - 0.12, x_inp[1] + 0.08, y_inp + 0.12)
    s.via1(X_INP, y_inp)
    s.rect("Metal2", X_INP - WIRE, y_inp - PAD, X_INP + WIRE, HEIGHT)

    # place the tail between the buses and the top VSS rail, its drain over the last TAIL strip
    x_drain = _centre(tails[-1])
    y_tail_device = d.snap(Y_TAIL)
    tail = d.nmos(cell, x_drain - 0.15, y_tail_device, 0.5, 0.6)
    drain, source = tail.sd
    gate = tail.gates[0]
    y_tail_gate = d.snap(y_tail_device - 0.33)
    x_tail_gate = _centre(gate)
    s.rect("GatPoly", gate[0], y_tail_gate - 0.15, gate[2], gate[3])
    s.rect("Cont", x_tail_gate - 0.08, y_tail_gate - 0.08, x_tail_gate + 0.08, y_tail_gate + 0.08)
    s.via1(x_tail_gate, y_tail_gate, half_x=0.16)
    y_saeg = _middle((0, SAEG_BUS[0], 0, SAEG_BUS[1]))
    s.vline("Metal2", x_tail_gate, y_saeg, y_tail_gate)
    s.via2(x_tail_gate, y_saeg)
    s.via1(x_drain, _middle(drain))
    s.rect("Metal2", x_drain - WIRE, y_tail - WIRE, x_drain + WIRE, _middle(drain) + PAD)
    s.riser(source, VSS_HIGH[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the weyrbl sense amplifier GDS.")
    parser.add_argument("--out", default="build/layout/weyrbl_sense.gds", help="GDS file to write")
    arguments = parser.parse_args(argv)
    library = d.new_library()
    library.add(draw())
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}, {WIDTH} x {HEIGHT} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
