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
    print("the metered array holds the macro's instances, each supply branch behind its own meter")
    plain = body(make_netlists.array())
    metered = body(make_netlists.array(metered=True))
    meters = [line for line in metered if line.startswith("vmeter_")]
    assert len(meters) == len(make_netlists.METERS)
    metered = [line for line in metered if not line.startswith("vmeter_")]
    assert len(plain) == len(metered)
    branches = {branch: net for _, net, branch in make_netlists.METERS}
    for before, after in zip(plain[1:-1], metered[1:-1]):
        after = " ".join(branches.get(word, word) for word in after.split())
        assert after == before
    assert metered[0].split()[2:] == plain[0].split()[2:]
    for meter, net, branch in make_netlists.METERS:
        assert f"vmeter_{meter} {net} {branch} 0" in meters
        assert any(branch in line.split() for line in metered[1:-1])


def test_metered_harness_follows_the_shared_one():
    print("the energy harness is the shared harness with the metered array in place of the macro")
    shared = (ROOT / "benches" / "array_harness.inc").read_text()
    metered = make_netlists.metered_harness(shared)
    assert (ROOT / "benches" / "energy_harness.inc").read_text() == metered
    assert " weyrbl_array\n" not in metered and " vdd 0 weyrbl_array_metered\n" in metered
    kept = [line for line in body(shared) if "weyrbl_array" not in line]
    assert [line for line in body(metered) if line in kept] == kept


@pytest.mark.parametrize("anchor", [" vdd 0 weyrbl_array\n", ".include ../cells/weyrbl_array.sp\n"])
def test_metered_harness_stops_on_a_changed_harness(anchor):
    print(f"a harness without {anchor.strip()!r} stops the script")
    shared = (ROOT / "benches" / "array_harness.inc").read_text()
    with pytest.raises(SystemExit):
        make_netlists.metered_harness(shared.replace(anchor, anchor.replace("vdd", "vcc", 1).replace("array", "arr")))
