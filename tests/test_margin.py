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
    for row in (5, 15):
        for stored in (0, 1):
            for unselected in (0, 1):
                reads.append({"row": row, "stored": stored, "unselected": unselected, "row_at": 6e-9,
                              "row_fall_at": 9e-9, "rwlb_at": 6e-9, "sense_at": 8e-9, "vref": VDD - 0.25, "vrefi": VDD - 0.25,
                              "rwlb": 0.02, "rbl": [0.5 if stored == 0 else VDD] * 16})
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
        "stop_delay": 0.0,
        "integration_time": 200e-12,
        "offset_nominal": 0.0,
        "offset_sensitivity": {"xinp": 1.0, "xinn": -1.0},
        "offset_device_sigma": {"xinp": 3e-3, "xinn": 4e-3},
        "read_sensitivity": {"xra": 2.0},
        "read_device_sigma": {"xra": 0.02},
        "noise_frequency": np.logspace(6, 11, 101).tolist(),
        "noise_density": [10e-9] * 101,
        "offset_systematic": {"0": -0.02, "1": 0.01},
        "macro": reads,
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
    assert margin.log10_macro_failure(margin.log10_failure(-0.5, 0.01), 256) == 0.0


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
    print("the macro fed back agrees to 0 mV, and a planted 10 mV shift is found wherever it sits")
    model = {(0, 0): -0.40, (0, 1): -0.39, (1, 0): 0.24, (1, 1): 0.25}
    macro = {key: [value] * 4 for key, value in model.items()}
    assert margin.agreement(model, macro) == 0.0
    for key in model:
        for position in (0, 3):
            for shift in (0.010, -0.010):
                planted = {other: list(values) for other, values in macro.items()}
                planted[key][position] += shift
                assert margin.agreement(model, planted) == pytest.approx(0.010)
                reversed_order = {other: planted[other][::-1] for other in reversed(list(planted))}
                assert margin.agreement(dict(reversed(list(model.items()))), reversed_order) == pytest.approx(0.010)
    with pytest.raises(margin.BlockResultError):
        margin.agreement(model, {(0, 0): [-0.40]})
    with pytest.raises(margin.BlockResultError):
        margin.agreement(model, {**macro, (1, 1): []})
    with pytest.raises(margin.BlockResultError):
        margin.agreement(model, {**macro, (0, 1): [float("nan")]})


def fed_back(data):
    """Block results whose macro bitlines are the model's own, so the two agree exactly."""
    blocks = margin.Blocks.from_dict(data)
    for read in data["macro"]:
        level = margin.bitline_at_sense(blocks, read["stored"], read["unselected"], margin.DRAWN_HEIGHT)
        read["rbl"] = [level] * 16
    return data


def test_agreement_against_fed_back_macro_read():
    print("the model against its own bitlines gives 0 mV, and 10 mV planted in any read of either row gives 10 mV")
    data = fed_back(flat_blocks(leakage=1e-9, coupling=0.4e-15))
    assert margin.evaluate(margin.Blocks.from_dict(data))["agreement"] == pytest.approx(0.0, abs=1e-9)
    for index in range(len(data["macro"])):
        for column, shift in ((0, 0.010), (15, -0.010)):
            planted = copy.deepcopy(data)
            planted["macro"][index]["rbl"][column] += shift
            assert margin.evaluate(margin.Blocks.from_dict(planted))["agreement"] == pytest.approx(0.010, abs=1e-9)
            planted["macro"].reverse()
            assert margin.evaluate(margin.Blocks.from_dict(planted))["agreement"] == pytest.approx(0.010, abs=1e-9)


def test_macro_timing_and_reference():
    print("the row edge, the sense instant and VREFI of each level come from the macro's reads")
    data = flat_blocks()
    for index, read in enumerate(data["macro"]):
        read["sense_at"] = 7.2e-9 + (0.2e-9 if index % 2 else 0.0)
        read["vrefi"] = VDD - 0.25 + (0.008 if read["stored"] else -0.012) + (0.002 if read["row"] == 15 else 0.0)
    blocks = margin.Blocks.from_dict(data)
    assert blocks.row_to_sense() == pytest.approx(1.3e-9)
    assert margin.bitline_at_sense(blocks, 0, 0, 16) == pytest.approx(VDD - 20e-6 * 1.3e-9 / 40e-15, abs=1e-6)
    assert blocks.reference_level(0) == pytest.approx(VDD - 0.261)
    assert blocks.reference_level(1) == pytest.approx(VDD - 0.241)
    assert blocks.reference_error() == pytest.approx(0.001)
    result = margin.evaluate(blocks)
    drawn = result["heights"]["16"]["levels"]
    swing = 20e-6 * 1.3e-9 / 40e-15
    assert drawn["1"]["window"] == pytest.approx(0.241, abs=1e-6)
    assert drawn["1"]["margin"] == pytest.approx(0.241 - 0.01 - 0.001, abs=1e-6)
    assert drawn["0"]["window"] == pytest.approx(swing - 0.261, abs=1e-6)
    assert result["macro_window"]["1"] == pytest.approx(0.240, abs=1e-9)
    assert result["macro_window"]["0"] == pytest.approx(VDD - 0.262 - 0.5, abs=1e-9)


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
    data["macro"] = data["macro"][:7]
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)
    data = flat_blocks()
    data["macro"][2]["rbl"] = data["macro"][2]["rbl"][:15]
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)
    data = flat_blocks()
    del data["macro"][5]["vrefi"]
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)


