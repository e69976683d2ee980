"""Checks of the metered array and harness that the energy bench runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import make_netlists  # noqa: E402


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_metered_array_is_the_array():
    print("the metered array holds the macro's instances, each block on its own supply pin")
    plain = body(make_netlists.array())
    metered = body(make_netlists.array(metered=True))
    assert len(plain) == len(metered)
    supplies = {"VDD_CONTROL": "xcontrol", "VDD_DECODER": "xdecoder", "VDD_DRIVERS": "xdriver", "VDD_COLUMNS": "xcol"}
    for before, after in zip(plain[1:-1], metered[1:-1]):
        pins = [pin for pin in supplies if pin in after.split()]
        if pins:
            assert len(pins) == 1 and after.split()[0].startswith(supplies[pins[0]])
            after = after.replace(pins[0], "VDD")
        assert after == before
    assert metered[0].split()[-6:] == ["VREF", "VDD_CONTROL", "VDD_DECODER", "VDD_DRIVERS", "VDD_COLUMNS", "VSS"]
    assert not any("VDD " in line or line.endswith("VDD") for line in metered[1:])


def test_metered_harness_follows_the_shared_one():
    print("the energy harness is the shared harness with the metered array and four supplies")
    shared = (ROOT / "benches" / "array_harness.inc").read_text()
    metered = make_netlists.metered_harness(shared)
    assert (ROOT / "benches" / "energy_harness.inc").read_text() == metered
    for block in make_netlists.BLOCKS:
        assert f"v{block} vdd_{block} 0 {{vdd}}" in metered
    assert "vdd vdd 0" not in metered and " weyrbl_array\n" not in metered
    assert "vdd_control vdd_decoder vdd_drivers vdd_columns 0 weyrbl_array_metered" in metered
    kept = [line for line in body(shared) if "weyrbl_array" not in line and not line.startswith("vdd ")]
    assert [line for line in body(metered) if line in kept] == kept


@pytest.mark.parametrize("anchor", ["vdd vdd 0 {vdd}\n", " vref vdd 0 weyrbl_array\n", ".include ../cells/weyrbl_array.sp\n"])
def test_metered_harness_stops_on_a_changed_harness(anchor):
    print(f"a harness without {anchor.strip()!r} stops the script")
    shared = (ROOT / "benches" / "array_harness.inc").read_text()
    with pytest.raises(SystemExit):
        make_netlists.metered_harness(shared.replace(anchor, anchor.replace("vdd", "vcc", 1).replace("array", "arr")))
