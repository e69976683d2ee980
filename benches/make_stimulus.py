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


def checkerboard_word(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


def checkerboard():
    """Write the checkerboard, then read each word and write its inverse, then read every inverse."""
    ops = [("idle",), ("idle",)]
    ops += [("write", address, checkerboard_word(address)) for address in range(WORDS)]
    for address in range(WORDS):
        ops += [("read", address, checkerboard_word(address)), ("write", address, ~checkerboard_word(address) & MASK)]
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


def inputs(ops):
    """The value of every macro input in each bench cycle. Data changes every cycle, reads included."""
    rows, data, address = [], 0x0F0F, 0
    for op in ops:
        kind = op[0]
        if kind != "idle":
            address = op[1]
        data = op[2] if kind == "write" else ~data & MASK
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


def write(name, ops):
    rows = inputs(ops)
    stop_ns = FIRST_EDGE_NS + (len(ops) + 1) * PERIOD_NS
    lines = [f"* {name} inputs (written by make_stimulus.py)", f"* stop at {stop_ns:g} ns", ""]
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


if __name__ == "__main__":
    HERE.mkdir(exist_ok=True)
    write("checkerboard", checkerboard())
    write("pattern", pattern())
