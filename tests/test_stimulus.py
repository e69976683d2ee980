"""Cycle-level checks of the whole-array test sequences."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import make_stimulus  # noqa: E402


def run(ops, row_of):
    """Play a sequence on a 16-word memory whose decoder maps an address to row_of(address)."""
    rows, errors = {}, 0
    for op in ops:
        if op[0] == "write":
            rows[row_of(op[1])] = op[2]
        elif op[0] == "read":
            errors += rows.get(row_of(op[1])) != op[2]
    return errors


def upper_predecoder_on_a2(address):
    """A2 wired to both inputs of the upper predecoder, so A3 is lost."""
    return address & 0b0111 | (address & 0b0100) << 1


def plain_checkerboard():
    words = [make_stimulus.checkerboard_word(address) for address in range(16)]
    inverse = [word ^ make_stimulus.MASK for word in words]
    ops = [("write", address, words[address]) for address in range(16)]
    ops += [("read", address, words[address]) for address in range(16)]
    ops += [("write", address, inverse[address]) for address in range(16)]
    ops += [("read", address, inverse[address]) for address in range(16)]
    return ops


@pytest.mark.parametrize("name", ["checkerboard", "pattern"])
def test_good_decoder_reads_back(name):
    print(f"{name} on a good decoder")
    assert run(getattr(make_stimulus, name)(), lambda address: address) == 0


def test_checkerboard_catches_aliased_words():
    print("checkerboard on a decoder that ignores A3")
    assert run(make_stimulus.checkerboard(), upper_predecoder_on_a2) > 0


def test_plain_checkerboard_misses_aliased_words():
    print("write-all, read-all checkerboard on a decoder that ignores A3")
    assert run(plain_checkerboard(), upper_predecoder_on_a2) == 0


def test_checkerboard_length():
    ops = make_stimulus.checkerboard()
    assert sum(op[0] != "idle" for op in ops) == 64
    assert {op[1] for op in ops if op[0] == "read"} == set(range(16))


def test_data_changes_every_cycle():
    for name in ("checkerboard", "pattern"):
        rows = make_stimulus.inputs(getattr(make_stimulus, name)())
        words = [sum(row[f"d{bit}"] << bit for bit in range(16)) for row in rows]
        assert all(a != b for a, b in zip(words, words[1:])), name


def test_checkerboard_address_changes_every_cycle():
    addresses = [op[1] for op in make_stimulus.checkerboard() if op[0] != "idle"]
    assert all(a != b for a, b in zip(addresses, addresses[1:]))
