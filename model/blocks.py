#!/usr/bin/env python3
# weyrbl model block runs

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import margin

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
OFFSET_DECK = ROOT / "benches" / "offset.sp"
READ_DECK = ROOT / "benches" / "read.sp"

# macro nets that the read bench leaves unsaved
MACRO_SAVES = "save v(xarr.rwlb5) v(xarr.rwlb15) v(xarr.pch_n) v(vref)"
MACRO_COLUMNS = 16
MACRO_ROWS = {1: 5, 2: 15}
MACRO_WAVEFORMS = 18
ROW_EDGE_AT = 3e-9

# levels above the leaf cells, which signoff's netlist does not hold
PARENT_CELLS = {"weyrbl_array"}

# gate step for the sensitivities, small against the devices' own spread
THRESHOLD_STEP = 0.01

# devices of the sense latch and of the read path, picked by the nets they drive
SENSE_CORE_NETS = {"TAIL", "MIDP", "MIDN", "SETB", "RESETB"}
READ_PATH_NETS = {"RBL", "MID"}


class BlockRunError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"model: missing {', '.join(missing)}; run it through signoff")
    return {name: os.environ[name] for name in names}


def subcircuit(netlist_text, name):
    """Device lines of one subcircuit: (name, drain, gate, source, bulk, model, rest)."""
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BlockRunError(f"model: no subcircuit {name} in the netlist")
    devices = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5].startswith("sg13_lv_"):
            devices.append(fields)
    return match.group(1).split(), devices


def device_size(fields):
    values = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
    try:
        return margin.spice_number(values["w"]), margin.spice_number(values["l"])
    except KeyError as missing:
        raise BlockRunError(f"model: device {fields[0]} has no {missing}") from None


def stepped_subcircuit(netlist_text, name, nets):
    """A copy of a subcircuit with a gate source on every device that drives one of nets."""
    ports, devices = subcircuit(netlist_text, name)
    lines = [f".subckt {name}_stepped {' '.join(ports)}"]
    stepped = []
    for fields in devices:
        device, drain, gate, source, bulk = fields[:5]
        if drain.upper() in nets or source.upper() in nets:
            stepped.append(fields)
            lines.append(f"vstep_{device} {gate}_{device} {gate} 0")
            lines.append(" ".join([device, drain, f"{gate}_{device}", source, bulk] + fields[5:]))
        else:
            lines.append(" ".join(fields))
    lines.append(f".ends {name}_stepped")
    if not stepped:
        raise BlockRunError(f"model: no device of {name} drives {sorted(nets)}")
    return "\n".join(lines) + "\n", stepped


def write_deck(source, folder, env, replacements=(), text=None, name=None):
    """Write a deck into the run folder with signoff's header and netlist, from a file or a text."""
    text = source.read_text() if text is None else text
    name = source.name if name is None else name
    text = text.replace(".include header.spice", f".include {env['SIGNOFF_HEADER']}")
    text = text.replace(".include cells.spice", f".include {env['SIGNOFF_NETLIST']}")
    for old, new in replacements:
        if old not in text:
            raise BlockRunError(f"model: {name} has no {old!r}")
        text = text.replace(old, new)
    deck = folder / name
    deck.write_text(text)
    return deck