def test_garbled_block_result_fails():
    print("a garbled or non-finite block result stops the model")
    for key, value in (("vdd", "high"), ("cap_column", [float("nan")] * 13), ("read_current", {"0": [1.0]})):
        data = copy.deepcopy(flat_blocks())
        data[key] = value
        with pytest.raises(margin.BlockResultError):
            margin.Blocks.from_dict(data)


def test_row_pulse_ends_the_discharge():
    print("a row pulse that ends before the sense instant holds RBL at its level from the row's fall")
    data = flat_blocks()
    for index, read in enumerate(data["macro"]):
        read["row_fall_at"] = 6.7e-9 + (0.2e-9 if index % 2 else 0.0)
    blocks = margin.Blocks.from_dict(data)
    assert blocks.row_width() == pytest.approx(0.8e-9)
    assert blocks.sense_interval() == pytest.approx(0.8e-9)
    assert margin.bitline_at_sense(blocks, 0, 0, 16) == pytest.approx(VDD - 20e-6 * 0.8e-9 / 40e-15, abs=1e-6)
    data["stop_delay"] = -0.1e-9
    assert margin.Blocks.from_dict(data).sense_interval() == pytest.approx(0.7e-9)
    for read in data["macro"]:
        read["row_fall_at"] = 8.5e-9
    assert margin.Blocks.from_dict(data).sense_interval() == pytest.approx(2e-9)
    data["macro"][2]["row_fall_at"] = 5.9e-9
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)


def test_garbled_macro_read_fails():
    print("a macro read that is not finite, off the supply, garbled or sensed before its row edge stops the model")
    for name, value in (("rbl", [float("nan")] * 16), ("vrefi", float("inf")), ("rbl", [-10.0] * 16),
                        ("vref", "low"), ("sense_at", 5e-9), ("row", "five")):
        data = flat_blocks()
        data["macro"][3][name] = value
        with pytest.raises(margin.BlockResultError):
            margin.Blocks.from_dict(data)
    data = flat_blocks()
    data["macro"][6]["row"] = 14
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)


def test_macro_read_lines():
    print("the macro's printed lines give eight reads, each with its row, data and sixteen bitlines")
    text = (CASES / "macro_read.log").read_text()
    reads = block_runs.macro_results(text)
    assert [(read["row"], read["stored"], read["unselected"]) for read in reads] == [
        (5, 0, 0), (15, 1, 0), (5, 0, 1), (15, 1, 1), (5, 1, 0), (15, 0, 0), (5, 1, 1), (15, 0, 1)]
    assert reads[2]["rbl"][15] == pytest.approx(0.55 + 15e-4 + 1e-3)
    assert reads[1]["vrefi"] == pytest.approx(0.950)
    assert reads[1]["sense_at"] - reads[1]["row_at"] == pytest.approx(1.7e-9)
    assert reads[1]["row_fall_at"] - reads[1]["row_at"] == pytest.approx(0.9e-9)
    data = flat_blocks()
    data["macro"] = reads
    assert margin.Blocks.from_dict(data).reference_level(0) == pytest.approx(0.9495)
    assert reads[0]["rwlb"] == pytest.approx(0.025)

    lines = text.splitlines()
    for broken in ([line for line in lines if line != "macro_rbl 3 2 7 5.507000e-01"],
                   [line for line in lines if not line.startswith("macro_edge 4 1 ")],
                   [line for line in lines if not line.startswith("macro_rbl 2 ")],
                   [line + " 1.0" if line.startswith("macro_edge 2 2") else line for line in lines],
                   [line for line in lines if not line.startswith("macro_edge")]):
        with pytest.raises(block_runs.BlockRunError):
            block_runs.macro_results("\n".join(broken))
    with pytest.raises(ValueError):
        block_runs.macro_results(text.replace("macro_rbl 1 1 4 5.504000e-01", "macro_rbl 1 1 4 low"))
    data["macro"] = block_runs.macro_results(text.replace("macro_rbl 1 1 4 5.504000e-01", "macro_rbl 1 1 4 nan"))
    with pytest.raises(margin.BlockResultError):
        margin.Blocks.from_dict(data)


