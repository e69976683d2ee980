"""weyrbl read column layout"""

import argparse
import io
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from layout import devices as d
    from layout import weyrbl_bitcell as bitcell
    from layout import weyrbl_sense as sense
else:
    from . import devices as d
    from . import weyrbl_bitcell as bitcell
    from . import weyrbl_sense as sense

import gdstk

NAME = "weyrbl_column"
ROWS = 16
PAIR = round(2 * bitcell.HEIGHT, 3)
ROOT = Path(__file__).resolve().parent.parent
WIDTH = sense.WIDTH

RAIL = 0.26          # bitcell rails, carried across the column
STRAP = 0.60         # VDDA and VSS straps on Metal2
PCH_WIDTH = 0.30     # PCH_N line on Metal3
HALF_PAD = 0.145     # half a via landing
WIDE_SPACE = 0.24    # M2.e and M3.e
TIE = 0.30
MIM_SIZE = 3.6

# the precharge device as two 0.5 um fingers around one drain, which halves its junction on RBL
W_PRE = 0.5
L_PRE = 0.13

# port shapes of the last draw(): name -> (metal, (x0, y0, x1, y1))
PORT_SHAPES = {}


def _centre(box):
    return d.snap((box[0] + box[2]) / 2)


def _middle(box):
    return d.snap((box[1] + box[3]) / 2)


