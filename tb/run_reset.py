#!/usr/bin/env python3
# weyrbl BIST reset test runner

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "weyrbl_bist_reset_tb"

# The testbench goes first, so its `timescale covers the RTL as well.
SOURCES = [ROOT / "tb" / "weyrbl_bist_reset_tb.sv", ROOT / "rtl" / "weyrbl_bist.sv"]


def build_folder():
    """The folder for this run, under $SIGNOFF_DIR when signoff runs the bench."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "bist_reset"
    return ROOT / "build" / "bist_reset"


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH")
            return 2

    folder = build_folder()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    image = folder / f"{TOP}.vvp"

    # Compile
    print(f"compiling {TOP} in {folder}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", TOP, *map(str, SOURCES)],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(f"error: iverilog failed with exit code {compiled.returncode}")
        for line in (compiled.stdout + compiled.stderr).splitlines()[-15:]:
            print(f"  | {line}")
        return 1

    # Simulate and relay the testbench's lines
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(simulated.stdout + simulated.stderr)
    count = None
    for line in simulated.stdout.splitlines():
        found = re.fullmatch(r"unknown_outputs = (\d+)", line.strip())
        if found:
            count = int(found[1])
        elif line.strip():
            print(f"  {line.strip()}")
    if simulated.returncode != 0 or count is None:
        print(f"error: vvp exited with {simulated.returncode} and printed no unknown_outputs line, see {folder / 'sim.log'}")
        return 1

    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