def test_macro_deck_from_read_bench():
    print("the macro's deck is the read bench written out, with signoff's netlist and the model's prints")
    cells = {"weyrbl_bitcell", "weyrbl_precharge", "weyrbl_sense", "weyrbl_inv", "weyrbl_nand2", "weyrbl_nand3",
             "weyrbl_flop", "weyrbl_write_driver", "weyrbl_decoder", "weyrbl_control", "weyrbl_power",
             "weyrbl_retention", "weyrbl_monitor", "weyrbl_nor2", "weyrbl_isolation", "weyrbl_column"}
    text = block_runs.macro_deck(cells)
    lines = text.splitlines()
    assert lines[0] == block_runs.READ_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert not any(line.startswith(".include") for line in lines[3:])
    assert ".subckt weyrbl_array" in text and "xarr clk sae" in text
    assert not any(line.startswith("+") for line in lines)
    first = lines.index(".control")
    assert lines[first + 1] == block_runs.MACRO_SAVES
    assert text.index("macro_edge") > text.rindex("tran 20p")
    assert text.rindex("macro_edge") < text.rindex(".endc") < text.rindex(".end")
    with pytest.raises(block_runs.BlockRunError):
        block_runs.macro_deck(cells - {"weyrbl_column"})


def test_sink_devices_from_decoder():
    print("the word's RWLB sink takes the decoder's own RWLB stage of row 5 and its footer")
    text = (CASES / "decoder_subcircuit.spice").read_text()
    assert block_runs.sink_devices(text).splitlines() == [
        "xsink5_n_model rwlb rwl foot 0 sg13_lv_nmos w=8u l=0.13u ng=1",
        "xsink5_p_model rwlb rwl vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1",
        "xfooter_model foot vdd 0 0 sg13_lv_nmos w=30u l=0.13u ng=3",
    ]
    with pytest.raises(block_runs.BlockRunError):
        block_runs.sink_devices(text.replace("xfooter FOOT", "xfoot FOOT"))
    with pytest.raises(block_runs.BlockRunError):
        block_runs.sink_devices(text.replace("xsink5_n RWLB5 SINK5 FOOT", "xsink5_n RWLB5 SINK5 OTHER"))
    with pytest.raises(block_runs.BlockRunError):
        block_runs.sink_devices(text.replace("weyrbl_decoder", "weyrbl_other"))


def edge_waveforms(folder, precharge_at=25.3e-9, columns=18):
    """A macro run of known edges: PCH_N up at precharge_at, RWLB down and RWL up around 26.3 ns."""
    time = np.arange(20e-9, 30e-9, 10e-12)
    rwl = np.interp(time, [26.2e-9, 26.4e-9], [0.0, VDD])
    rwlb = np.interp(time, [26.15e-9, 26.35e-9], [VDD, 0.05])
    pch = np.interp(time, [precharge_at - 50e-12, precharge_at + 50e-12], [0.0, VDD])
    waves = [rwl, rwlb, rwl, rwlb, rwl, rwlb, rwl, rwlb, pch][: columns // 2]
    np.savetxt(folder / "macro_run1.txt", np.column_stack([column for wave in waves for column in (time, wave)]))
    reads = flat_blocks()["macro"]
    for read in reads:
        read["row_at"] = 26.3e-9
    return reads


def pwl_points(text, name):
    block = text.split(f"{name} ")[1].split("+ )")[0]
    return np.array([[float(value) for value in line[2:].split()] for line in block.splitlines()[1:]])


def test_row_edges_replayed_at_three_ns(tmp_path):
    print("the macro's row edges are replayed with RWL at VDD/2 at 3 ns, PCH_N 1 ns before")
    reads = edge_waveforms(tmp_path)
    block_runs.row_edges(tmp_path, reads, VDD)
    text = (tmp_path / "row_edges.spice").read_text()
    rwl, rwlb, pch = (pwl_points(text, name) for name in ("vrwl", "vrwlb", "vpch"))
    assert np.interp(3e-9, rwl[:, 0], rwl[:, 1]) == pytest.approx(VDD / 2, abs=1e-3)
    assert np.interp(2.95e-9, rwlb[:, 0], rwlb[:, 1]) == pytest.approx((VDD + 0.05) / 2, abs=1e-3)
    assert np.interp(2.0e-9, pch[:, 0], pch[:, 1]) == pytest.approx(VDD / 2, abs=1e-3)
    assert rwl[0, 0] == 0.0 and rwl[0, 1] == pytest.approx(0.0) and rwlb[0, 1] == pytest.approx(VDD)
    assert np.all(np.diff(rwl[:, 0]) > 0)


def test_row_edges_refuse_bad_waveforms(tmp_path):
    print("a precharge edge outside the window or a waveform file of the wrong shape stops the model")
    for precharge_at in (23.5e-9, 26.25e-9):
        reads = edge_waveforms(tmp_path, precharge_at=precharge_at)
        with pytest.raises(block_runs.BlockRunError):
            block_runs.row_edges(tmp_path, reads, VDD)
    reads = edge_waveforms(tmp_path, columns=16)
    with pytest.raises(block_runs.BlockRunError):
        block_runs.row_edges(tmp_path, reads, VDD)
    (tmp_path / "macro_run1.txt").write_text("0 1\n")
    with pytest.raises(block_runs.BlockRunError):
        block_runs.row_edges(tmp_path, reads, VDD)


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
