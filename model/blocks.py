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


def run_deck(deck):
    print(f"model: running {deck.name}", flush=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, timeout=1200)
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


def bitcell_currents(folder, env):
    run_deck(write_deck(DECKS / "bitcell_dc.sp", folder, env))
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


def coupling(folder, env):
    text = run_deck(write_deck(DECKS / "coupling.sp", folder, env))
    precharge, row = (float(value) for value in lines_starting(text, "coupling", 2)[0])
    delay = float(lines_starting(text, "stack", 1)[0][0])
    return {"coupling_charge": precharge + row, "stack_delay": delay}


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


def systematic_offset(folder, env):
    """Offset of the nominal sense amplifier beside the other columns, for both of their data."""
    source = OFFSET_DECK.read_text()
    source = re.sub(r"^\.include \.\./cells/.*$", "", source, flags=re.M)
    source = source.replace(".include stimulus/", f".include {OFFSET_DECK.parent}/stimulus/")
    source = source.replace("* weyrbl sense amplifier offset\n",
                            "* weyrbl sense amplifier offset\n.include header.spice\n.include cells.spice\n", 1)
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


def column_read(folder, env):
    text = run_deck(write_deck(DECKS / "column_read.sp", folder, env))
    rows = lines_starting(text, "column", 8)
    if len(rows) != 4:
        raise BlockRunError("model: column reads are missing")
    reads = []
    for stored, unselected, row_at, sense_at, rbl, vrefi, vref, vrefi_next in rows:
        reads.append({"stored": int(stored), "unselected": int(unselected),
                      "row_at": float(row_at), "sense_at": float(sense_at),
                      "rbl": float(rbl), "vrefi": float(vrefi), "vref": float(vref),
                      "vrefi_next": float(vrefi_next)})
    return {"column": reads}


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
    if arguments == ["offset"]:
        offset_spread(folder, env, netlist_text, coefficients)
        return

    blocks = {"corner": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]),
              "vref": float(env["SIGNOFF_VDD"]) - 0.25, "threshold_mismatch": coefficients}
    blocks.update(bitcell_currents(folder, env))
    blocks.update(capacitance(folder, env))
    blocks.update(coupling(folder, env))
    blocks.update(sense_offset(folder, env, netlist_text, coefficients))
    blocks.update(read_spread(folder, env, netlist_text, coefficients))
    blocks.update(sense_noise(folder, env))
    blocks.update(systematic_offset(folder, env))
    blocks.update(column_read(folder, env))
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))

    result = margin.evaluate(margin.Blocks.from_dict(blocks))
    (folder / "model.json").write_text(json.dumps(result, indent=1))
    for name, value in margin.figures(result).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BlockRunError, margin.BlockResultError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
