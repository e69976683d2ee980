#!/usr/bin/env python3
"""Type out the regular column and array netlists of weyrbl, and the energy bench's harness."""

from pathlib import Path

WORDS = 16
BITS = 16
HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent / "benches"

# estimated wire loads outside the drawn column, fF
# Row lines, SAEG, PCH_N and VREFI cross the drawn columns, whose extraction carries that part,
# so only the stubs from the decoder, the control and the reference remain.
ROW_STUB = 2
COLUMN_CONTROL_STUB = 3
DRIVER_CONTROL_WIRE = 12
VREFI_STUB = 5

# blocks on a supply pin of their own in the metered copy
BLOCKS = ("control", "decoder", "drivers", "columns")


def names(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def column():
    rows = f"{names('WL', WORDS)} {names('RWL', WORDS)} {names('RWLB', WORDS)}"
    lines = [
        "* weyrbl read column (written by make_netlists.py)",
        "",
        f".subckt weyrbl_column {rows} BL BLB PCH_N SAEG VREFI Q VDD VSS",
        "",
        "* bitcells",
    ]
    lines += [f"xcell{row} WL{row} RWL{row} RWLB{row} BL BLB RBL VDD VSS weyrbl_bitcell" for row in range(WORDS)]
    lines += [
        "",
        "* precharge and sense",
        "xprecharge RBL PCH_N VDD weyrbl_precharge",
        "xsense RBL VREFI SAEG Q VDD VSS weyrbl_sense",
        "",
        "* bitline capacitor, the same MIM that VREFI carries, so both latch inputs take the same kickback",
        "xbalance RBL VSS cap_cmim w=3.6u l=3.6u",
        "",
        ".ends weyrbl_column",
    ]
    return "\n".join(lines) + "\n"


def array(metered=False):
    """The macro, or with metered set a copy whose blocks each take a supply pin of their own."""
    rows = f"{names('WL', WORDS)} {names('RWL', WORDS)} {names('RWLB', WORDS)}"
    address = names("A", 4)
    registered = names("AQ", 4)
    if metered:
        name = "weyrbl_array_metered"
        title = "* weyrbl 16 x 16 array, one supply pin per block for the energy bench (written by make_netlists.py)"
        supply = {block: f"VDD_{block.upper()}" for block in BLOCKS}
        supply_pins = " ".join(supply.values())
    else:
        name = "weyrbl_array"
        title = "* weyrbl 16 x 16 array (written by make_netlists.py)"
        supply = {block: "VDD" for block in BLOCKS}
        supply_pins = "VDD"
    lines = [
        title,
        "",
        f".subckt {name} CLK SAE RE WE {address} {names('D', BITS)} {names('Q', BITS)} VREF {supply_pins} VSS",
        "",
        "* control and row decoder",
        f"xcontrol CLK SAE RE WE {address} {registered} RDEN WREN WEN SAEG PCH_N {supply['control']} VSS weyrbl_control",
        f"xdecoder {registered} RDEN WREN {rows} {supply['decoder']} VSS weyrbl_decoder",
        "",
        "* write drivers",
    ]
    lines += [
        f"xdriver{bit} D{bit} CLK WEN BL{bit} BLB{bit} {supply['drivers']} VSS weyrbl_write_driver" for bit in range(BITS)
    ]
    lines += ["", "* columns"]
    lines += [
        f"xcol{bit} {rows} BL{bit} BLB{bit} PCH_N SAEG VREFI Q{bit} {supply['columns']} VSS weyrbl_column"
        for bit in range(BITS)
    ]
    lines += [
        "",
        "* reference filter, 5 kOhm and sixteen RBL capacitances",
        "* The capacitor balances the kickback of the sixteen latches against their bitlines,",
        "* so its size follows the offset bench rather than a round ratio.",
        "xreference_r VREF VREFI VSS rppd w=1u l=18.5u",
        "xreference_c VREFI VSS cap_cmim w=17.5u l=17.5u",
        "",
        "* wire loads",
    ]
    for row in range(WORDS):
        for line in ("WL", "RWL", "RWLB"):
            lines.append(f"xwire_{line.lower()}{row} {line}{row} VSS cparasitic c={ROW_STUB}f")
    for net in ("PCH_N", "SAEG"):
        lines.append(f"xwire_{net.lower()} {net} VSS cparasitic c={COLUMN_CONTROL_STUB}f")
    for net in ("WEN", "CLK"):
        lines.append(f"xwire_{net.lower()} {net} VSS cparasitic c={DRIVER_CONTROL_WIRE}f")
    lines += [f"xwire_vrefi VREFI VSS cparasitic c={VREFI_STUB}f", "", f".ends {name}"]
    return "\n".join(lines) + "\n"


def metered_harness(harness):
    """The whole-array harness with the metered array, each block on a VDD source of its own."""
    supplies = [
        "* supplies, one for each block of the macro and the bench logic on its own",
        "* Four sources at the same level are the macro's one VDD. Zero-volt ammeters from a common VDD",
        "* node were tried first, and with them the operating point failed after gmin and source stepping.",
    ]
    supplies += [f"v{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS]
    macro_pins = " ".join(f"vdd_{block}" for block in BLOCKS)
    swaps = [
        ("* weyrbl whole-array harness\n", "* weyrbl whole-array harness with metered supplies (written by make_netlists.py)\n"),
        (".include ../cells/weyrbl_array.sp\n", ".include ../cells/weyrbl_array_metered.sp\n"),
        ("* supplies, the bench logic on its own\nvdd vdd 0 {vdd}\n", "\n".join(supplies) + "\n"),
        (" vref vdd 0 weyrbl_array\n", f" vref {macro_pins} 0 weyrbl_array_metered\n"),
    ]
    for old, new in swaps:
        if harness.count(old) != 1:
            raise SystemExit(f"make_netlists: the array harness no longer holds {old.strip()!r} once")
        harness = harness.replace(old, new)
    return harness


if __name__ == "__main__":
    netlists = (
        ("weyrbl_column", column()),
        ("weyrbl_array", array()),
        ("weyrbl_array_metered", array(metered=True)),
    )
    for name, text in netlists:
        path = HERE / f"{name}.sp"
        path.write_text(text)
        print(f"wrote {path.name}")

    # write the energy bench's harness from the shared one
    path = BENCHES / "energy_harness.inc"
    path.write_text(metered_harness((BENCHES / "array_harness.inc").read_text()))
    print(f"wrote {path.name}")