def draw():
    """Draw the column. Returns the gdstk.Cell weyrbl_column, which places the others, and its height in um."""
    cell = gdstk.Cell(NAME)
    amplifier = sense.draw()
    core = bitcell.draw()
    local = dict(bitcell.PORT_SHAPES)

    def rect(layer, *box):
        return d.rect(cell, layer, *box)

    def port(name, metal, box, x=None, y=None):
        PORT_SHAPES[name] = (metal, box)
        x = _centre(box) if x is None else x
        y = _middle(box) if y is None else y
        d.label(cell, metal, name, x, y, pin=box)

    PORT_SHAPES.clear()

    # place the sense amplifier at the bottom
    cell.add(gdstk.Reference(amplifier, (0, 0)))
    pins = sense.PINS
    inp = pins["INP"][0][1]
    vddp_rail = pins["VDD"][0][1]
    vss_high = max((box for metal, box in pins["VSS"]), key=lambda box: box[3])
    x_inp = _centre(inp)

    # start the bitcells where nothing of theirs overhangs the left edge
    outline = d.bbox(core)
    x_cells = d.snap(-outline[0])
    x_free = d.snap(x_cells + d.bbox(core, "Metal2")[2] + 0.21)
    x_rbl = d.snap(x_cells + _centre(local["RBL"][1]))

    # precharge band, upward from an NWell edge at NW.f from the sense amplifier's top tie
    well_bottom = d.snap(vss_high[3] + d.NWELL_TIE)
    tie_y = (d.snap(well_bottom + d.NWELL_TIE), d.snap(well_bottom + d.NWELL_TIE + TIE))
    rail_y = (d.snap(tie_y[0] - 0.05), d.snap(tie_y[1] + 0.05))
    # pSD of the device keeps 0.03 um from the n-well tie (pSD.d1)
    y_pre = d.snap(tie_y[1] + d.PSD_TIE + d.PSD_GATE)
    top_pre = d.snap(y_pre + W_PRE)
    y_gate = d.snap(top_pre + 0.33)
    y_pch = d.snap(y_pre + W_PRE / 2)
    # the bottom VSS rail keeps M1.b from the gate landing and its tie keeps NW.f from the well
    y_base = d.snap(top_pre + 0.80)
    y_jog = d.snap(y_base - 0.40)
    y_top = d.snap(y_base + ROWS * bitcell.HEIGHT)

    # draw the precharge PMOS with its drain under INP
    end = d.ACTIV_CONT + d.CONT + d.CONT_GATE
    inner = 2 * d.CONT_GATE + d.CONT
    x_pre = d.snap(x_inp - end - L_PRE - inner / 2)
    pre = d.pmos(cell, x_pre, y_pre, W_PRE, L_PRE, nf=2, well=False)
    source_left, drain, source_right = pre.sd
    assert abs(_centre(drain) - x_inp) < 1e-6
    x_end = pre.active[2]
    rect("NWell", x_pre - d.NWELL_PACTIV, well_bottom, x_end + d.NWELL_PACTIV, top_pre + d.NWELL_PACTIV)
    d.ntap(cell, x_pre, tie_y[0], x_end, tie_y[1], metal=False, well=False)
    vdd_rail = rect("Metal1", 0, rail_y[0], WIDTH, rail_y[1])
    for strip in (source_left, source_right):
        rect("Metal1", strip[0], rail_y[1] - 0.05, strip[2], strip[3])

    # join the gates above the row and contact them over the source away from the RBL jog
    gates = pre.gates
    if x_inp < x_rbl:
        x_gate = _centre(source_left)
        rect("GatPoly", x_gate - 0.15, y_gate - 0.15, gates[-1][2], y_gate + 0.15)
    else:
        x_gate = _centre(source_right)
        rect("GatPoly", gates[0][0], y_gate - 0.15, x_gate + 0.15, y_gate + 0.15)
    rect("Cont", x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)
    # the landing grows in x only, since it already sits at M1.b above the source
    rect("Metal1", x_gate - 0.165, y_gate - HALF_PAD, x_gate + 0.165, y_gate + HALF_PAD)
    rect("Via1", x_gate - 0.095, y_gate - 0.095, x_gate + 0.095, y_gate + 0.095)
    rect("Metal2", x_gate - HALF_PAD, y_pch - HALF_PAD, x_gate + HALF_PAD, y_gate + HALF_PAD)
    rect("Via2", x_gate - 0.095, y_pch - 0.095, x_gate + 0.095, y_pch + 0.095)
    pch = rect("Metal3", 0, y_pch - PCH_WIDTH / 2, WIDTH, y_pch + PCH_WIDTH / 2)

    # run RBL down from the bitcells, over to the drain and on to INP
    x_drain = _centre(drain)
    y_drain = _middle(drain)
    rect("Metal1", x_drain - HALF_PAD, y_drain - HALF_PAD, x_drain + HALF_PAD, y_drain + HALF_PAD)
    rect("Via1", x_drain - 0.095, y_drain - 0.095, x_drain + 0.095, y_drain + 0.095)
    rect("Metal2", x_rbl - 0.10, y_jog - 0.10, x_rbl + 0.10, y_base + 0.20)
    rect("Metal2", x_rbl - 0.10, y_jog - 0.10, x_inp + 0.10, y_jog + 0.10)
    rect("Metal2", x_inp - 0.10, _middle(inp), x_inp + 0.10, y_jog + 0.10)

    # place the bitcells in mirrored pairs, row 15 at the top
    for row in range(ROWS):
        pair = d.snap(y_base + (row // 2) * PAIR)
        if row % 2 == 0:
            cell.add(gdstk.Reference(core, (x_cells, pair)))
        else:
            cell.add(gdstk.Reference(core, (x_cells, d.snap(pair + PAIR)), x_reflection=True))
    vss_rails = [d.snap(y_base + pair * PAIR) for pair in range(ROWS // 2 + 1)]
    vdd_rails = [d.snap(y + bitcell.HEIGHT) for y in vss_rails[:-1]]

    # carry rails and row lines across the whole width
    for y in vss_rails + vdd_rails:
        rect("Metal1", 0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    for row in range(ROWS):
        pair = d.snap(y_base + (row // 2) * PAIR)
        for name in ("WL", "RWL", "RWLB"):
            _, box = local[name]
            if row % 2 == 0:
                y0, y1 = pair + box[1], pair + box[3]
            else:
                y0, y1 = pair + PAIR - box[3], pair + PAIR - box[1]
            line = rect("Metal3", 0, y0, WIDTH, y1)
            port(f"{name}{row}", "Metal3", line, x=d.snap(WIDTH - 0.5))

    # VSS strap: the sense amplifier's top rail and every bitcell VSS rail
    x_vss = d.snap(max(x_free, x_gate + HALF_PAD + WIDE_SPACE) + STRAP / 2)
    y_vss_low = _middle(vss_high)
    rect("Metal2", x_vss - STRAP / 2, y_vss_low - HALF_PAD, x_vss + STRAP / 2, y_top + HALF_PAD)
    for y in [y_vss_low] + vss_rails:
        rect("Via1", x_vss - 0.095, y - 0.095, x_vss + 0.095, y + 0.095)

    # VDDA strap: the precharge rail and every bitcell VDD rail
    # The sense amplifier's rail below is VDDP and stays apart, so that the periphery header can gate it.
    y_vdd_band = _middle(vdd_rail)
    x_vdd = d.snap(WIDTH - STRAP / 2 - 0.50)
    assert x_vdd - STRAP / 2 > x_vss + STRAP / 2 + WIDE_SPACE
    rect("Metal2", x_vdd - STRAP / 2, y_vdd_band - HALF_PAD, x_vdd + STRAP / 2, vdd_rails[-1] + HALF_PAD)
    for y in [y_vdd_band] + vdd_rails:
        rect("Via1", x_vdd - 0.095, y - 0.095, x_vdd + 0.095, y + 0.095)

    # balance capacitor above the jog, its top plate brought down to a stack on RBL
    x_stack = d.snap((x_rbl + x_inp) / 2)
    stack = d.via_stack(cell, x_stack, y_jog, "Metal2", "TopMetal1")
    plate_bottom = d.snap(stack["Metal5"][3] + 0.30)
    # centre it on the stack, or further right where the VSS strap would miss its bottom plate
    x_mim = d.snap(max(x_stack - MIM_SIZE / 2, x_vss + 0.55 - MIM_SIZE - 0.60))
    y_mim = d.snap(plate_bottom + 0.60)
    balance = d.cmim(cell, x_mim, y_mim, MIM_SIZE, MIM_SIZE)
    plus = balance["plus"]
    rect("TopMetal1", stack["TopMetal1"][0], stack["TopMetal1"][1], stack["TopMetal1"][2], plus[1] + 0.50)

    # bottom plate to the VSS strap, between the row lines around a VDD rail
    minus = balance["minus"]
    y_plate_vss = next(y for y in vdd_rails if minus[1] + 0.5 < y < minus[3] - 0.5)
    assert minus[0] + 0.5 < x_vss < minus[2] - 0.5
    d.via_stack(cell, x_vss, y_plate_vss, "Metal2", "Metal5")

    # ports on the column's own shapes
    port("BL", "Metal2", rect("Metal2", x_cells + local["BL"][1][0], y_base, x_cells + local["BL"][1][2], y_top))
    port("BLB", "Metal2", rect("Metal2", x_cells + local["BLB"][1][0], y_base, x_cells + local["BLB"][1][2], y_top))
    port("PCH_N", "Metal3", pch, x=d.snap(WIDTH - 0.5))
    for name, pin in (("SAEG", "SAEG"), ("VREFI", "INN"), ("QB", "QB")):
        metal, box = pins[pin][0]
        port(name, metal, rect(metal, *box))
    port("VDDA", "Metal1", vdd_rail, x=x_vdd)
    port("VDDP", "Metal1", rect("Metal1", *vddp_rail), x=x_vdd)
    port("VSS", "Metal1", rect("Metal1", 0, vss_rails[0] - RAIL / 2, WIDTH, vss_rails[0] + RAIL / 2), x=x_vss)

    # mark the outline
    height = d.snap(d.bbox(cell)[3])
    cell.add(gdstk.rectangle((0, 0), (WIDTH, height), layer=189, datatype=0))
    return cell, height


COLOURS = {
    "NWell": "#c8c8c8", "Activ": "#2ca02c", "GatPoly": "#d62728", "Metal1": "#1f77b4",
    "Metal2": "#9467bd", "Metal3": "#ff7f0e", "Metal4": "#17becf", "Metal5": "#8c564b",
    "MIM": "#e377c2", "TopMetal1": "#bcbd22",
}


def write_png(cell, path, height):
    """Plot the flattened layout with matplotlib, one colour per layer."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    figure, axis = plt.subplots(figsize=(3.2, 7.0), dpi=100)
    for layer, colour in COLOURS.items():
        number, kind = d.LAYERS[layer]
        polygons = cell.get_polygons(layer=number, datatype=kind)
        if polygons:
            shapes = PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                    edgecolors="none", alpha=0.45)
            axis.add_collection(shapes)
    axis.set_xlim(-0.5, WIDTH + 0.5)
    axis.set_ylim(-0.5, height + 0.5)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(NAME, fontsize=10)
    axis.legend(handles=[Patch(color=colour, alpha=0.6, label=layer) for layer, colour in COLOURS.items()],
                loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()

    # keep the committed image small with a palette of 128 colours
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the weyrbl read column GDS.")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / f"{NAME}.gds"), help="GDS file to write")
    parser.add_argument("--png", help="also plot the layout to this PNG file")
    arguments = parser.parse_args(argv)

    print(f"{NAME}: drawing the sense amplifier, the precharge and {ROWS} bitcells")
    cell, height = draw()
    print(f"{NAME}: {len(PORT_SHAPES)} ports labelled")
    library = d.new_library()
    library.add(cell, *cell.dependencies(True))
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"{NAME}: wrote {path}")
    if arguments.png:
        write_png(cell, arguments.png, height)
        print(f"{NAME}: wrote {arguments.png}")
    print(f"{NAME}: {WIDTH:.3f} x {height:.3f} um, {WIDTH * height:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
