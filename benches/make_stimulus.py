#!/usr/bin/env python3
"""Type out the input sources and expected read data of the whole-array benches."""

from pathlib import Path

PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1
SAMPLE_BEFORE_EDGE_NS = 0.5
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
HERE = Path(__file__).resolve().parent / "stimulus"
LATCH_Q = "qi"

# The array benches simulate the column's flat extraction, in which the net q of xcell5 is
# xcell5_q. signoff renames such nets in a deck only for a cell instanced in the deck itself,
# which the lone column bench does and the array benches, through weyrbl_array, do not.
ARRAY_CELL = "xarr.xcol{bit}.xcell{row}_{node}"
ARRAY_LATCH = "xarr.xcol{bit}.xsense_{node}"
# the latch's other node is the column's port QB, which takes the array's net name


def checkerboard_word(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


def checkerboard():
    """Write the checkerboard, read each word and write its inverse, then read every inverse.

    The read of one word is followed by the inverse write of the word before it, so the address
    still changes every cycle. An address that aliases an earlier one then reads an inverse word.
    """
    ops = [("idle",), ("idle",)]
    ops += [("write", address, checkerboard_word(address)) for address in range(WORDS)]
    for address in range(WORDS):
        ops.append(("read", address, checkerboard_word(address)))
        if address > 0:
            ops.append(("write", address - 1, ~checkerboard_word(address - 1) & MASK))
    ops.append(("write", WORDS - 1, ~checkerboard_word(WORDS - 1) & MASK))
    ops += [("read", address, ~checkerboard_word(address) & MASK) for address in range(WORDS)]
    return ops


def pattern():
    """A pattern and its inverse in rows 0, 5, 10 and 15 with every turnover between cycle types."""
    word, inverse = 0xA5C3, 0xA5C3 ^ MASK
    return [
        ("idle",), ("idle",),
        ("write", 0, word), ("write", 5, inverse), ("read", 0, word), ("write", 10, word),
        ("read", 5, inverse), ("idle",), ("read", 10, word), ("write", 15, inverse),
        ("read", 15, inverse), ("read", 0, word), ("write", 0, inverse), ("read", 0, inverse),
        ("write", 5, word), ("idle",), ("read", 5, word), ("read", 10, word),
        ("write", 15, word), ("read", 15, word),
    ]


def retention():
    """Rows 0, 5, 10 and 15 written, the clock stopped through a retention, then the four rows read back.

    Cycle numbers of the retention bench's events are those of RETENTION below.
    """
    word, inverse = 0xA5C3, 0xA5C3 ^ MASK
    written = [(0, word), (5, inverse), (10, word), (15, inverse)]
    first_read = RETENTION["first_read_cycle"]
    ops = [("idle",), ("idle",)] + [("write", row, value) for row, value in written]
    ops += [("idle",)] * (first_read - len(ops))
    ops += [("read", row, value) for row, value in written]
    return ops


# The clock stops after the writes and starts again once the wake-up has ended. RET rises two
# cycles after the last write and falls after 2 us in retention, 100 ns before the first read's edge.
RETENTION = {"last_clock_cycle": 7, "first_read_cycle": 120}


def retention_clock(ops):
    """CLK and SAE sources with the cycles between last_clock_cycle and first_read_cycle left out."""
    running = [cycle for cycle in range(len(ops) + 1)
               if cycle <= RETENTION["last_clock_cycle"] or cycle >= RETENTION["first_read_cycle"]]
    sources = []
    for name, rise, fall in (("clock", 0.0, PERIOD_NS / 2), ("sae", None, PERIOD_NS / 2 - 1)):
        points = ["0 0"]
        for cycle in running:
            start = FIRST_EDGE_NS + cycle * PERIOD_NS
            up = f"{start + rise:g}n" if rise is not None else f"{{{start:g}n + sae_phase}}"
            up_end = f"{start + rise + EDGE_NS:g}n" if rise is not None else f"{{{start + EDGE_NS:g}n + sae_phase}}"
            points += [f"{up} 0", f"{up_end} {{vdd}}", f"{start + fall:g}n {{vdd}}", f"{start + fall + EDGE_NS:g}n 0"]
        sources.append(f"v{name} {name}_drive 0 pwl(" + " ".join(points) + ")")
    return sources


def inputs(ops):
    """The value of every macro input in each bench cycle. Data changes every cycle, reads included."""
    rows, data, address = [], 0x0F0F, 0
    for cycle, op in enumerate(ops):
        kind = op[0]
        if kind != "idle":
            address = op[1]
        if kind == "write":
            data = op[2]
        else:
            # pick a don't-care word that differs from this cycle's neighbours
            following = ops[cycle + 1] if cycle + 1 < len(ops) else ("idle",)
            avoid = {data, following[2] if following[0] == "write" else None}
            data = next(word for word in (~data & MASK, data ^ 0x0F0F, data ^ 0x3333) if word not in avoid)
        row = {"re": int(kind == "read"), "we": int(kind == "write")}
        row |= {f"a{bit}": (address >> bit) & 1 for bit in range(4)}
        row |= {f"d{bit}": (data >> bit) & 1 for bit in range(BITS)}
        rows.append(row)
    return rows


def pwl(levels):
    """A PWL source whose level k holds around bench edge k, so the bench flop launches it at that edge."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = FIRST_EDGE_NS + cycle * PERIOD_NS - PERIOD_NS / 2
            points += [f"{change:g}n {{{levels[cycle - 1]}*vdd}}", f"{change + EDGE_NS:g}n {{{levels[cycle]}*vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def write(name, ops, extra=()):
    rows = inputs(ops)
    stop_ns = FIRST_EDGE_NS + (len(ops) + 1) * PERIOD_NS
    lines = [f"* {name} inputs (written by make_stimulus.py)", f"* stop at {stop_ns:g} ns", ""]
    lines += list(extra)
    for signal in rows[0]:
        lines.append(f"vnext_{signal} next_{signal} 0 " + pwl([row[signal] for row in rows]))
    (HERE / f"{name}.inc").write_text("\n".join(lines) + "\n")

    # the macro runs bench cycle k in its own cycle k + 1, and Q is sampled before the edge after that
    expect = [f"# {name} reads: sample time in ns, address, expected word", f"stop_ns {stop_ns:g}"]
    for cycle, op in enumerate(ops):
        if op[0] == "read":
            sample = FIRST_EDGE_NS + (cycle + 2) * PERIOD_NS - SAMPLE_BEFORE_EDGE_NS
            expect.append(f"{sample:g} {op[1]} {op[2]:04x}")
    (HERE / f"{name}.expect").write_text("\n".join(expect) + "\n")
    print(f"wrote {name}: {len(ops)} cycles, {len(expect) - 2} reads, stop at {stop_ns:g} ns")


def held(node, level):
    """One .ic line that sets a latch's stored node to a level; its own inverter sets the complement.

    The complement is left free: the transient's operating point costs more for each .ic node, and
    with both nodes of all 256 cells set it took about 60% of a whole-array read run
    (doc/simulator_settings.md).
    """
    return f".ic v({node})={{({level})*vdd}}"


def write_initial(name, lines):
    (HERE / f"{name}.ic").write_text("\n".join([f"* {name} stored data (written by make_stimulus.py)", ""] + lines) + "\n")
    print(f"wrote {name}.ic")


def initial(name, word_of_row, latch):
    """Type out .ic lines for every storage node and for the output latch of every column."""
    lines = []
    for row in range(WORDS):
        for bit in range(BITS):
            lines.append(held(ARRAY_CELL.format(bit=bit, row=row, node="q"), word_of_row(row, bit)))
    for bit in range(BITS):
        lines.append(held(ARRAY_LATCH.format(bit=bit, node=LATCH_Q), latch))
    write_initial(name, lines)


def initial_column(name, row, latch):
    """Type out .ic lines for the storage nodes and the output latch of the lone column bench."""
    lines = [held(f"xdut.xcell{each}.q", "stored" if each == row else "unselected")
             for each in range(WORDS)]
    lines.append(held(f"xdut.xsense.{LATCH_Q}", latch))
    write_initial(name, lines)


def dc_hold(name, weight_of_cell):
    """Type out sources that hold the retention state for a DC analysis, on while HOLD_DC is 1.

    A DC solution of the whole array lets symmetric latches settle anywhere, so each cell's node
    that stores 0 is pulled to VSS, Q by the weight that weight_of_cell gives and QB by its
    complement, each canary's FAIL node (its preset state), the sequencer's RET latch towards RET
    high and the RETOK latch towards high. Each hold is a 0.1 S conductance to VSS scaled by HOLD_DC,
    which the deck defines, so it carries nothing while HOLD_DC is 0.
    """
    holds = []
    for row in range(WORDS):
        for bit in range(BITS):
            weight = weight_of_cell(row, bit)
            complement = {"0": "1", "1": "0"}.get(weight, f"(1-{weight})")
            for node, scale in (("q", weight), ("qb", complement)):
                if scale != "0":
                    holds.append((f"{bit}_{row}_{node}", ARRAY_CELL.format(bit=bit, row=row, node=node), scale))
    holds += [(f"canary{canary}", f"xarr.xmonitor.fail{canary}", "1") for canary in range(4)]
    holds += [("sequencer", "xarr.xretention.xb", "1"), ("retok", "xarr.xmonitor.ok_n", "1")]
    lines = [f"* {name}: latch states held for a DC analysis (written by make_stimulus.py)", ""]
    for label, node, scale in holds:
        factor = "" if scale == "1" else f"{scale}*"
        lines.append(f"bhold_{label} {node} 0 i={factor}0.1*v(hold_dc)*v({node})")
    (HERE / f"{name}.inc").write_text("\n".join(lines) + "\n")
    print(f"wrote {name}.inc")


def offset_others(name, columns):
    """Type out the other columns' sense amplifiers, output loads and bitlines of the offset bench."""
    lines = [f"* {name}: the offset bench's other columns (written by make_stimulus.py)", ""]
    for k in range(1, columns):
        lines += [
            f"xother{k} other_bl{k} vrefi saeg other_qb{k} vdd 0 weyrbl_sense",
            f"xother_load{k} other_q{k} other_qb{k} vbench 0 sg13g2_inv_1",
            f"xother_balance{k} other_bl{k} 0 cap_cmim w=3.6u l=3.6u",
            f"xother_wire{k} other_bl{k} 0 cparasitic c=9f",
            f"xother_precharge{k} other_bl{k} vdd vdd weyrbl_precharge",
            f"sother{k} other_level other_bl{k} start_control 0 start_switch",
            f".ic v(xother{k}.qi)=0 v(other_qb{k})={{vdd}}",
        ]
    (HERE / f"{name}.inc").write_text("\n".join(lines) + "\n")
    print(f"wrote {name}.inc")


if __name__ == "__main__":
    HERE.mkdir(exist_ok=True)
    write("checkerboard", checkerboard())
    write("pattern", pattern())

    # read: row 5 and row 15 with opposite data against uniform unselected rows, set by alterparam
    initial("read", lambda row, bit: {5: "stored", 15: "1-stored"}.get(row, "unselected"), "1-stored")

    # energy: an all-0 and an all-1 row, the rest a checkerboard
    initial("energy", lambda row, bit: {3: "0", 12: "1"}.get(row, str((row + bit) % 2)), "1")

    # lone column: row 5 against uniform unselected rows
    initial_column("column", 5, "1-stored")

    # offset: the fifteen other columns on the shared VREFI
    offset_others("offset_others", BITS)

    # leakage: a checkerboard, half the cells at 0
    initial("leakage", lambda row, bit: str((row + bit) % 2), "0")

    # retention leakage: every cell at the level of stored, held for the DC sweep
    dc_hold("retention_leakage", lambda row, bit: "(1-stored)")

    # retention: the written rows start from the inverse of their word, the rest a checkerboard
    ops = retention()
    write("retention", ops, retention_clock(ops))
    stored = {op[1]: op[2] for op in ops if op[0] == "write"}
    start = {row: ~value & MASK for row, value in stored.items()}
    initial("retention", lambda row, bit: str((start[row] >> bit) & 1) if row in start else str((row + bit) % 2), "0")
    dc_hold("retention_dc", lambda row, bit: "0" if ((stored[row] >> bit) & 1 if row in stored else (row + bit) % 2) else "1")
