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

# supply branches metered in the energy bench's copy: (meter, supply net, branch net)
METERS = (
    ("control", "VDDP", "VDDP_CONTROL"),
    ("decoder", "VDDP", "VDDP_DECODER"),
    ("drivers", "VDDP", "VDDP_DRIVERS"),
    ("sense", "VDDP", "VDDP_SENSE"),
    ("rwlb", "VDDA", "VDDA_RWLB"),
    ("cells", "VDDA", "VDDA_CELLS"),
    ("canaries", "VDDA", "VDDA_CANARIES"),
    ("always_on", "VDD", "VDD_ALWAYS_ON"),
)
ISO_WIRE = 20


def names(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def column():
    rows = f"{names('WL', WORDS)} {names('RWL', WORDS)} {names('RWLB', WORDS)}"
    lines = [
        "* weyrbl read column (written by make_netlists.py)",
        "",
        f".subckt weyrbl_column {rows} BL BLB PCH_N SAEG VREFI QB VDDA VDDP VSS",
        "",
        "* bitcells",
    ]
    lines += [f"xcell{row} WL{row} RWL{row} RWLB{row} BL BLB RBL VDDA VSS weyrbl_bitcell" for row in range(WORDS)]
    lines += [
        "",
        "* precharge and sense",
        "* The precharge stays on VDDA with the cells, so that RBL sits at VDDA in retention and no read port",
        "* leaks into it. The sense amplifier and its latch go down with VDDP.",
        "xprecharge RBL PCH_N VDDA weyrbl_precharge",
        "xsense RBL VREFI SAEG QB VDDP VSS weyrbl_sense",
        "",
        "* bitline capacitor, the same MIM that VREFI carries, so both latch inputs take the same kickback",
        "xbalance RBL VSS cap_cmim w=3.6u l=3.6u",
        "",
        ".ends weyrbl_column",
    ]
    return "\n".join(lines) + "\n"


def array(metered=False):
    """The macro, or with metered set a copy with a zero-volt meter in each block's supply branch."""
    rows = f"{names('WL', WORDS)} {names('RWL', WORDS)} {names('RWLB', WORDS)}"
    address = names("A", 4)
    registered = names("AQ", 4)
    if metered:
        name = "weyrbl_array_metered"
        title = "* weyrbl 16 x 16 array with supply meters for the energy bench (written by make_netlists.py)"
        supply = {meter: branch for meter, _, branch in METERS}
    else:
        name = "weyrbl_array"
        title = "* weyrbl 16 x 16 array (written by make_netlists.py)"
        supply = {meter: net for meter, net, _ in METERS}
    lines = [
        title,
        "",
        f".subckt {name} CLK SAE RE WE {address} {names('D', BITS)} {names('Q', BITS)} VREF RET RETCLR RETOK VDD VSS",
    ]
    if metered:
        lines += ["", "* supply meters"]
        lines += [f"vmeter_{meter} {net} {branch} 0" for meter, net, branch in METERS]
    lines += [
        "",
        "* retention sequencer, supply monitor and headers",
        f"xretention RET ISO ISO_N GATE_P GATE_A1 GATE_A2 PRESET SAMPLE {supply['always_on']} VSS weyrbl_retention",
        f"xmonitor PRESET SAMPLE RETCLR RETOK {supply['canaries']} {supply['always_on']} VSS weyrbl_monitor",
        "xpower GATE_P GATE_A1 GATE_A2 VDDP VDDA VDD VSS weyrbl_power",
        "",
        "* control and row decoder",
        f"xcontrol CLK SAE RE WE {address} {registered} RDEN WREN WEN SAEG PCH_N {supply['control']} VSS weyrbl_control",
        f"xdecoder {registered} RDEN WREN {rows} ISO ISO_N {supply['decoder']} {supply['rwlb']} VSS weyrbl_decoder",
        "",
        "* write drivers",
    ]
    lines += [
        f"xdriver{bit} D{bit} CLK WEN ISO BL{bit} BLB{bit} {supply['drivers']} VSS weyrbl_write_driver" for bit in range(BITS)
    ]
    lines += ["", "* columns"]
    lines += [
        f"xcol{bit} {rows} BL{bit} BLB{bit} PCH_N SAEG VREFI QB{bit} {supply['cells']} {supply['sense']} VSS weyrbl_column"
        for bit in range(BITS)
    ]
    lines += [
        "",
        "* outputs, held at 0 while ISO is high",
        f"xisolation {names('QB', BITS)} ISO {names('Q', BITS)} {supply['always_on']} VSS weyrbl_isolation",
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
    lines += [
        f"xwire_vrefi VREFI VSS cparasitic c={VREFI_STUB}f",
        f"xwire_iso ISO VSS cparasitic c={ISO_WIRE}f",
        "",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def metered_harness(harness):
    """The whole-array harness with the metered array in place of the macro."""
    swaps = [
        ("* weyrbl whole-array harness\n", "* weyrbl whole-array harness with the metered array (written by make_netlists.py)\n"),
        (".include ../cells/weyrbl_array.sp\n", ".include ../cells/weyrbl_array_metered.sp\n"),
        (" vdd 0 weyrbl_array\n", " vdd 0 weyrbl_array_metered\n"),
    ]
    for old, new in swaps:
        if harness.count(old) != 1:
            raise SystemExit(f"make_netlists: the array harness no longer holds {old.strip()!r} once")
        harness = harness.replace(old, new)
    return harness


def retention_harness(harness):
    """The whole-array harness with CLK and SAE left to the retention bench's stimulus."""
    swaps = [
        ("* weyrbl whole-array harness\n", "* weyrbl whole-array harness with a stopping clock (written by make_netlists.py)\n"),
        ("vclock clock_drive 0 pulse(0 {clock_on*vdd} 5n 200p 200p 9.8n {20n + (1-clock_on)*1})\n",
         "* CLK source in the bench's stimulus\n"),
        ("vsae sae_drive 0 pulse(0 {clock_on*vdd} {5n + sae_phase} 100p 100p {9n - sae_phase} {20n + (1-clock_on)*1})\n",
         "* SAE source in the bench's stimulus\n"),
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

    # and the retention bench's, whose clock stops
    path = BENCHES / "retention_harness.inc"
    path.write_text(retention_harness((BENCHES / "array_harness.inc").read_text()))
    print(f"wrote {path.name}")
