# Read-margin model arithmetic

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks as block_runs  # noqa: E402
import margin  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def flat_blocks(current=20e-6, capacitance=40e-15, leakage=0.0, coupling=0.0):
    """Block results with a constant cell current and capacitance, for known answers."""
    levels = np.linspace(0.0, VDD, 13).tolist()
    foot = capacitance / 2
    reads = []
    for stored in (0, 1):
        for unselected in (0, 1):
            reads.append({"stored": stored, "unselected": unselected, "row_at": 6e-9, "sense_at": 8e-9,
                          "rbl": 0.5 if stored == 0 else VDD, "vrefi": VDD - 0.25, "vref": VDD - 0.25,
                          "vrefi_next": VDD - 0.25})
    return {
        "corner": "typical", "vdd": VDD, "vref": VDD - 0.25,
        "rbl_levels": levels,
        "read_current": {"0": [current] * 13, "1": [0.0] * 13},
        "leakage": {"0": [leakage] * 13, "1": [leakage] * 13},
        "cap_levels": levels,
        "cap_column": [capacitance] * 13,
        "cap_foot": [foot] * 13,
        "cap_selected": [0.0] * 13,
        "coupling_charge": coupling,
        "stack_delay": 0.0,
        "integration_time": 200e-12,
        "offset_nominal": 0.0,
        "offset_sensitivity": {"xinp": 1.0, "xinn": -1.0},
        "offset_device_sigma": {"xinp": 3e-3, "xinn": 4e-3},
        "read_sensitivity": {"xra": 2.0},
        "read_device_sigma": {"xra": 0.02},
        "noise_frequency": np.logspace(6, 11, 101).tolist(),
        "noise_density": [10e-9] * 101,
        "offset_systematic": {"0": -0.02, "1": 0.01},
        "column": reads,
    }


def test_bitline_known_answer():
    print("RBL falls by I t / C with a constant current and capacitance")
    blocks = margin.Blocks.from_dict(flat_blocks())
    level = margin.bitline_at_sense(blocks, 0, 0, 16)
    assert level == pytest.approx(VDD - 20e-6 * 2e-9 / 40e-15, abs=1e-6)


def test_stack_delay_shortens_discharge():
    print("the read stack turns on after the row edge, so the discharge is shorter by its delay")
    data = flat_blocks()
    data["stack_delay"] = 0.5e-9
    blocks = margin.Blocks.from_dict(data)
    assert blocks.sense_interval() == pytest.approx(1.5e-9)
    assert margin.bitline_at_sense(blocks, 0, 0, 16) == pytest.approx(VDD - 20e-6 * 1.5e-9 / 40e-15, abs=1e-6)
    data["stack_delay"] = 2.5e-9
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)


def test_bitline_height_scales_capacitance():
    print("each extra cell adds the per-cell share of the drawn column")
    blocks = margin.Blocks.from_dict(flat_blocks())
    per_cell = 20e-15 / 16
    assert blocks.bitline_capacitance(1.0, 32) == pytest.approx(20e-15 + 32 * per_cell)
    level = margin.bitline_at_sense(blocks, 0, 0, 32)
    assert level == pytest.approx(VDD - 20e-6 * 2e-9 / (20e-15 + 32 * per_cell), abs=1e-6)


def test_bitline_coupling_and_leakage():
    print("edge charge lifts the start, leakage of the other cells adds to the read current")
    blocks = margin.Blocks.from_dict(flat_blocks(current=0.0, leakage=1e-9, coupling=0.4e-15))
    level = margin.bitline_at_sense(blocks, 1, 0, 16)
    assert level == pytest.approx(VDD + 0.4e-15 / 40e-15 - 15 * 1e-9 * 2e-9 / 40e-15, abs=1e-7)


