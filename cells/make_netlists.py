#!/usr/bin/env python3
"""Type out the regular column and array netlists of weyrbl."""

from pathlib import Path

WORDS = 16
BITS = 16
HERE = Path(__file__).resolve().parent

# estimated wire loads outside the drawn column, fF
# Row lines, SAEG, PCH_N and VREFI cross the drawn columns, whose extraction carries that part,
# so only the stubs from the decoder, the control and the reference remain.
ROW_STUB = 2
COLUMN_CONTROL_STUB = 3
DRIVER_CONTROL_WIRE = 12
VREFI_STUB = 5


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


def array():
    rows = f"{names('WL', WORDS)} {names('RWL', WORDS)} {names('RWLB', WORDS)}"
    address = names("A", 4)
    registered = names("AQ", 4)
    lines = [
        "* weyrbl 16 x 16 array (written by make_netlists.py)",
        "",
        f".subckt weyrbl_array CLK SAE RE WE {address} {names('D', BITS)} {names('Q', BITS)} VREF VDD VSS",
        "",
        "* control and row decoder",
        f"xcontrol CLK SAE RE WE {address} {registered} RDEN WREN WEN SAEG PCH_N VDD VSS weyrbl_control",
        f"xdecoder {registered} RDEN WREN {rows} VDD VSS weyrbl_decoder",
        "",
        "* write drivers",
    ]
    lines += [f"xdriver{bit} D{bit} CLK WEN BL{bit} BLB{bit} VDD VSS weyrbl_write_driver" for bit in range(BITS)]
    lines += ["", "* columns"]
    lines += [f"xcol{bit} {rows} BL{bit} BLB{bit} PCH_N SAEG VREFI Q{bit} VDD VSS weyrbl_column" for bit in range(BITS)]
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
    lines += [f"xwire_vrefi VREFI VSS cparasitic c={VREFI_STUB}f", "", ".ends weyrbl_array"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, text in (("weyrbl_column", column()), ("weyrbl_array", array())):
        path = HERE / f"{name}.sp"
        path.write_text(text)
        print(f"wrote {path.name}")