def run_deck(deck, timeout=1200):
    print(f"model: running {deck.name}", flush=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BlockRunError(f"model: {deck.name} ended with {result.returncode}\n{tail}")
    if re.search(r"^Error", text, re.M):
        raise BlockRunError(f"model: {deck.name} printed an error, see {log}")
    return text


def lines_starting(text, word, fields):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == word:
            if len(parts) != fields + 1:
                raise BlockRunError(f"model: garbled line {line!r}")
            rows.append(parts[1:])
    if not rows:
        raise BlockRunError(f"model: no '{word}' line in the run")
    return rows


def kit_mismatch(header):
    """Threshold mismatch coefficients (V um) from the kit's model files."""
    match = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", Path(header).read_text(), re.M)
    if not match:
        raise BlockRunError("model: the header names no cornerMOSlv.lib")
    text = (Path(match.group(1)) / "sg13g2_moslv_mismatch.lib").read_text()
    coefficients = {}
    for kind in ("nmos", "pmos"):
        found = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BlockRunError(f"model: no threshold mismatch for {kind} in the kit")
        coefficients[kind] = float(found.group(1))
    return coefficients


def threshold_sigmas(devices, coefficients):
    sigmas = {}
    for fields in devices:
        kind = "pmos" if fields[5].endswith("pmos") else "nmos"
        width, length = device_size(fields)
        sigmas[fields[0]] = margin.threshold_sigma(coefficients[kind], width, length)
    return sigmas


# the decoder's nets as the bitcell deck names them, with the sink driven from RWL
SINK_NETS = {"RWLB5": "rwlb", "SINK5": "rwl", "FOOT": "foot", "VDDA": "vdd", "ISO_N": "vdd", "VSS": "0"}
SINK_DEVICES = ("xsink5_n", "xsink5_p", "xfooter")


def sink_devices(netlist_text):
    """The decoder's RWLB stage of row 5 and the footer that it shares, as lines of the bitcell deck."""
    match = re.search(r"^\.subckt weyrbl_decoder .*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BlockRunError("model: no subcircuit weyrbl_decoder in the netlist")
    found = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower() in SINK_DEVICES:
            nets = [SINK_NETS.get(net.upper()) for net in fields[1:5]]
            if None in nets:
                raise BlockRunError(f"model: the decoder's {fields[0]} sits on nets the bitcell deck lacks")
            found[fields[0].lower()] = " ".join([f"{fields[0]}_model"] + nets + fields[5:])
    missing = set(SINK_DEVICES) - set(found)
    if missing:
        raise BlockRunError(f"model: no {', '.join(sorted(missing))} in the decoder")
    return "\n".join(found[name] for name in SINK_DEVICES)


def bitcell_currents(folder, env, netlist_text):
    run_deck(write_deck(DECKS / "bitcell_dc.sp", folder, env, [("* SINK_DEVICES", sink_devices(netlist_text))]))
    tables = {}
    for stored in (0, 1):
        for selected in (0, 1):
            data = np.loadtxt(folder / f"bitcell_s{stored}_r{selected}.txt", ndmin=2)
            if data.shape[1] != 2 or len(data) < 10:
                raise BlockRunError("model: bitcell sweep has the wrong shape")
            tables[(stored, selected)] = data
    levels = tables[(0, 1)][:, 0]
    return {
        "rbl_levels": levels.tolist(),
        "read_current": {str(stored): tables[(stored, 1)][:, 1].tolist() for stored in (0, 1)},
        "leakage": {str(stored): tables[(stored, 0)][:, 1].tolist() for stored in (0, 1)},
    }


def capacitance(folder, env):
    text = run_deck(write_deck(DECKS / "capacitance.sp", folder, env))
    rows = np.array(lines_starting(text, "capacitance", 4), dtype=float)
    return {"cap_levels": rows[:, 0].tolist(), "cap_column": rows[:, 1].tolist(),
            "cap_foot": rows[:, 2].tolist(), "cap_selected": rows[:, 3].tolist()}


def row_edges(folder, macro, vdd):
    """PWL sources of PCH_N, RWL and RWLB from the macro's read of 0 in row 5, with RWL at VDD/2 at 3 ns."""
    read = next(read for read in macro if read["row"] == 5 and read["stored"] == 0 and read["unselected"] == 0)
    data = np.loadtxt(folder / "macro_run1.txt", ndmin=2)
    if data.shape[1] != MACRO_WAVEFORMS:
        raise BlockRunError("model: the macro's waveforms have the wrong shape")
    time = data[:, 0] - read["row_at"] + ROW_EDGE_AT
    kept = (time > 0.5e-9) & (time < ROW_EDGE_AT + 2.5e-9)
    if np.count_nonzero(kept) < 20 or np.any(np.diff(time[kept]) <= 0):
        raise BlockRunError("model: the macro's row edge has too few points")
    precharge_at = time[kept][np.argmax(data[kept, 17] > vdd / 2)]
    if not 0.6e-9 < precharge_at < ROW_EDGE_AT - 0.2e-9 or data[kept, 17][0] > vdd / 2:
        raise BlockRunError("model: PCH_N does not rise between 0.6 ns and the row edge")
    lines = []
    for name, node, column in (("vpch", "pch_n", 17), ("vrwl", "rwl", 1), ("vrwlb", "rwlb", 3)):
        points = [(0.0, data[kept, column][0])] + list(zip(time[kept], data[kept, column]))
        lines.append(f"{name} {node} 0 pwl(")
        lines.extend(f"+ {moment:.6e} {level:.6f}" for moment, level in points)
        lines.append("+ )")
    (folder / "row_edges.spice").write_text("* row edges of the macro's read (written by blocks.py)\n"
                                            + "\n".join(lines) + "\n")


def coupling(folder, env, macro):
    row_edges(folder, macro, float(env["SIGNOFF_VDD"]))
    text = run_deck(write_deck(DECKS / "coupling.sp", folder, env,
                               [(".include row_edges.spice", f".include {folder / 'row_edges.spice'}")]))
    precharge, row = (float(value) for value in lines_starting(text, "coupling", 2)[0])
    delay = float(lines_starting(text, "stack", 1)[0][0])
    stop = float(lines_starting(text, "stop", 1)[0][0])
    return {"coupling_charge": precharge + row, "stack_delay": delay, "stop_delay": stop}


def stepped_runs(folder, env, netlist_text, cell, nets, deck_name, word):
    """Run a deck over a stepped copy of a cell: the nominal figure and one figure a device."""
    stepped, devices = stepped_subcircuit(netlist_text, cell, nets)
    (folder / "stepped.spice").write_text(stepped)
    names = [fields[0] for fields in devices]
    deck = write_deck(DECKS / deck_name, folder, env, [
        (".include stepped.spice", f".include {folder / 'stepped.spice'}"),
        ("( DEVICES )", "( " + " ".join([names[0]] + names) + " )"),
        ("STEP", f"{THRESHOLD_STEP}")])
    text = run_deck(deck)
    rows = lines_starting(text, word, 4)
    if len(rows) != len(names) + 1 or [row[1] for row in rows[1:]] != names:
        raise BlockRunError(f"model: {deck_name} runs are missing")
    nominal = float(rows[0][3])
    stepped_values = {device: float(value) for _, device, _, value in rows[1:]}
    return text, nominal, stepped_values, devices


def sense_offset(folder, env, netlist_text, coefficients):
    text, nominal, trips, devices = stepped_runs(folder, env, netlist_text, "weyrbl_sense", SENSE_CORE_NETS,
                                                 "sense_offset.sp", "trip")
    integration = float(lines_starting(text, "integration", 1)[0][0])
    sensitivity = {device: (trip - nominal) / THRESHOLD_STEP for device, trip in trips.items()}
    return {"integration_time": integration, "offset_nominal": nominal,
            "offset_sensitivity": sensitivity,
            "offset_device_sigma": threshold_sigmas(devices, coefficients)}


def read_spread(folder, env, netlist_text, coefficients):
    _, nominal, currents, devices = stepped_runs(folder, env, netlist_text, "weyrbl_bitcell", READ_PATH_NETS,
                                                 "read_step.sp", "current")
    if not nominal > 0:
        raise BlockRunError("model: no read current at the reference level")
    sensitivity = {device: (current / nominal - 1) / THRESHOLD_STEP for device, current in currents.items()}
    return {"read_sensitivity": sensitivity,
            "read_device_sigma": threshold_sigmas(devices, coefficients)}


def sense_noise(folder, env):
    run_deck(write_deck(DECKS / "sense_noise.sp", folder, env))
    data = np.loadtxt(folder / "noise_density.txt", ndmin=2)
    if data.shape[1] != 2:
        raise BlockRunError("model: noise density has the wrong shape")
    return {"noise_frequency": data[:, 0].tolist(), "noise_density": data[:, 1].tolist()}


def defined_cells(netlist_text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def bench_text(path, cells, seen=()):
    """A bench's text with its includes written out, less the cells that signoff's netlist defines."""
    if path in seen:
        raise BlockRunError(f"model: {path.name} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if not match or match.group(1) in ("header.spice", "cells.spice") or match.group(1).startswith("/"):
            lines.append(line)
            continue
        included = (path.parent / match.group(1)).resolve()
        if included.parent == ROOT / "cells" and included.stem.lower() in cells:
            continue
        if included.parent == ROOT / "cells" and included.stem.lower() not in PARENT_CELLS:
            raise BlockRunError(f"model: {included.stem} is not in the bench's cells, so its schematic would stand in")
        if not included.is_file():
            raise BlockRunError(f"model: {path.name} includes {match.group(1)}, which does not exist")
        lines.append(f"* {match.group(1)} written out")
        lines.extend(bench_text(included, cells, seen + (path,)).splitlines())
    return "\n".join(lines) + "\n"


def signoff_bench(path, cells):
    """A bench of benches/ as signoff would run it: its title, signoff's header and netlist, the rest."""
    text = re.sub(r"\n\+", "  ", bench_text(path, cells))
    title, _, rest = text.partition("\n")
    if not title.startswith("*"):
        raise BlockRunError(f"model: {path.name} has no title line")
    return f"{title}\n.include header.spice\n.include cells.spice\n{rest}"


def systematic_offset(folder, env, cells):
    """Offset of the nominal sense amplifier beside the other columns, for both of their data."""
    source = signoff_bench(OFFSET_DECK, cells)
    offsets = {}
    for others in (0, 1):
        deck = write_deck(OFFSET_DECK, folder, env, [(".param others=1", f".param others={others}")],
                          text=source, name=f"offset_others{others}.sp")
        text = run_deck(deck)
        found = re.findall(r"^offset_mv\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise BlockRunError("model: the offset deck printed no offset")
        offsets[str(others)] = float(found[0]) * 1e-3
    return {"offset_systematic": offsets}


MACRO_MEASURES = """
* model: row edges, sense instant and bitlines of each read
* The sense instant is the read bench's own, 20 ps before SAEG crosses 10% of VDD.
foreach run 1 2 3 4
  setplot tran$run
  foreach read 1 2
    let row = 5 + 10*($read eq 2)
    set row = "$&row"
    let from = 20n*$read
    let row_at = -1
    let rwlb_at = -1
    let sense_start = -1
    let row_fall_at = -1
    meas tran row_at when v(xarr.rwl$row)=$&vhalf rise=1 from=$&from
    meas tran row_fall_at when v(xarr.rwl$row)=$&vhalf fall=1 from=$&from
    meas tran rwlb_at when v(xarr.rwlb$row)=$&vhalf fall=1 from=$&from
    meas tran sense_start when v(xarr.saeg)=$&vsaeg rise=$read from=20n
    if row_at lt 0 or row_fall_at lt 0 or rwlb_at lt 0 or sense_start lt 0
      echo "model: an edge of read $read in run $run is missing"
      quit 1
    end
    let sense_at = sense_start - 20p
    let vref_at = -10
    let vrefi_at = -10
    let sink_at = -10
    meas tran vref_at find v(vref) at=$&sense_at
    meas tran vrefi_at find v(xarr.vrefi) at=$&sense_at
    meas tran sink_at find v(xarr.rwlb$row) at=$&sense_at
    echo "macro_edge $run $read $&row_at $&rwlb_at $&sense_at $&vref_at $&vrefi_at $&sink_at $&row_fall_at"
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let rbl_at = -10
      meas tran rbl_at find v(xarr.xcol{$column}.rbl) at=$&sense_at
      echo "macro_rbl $run $read $column $&rbl_at"
    end
  end
  wrdata macro_run{$run}.txt v(xarr.rwl5) v(xarr.rwlb5) v(xarr.rwl15) v(xarr.rwlb15) v(xarr.saeg) v(xarr.vrefi) v(xarr.xcol0.rbl) v(xarr.xcol15.rbl) v(xarr.pch_n)
end
"""


def macro_deck(cells):
    """The read bench's text with the saves and prints that the model needs."""
    text = signoff_bench(READ_DECK, cells)
    if "\n.control\n" not in text or "\n.endc\n" not in text:
        raise BlockRunError("model: the read bench has no control block")

    # saves ahead of the first transient, prints after the bench's own figures
    text = text.replace("\n.control\n", f"\n.control\n{MACRO_SAVES}\n", 1)
    head, _, tail = text.rpartition("\n.endc\n")
    return f"{head}\n{MACRO_MEASURES}\n.endc\n{tail}"


def macro_results(text):
    """Row edges, sense instants and levels of the macro's eight reads, from its printed lines."""
    reads = {}
    for run, read, row_at, rwlb_at, sense_at, vref, vrefi, rwlb, row_fall_at in lines_starting(text, "macro_edge", 9):
        stored, unselected = divmod(int(run) - 1, 2)
        reads[(int(run), int(read))] = {
            "row": MACRO_ROWS[int(read)], "stored": stored if read == "1" else 1 - stored,
            "unselected": unselected, "row_at": float(row_at), "row_fall_at": float(row_fall_at),
            "rwlb_at": float(rwlb_at),
            "sense_at": float(sense_at), "vref": float(vref), "vrefi": float(vrefi), "rwlb": float(rwlb),
            "rbl": {}}
    for run, read, column, rbl in lines_starting(text, "macro_rbl", 4):
        key = (int(run), int(read))
        if key not in reads:
            raise BlockRunError(f"model: macro bitline of read {read} in run {run} has no edges")
        reads[key]["rbl"][int(column)] = float(rbl)
    if set(reads) != {(run, read) for run in (1, 2, 3, 4) for read in (1, 2)}:
        raise BlockRunError("model: the macro read misses a run or a row")
    for read in reads.values():
        if set(read["rbl"]) != set(range(MACRO_COLUMNS)):
            raise BlockRunError("model: the macro read misses a column")
        read["rbl"] = [read["rbl"][column] for column in range(MACRO_COLUMNS)]
    return [reads[key] for key in sorted(reads)]


def macro_read(folder, env, cells):
    """The macro's own read, the read bench of the whole array, with the model's prints."""
    deck = write_deck(READ_DECK, folder, env, text=macro_deck(cells), name="macro_read.sp")
    text = run_deck(deck, timeout=7200)
    figures = dict(re.findall(r"^(sense_window_mv|read_access_ns)\s*=\s*(\S+)", text, re.M))
    if set(figures) != {"sense_window_mv", "read_access_ns"}:
        raise BlockRunError("model: the macro read printed no window or access")
    print(f"model: macro read, window {float(figures['sense_window_mv']):.1f} mV, "
          f"access {float(figures['read_access_ns']):.3f} ns", flush=True)
    return {"macro": macro_results(text)}


def offset_spread(folder, env, netlist_text, coefficients):
    """The model's offset spread alone, the shortest run that a slip in the sense amplifier moves."""
    terms = sense_offset(folder, env, netlist_text, coefficients)
    sigma = margin.combined_sigma(terms["offset_sensitivity"], terms["offset_device_sigma"])
    for device, sensitivity in terms["offset_sensitivity"].items():
        print(f"model: {device} moves the offset by {sensitivity:+.3f} of its threshold, "
              f"sigma {1e3 * terms['offset_device_sigma'][device]:.2f} mV")
    print(f"offset_sigma_mv = {1e3 * sigma:.6g}")


def main(arguments):
    if arguments not in ([], ["offset"]):
        raise BlockRunError("usage: blocks.py [offset]")
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    coefficients = kit_mismatch(env["SIGNOFF_HEADER"])
    cells = defined_cells(netlist_text)
    if arguments == ["offset"]:
        offset_spread(folder, env, netlist_text, coefficients)
        return

    blocks = {"corner": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]),
              "vref": float(env["SIGNOFF_VDD"]) - 0.25, "threshold_mismatch": coefficients}
    blocks.update(macro_read(folder, env, cells))
    blocks.update(bitcell_currents(folder, env, netlist_text))
    blocks.update(capacitance(folder, env))
    blocks.update(coupling(folder, env, blocks["macro"]))
    blocks.update(sense_offset(folder, env, netlist_text, coefficients))
    blocks.update(read_spread(folder, env, netlist_text, coefficients))
    blocks.update(sense_noise(folder, env))
    blocks.update(systematic_offset(folder, env, cells))
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))

    result = margin.evaluate(margin.Blocks.from_dict(blocks))
    (folder / "model.json").write_text(json.dumps(result, indent=1))
    for term in margin.macro_terms(result):
        print(f"model: from the macro's read, {term}")
    print("model: from block runs, cell currents, RBL capacitance, edge charge, stack delay, offsets and noise")
    for name, value in margin.figures(result).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BlockRunError, margin.BlockResultError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