def test_margin_known_answer_and_sign():
    print("a positive offset eats the margin of a 1 and adds to that of a 0")
    assert margin.level_margin(1, 0.25, [0.01, 0.03], 0.005) == pytest.approx(0.215)
    assert margin.level_margin(0, 0.25, [0.01, 0.03], 0.005) == pytest.approx(0.255)
    assert margin.level_margin(0, 0.25, [-0.02, 0.01], 0.005) == pytest.approx(0.225)


def test_margin_picks_worst_in_both_orders():
    print("the worst offset is taken whatever the order of the two patterns")
    for offsets in ([-0.02, 0.01], [0.01, -0.02]):
        assert margin.level_margin(1, 0.25, offsets, 0.0) == pytest.approx(0.24)
        assert margin.level_margin(0, 0.25, offsets, 0.0) == pytest.approx(0.23)
    with pytest.raises(margin.BlockResultError):
        margin.level_margin(2, 0.25, [0.0], 0.0)


def test_failure_rate_known_answer():
    print("the tail at 3 sigma is 1.35e-3, at 2 sigma 2.28e-2")
    assert margin.log10_failure(0.03, 0.01) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert margin.log10_failure(0.02, 0.01) == pytest.approx(math.log10(2.2750e-2), abs=1e-4)
    assert margin.log10_failure(0.30, 0.01) == pytest.approx(-197.0, abs=1.0)
    with pytest.raises(margin.BlockResultError):
        margin.log10_failure(0.03, 0.0)


def test_macro_failure_known_answer():
    print("256 bits at 1e-3 each fail together with 0.226")
    assert 10 ** margin.log10_macro_failure(-3.0, 256) == pytest.approx(1 - 0.999**256, rel=1e-6)
    assert margin.log10_macro_failure(-100.0, 256) == pytest.approx(-100 + math.log10(256))


def test_combined_sigma_known_answer():
    print("two devices at 3 and 4 mV with sensitivities 1 and 0.5 give sqrt(13) mV")
    sigma = margin.combined_sigma({"a": 1.0, "b": 0.5}, {"a": 3e-3, "b": 4e-3})
    assert sigma == pytest.approx(math.sqrt(13) * 1e-3)
    with pytest.raises(margin.BlockResultError):
        margin.combined_sigma({"a": 1.0}, {"b": 1e-3})


def test_threshold_sigma_kit_form():
    print("3.9 mV um over a 2 um2 device gives 2.76 mV")
    assert margin.threshold_sigma(0.0039, 5e-6, 0.4e-6) == pytest.approx(0.0039 / math.sqrt(2))


def test_noise_white_known_answer():
    print("white noise through an integrator of time T has a bandwidth of 1/(2T)")
    frequency = np.logspace(3, 13, 4001)
    sigma = margin.noise_sigma(frequency, np.full_like(frequency, 10e-9), 200e-12)
    assert sigma == pytest.approx(10e-9 * math.sqrt(1 / (2 * 200e-12)), rel=0.02)
    with pytest.raises(margin.BlockResultError):
        margin.noise_sigma(frequency, np.full_like(frequency, np.nan), 200e-12)
    with pytest.raises(margin.BlockResultError):
        margin.noise_sigma(frequency, np.full_like(frequency, -1e-9), 200e-12)


def test_agreement_zero_and_planted_shift():
    print("the column fed back agrees to 0 mV, and a planted 10 mV shift reads 10 mV either way")
    column = {(0, 0): -0.70, (0, 1): -0.69, (1, 0): 0.26, (1, 1): 0.27}
    assert margin.agreement(column, dict(column)) == 0.0
    shifted = dict(column)
    shifted[(1, 1)] += 0.010
    assert margin.agreement(column, shifted) == pytest.approx(0.010)
    assert margin.agreement(shifted, column) == pytest.approx(0.010)
    shifted[(0, 0)] -= 0.004
    assert margin.agreement(column, shifted) == pytest.approx(0.010)
    with pytest.raises(margin.BlockResultError):
        margin.agreement(column, {(0, 0): -0.7})


def test_evaluate_flat_blocks():
    print("a whole evaluation on known blocks")
    result = margin.evaluate(margin.Blocks.from_dict(flat_blocks()))
    drawn = result["heights"]["16"]
    swing = 20e-6 * 2e-9 / 40e-15
    assert drawn["levels"]["0"]["window"] == pytest.approx(swing - 0.25, abs=1e-6)
    assert drawn["levels"]["1"]["window"] == pytest.approx(0.25, abs=1e-6)
    assert drawn["levels"]["1"]["margin"] == pytest.approx(0.25 - 0.01, abs=1e-6)
    assert drawn["levels"]["0"]["margin"] == pytest.approx(swing - 0.25 - 0.02, abs=1e-6)
    assert result["offset_sigma"] == pytest.approx(5e-3)
    assert result["agreement"] == pytest.approx(abs(VDD - swing - 0.5), abs=1e-6)
    figures = margin.figures(result)
    assert figures["margin_mv_16"] == pytest.approx(240.0, abs=1e-3)
    assert set(f"margin_mv_{height}" for height in margin.PRINTED_HEIGHTS) <= set(figures)


def test_missing_block_result_fails():
    print("a missing block result stops the model")
    data = flat_blocks()
    del data["leakage"]
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)
    data = flat_blocks()
    data["column"] = data["column"][:3]
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)


def test_garbled_block_result_fails():
    print("a garbled or non-finite block result stops the model")
    for key, value in (("vdd", "high"), ("cap_column", [float("nan")] * 13), ("read_current", {"0": [1.0]})):
        data = copy.deepcopy(flat_blocks())
        data[key] = value
        with pytest.raises(margin.BlockResultError):
            margin.Blocks.from_dict(data)


def test_spice_number():
    print("SPICE suffixes are read, and a word is refused")
    assert margin.spice_number("0.30u") == pytest.approx(0.3e-6)
    assert margin.spice_number("5.1e-14") == pytest.approx(5.1e-14)
    assert margin.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(margin.BlockResultError):
        margin.spice_number("wide")


def test_run_lines_garbled_or_missing():
    print("a run's result lines must be there and whole")
    rows = block_runs.lines_starting("trip 0 xinp 0 -1e-4\nother\n", "trip", 4)
    assert rows == [["0", "xinp", "0", "-1e-4"]]
    with pytest.raises(block_runs.BlockRunError):
        block_runs.lines_starting("trip 0 xinp\n", "trip", 4)
    with pytest.raises(block_runs.BlockRunError):
        block_runs.lines_starting("nothing here\n", "trip", 4)


def test_kit_mismatch_read(tmp_path):
    print("threshold coefficients come from the kit's mismatch file beside its corner library")
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text((CASES / "moslv_mismatch.lib").read_text())
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n")
    assert block_runs.kit_mismatch(header) == {"nmos": 0.0039, "pmos": 0.0022}
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(block_runs.BlockRunError):
        block_runs.kit_mismatch(header)


def test_stepped_subcircuit():
    print("gate sources go on the devices that drive the chosen nets, and sizes are read")
    text = (CASES / "sense_subcircuit.spice").read_text()
    stepped, devices = block_runs.stepped_subcircuit(text, "weyrbl_sense", {"MIDP", "MIDN"})
    assert [fields[0] for fields in devices] == ["xinp", "xinn"]
    assert "vstep_xinp INP_xinp INP 0" in stepped
    assert "xinp MIDP INP_xinp TAIL VSS sg13_lv_nmos" in stepped
    assert block_runs.device_size(devices[0]) == (pytest.approx(5e-6), pytest.approx(0.4e-6))
    with pytest.raises(block_runs.BlockRunError):
        block_runs.stepped_subcircuit(text, "weyrbl_none", {"MIDP"})


def test_block_runs_refuse_unknown_mode():
    print("the command takes no argument or 'offset', and refuses anything else")
    with pytest.raises(block_runs.BlockRunError):
        block_runs.main(["margin"])
