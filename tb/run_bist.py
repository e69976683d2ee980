#!/usr/bin/env python3
# weyrbl BIST bench runner

import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
TOP = "weyrbl_bist_bench"
MODULE = "test_weyrbl_bist"
SOURCES = [ROOT / "rtl" / "weyrbl_bist.sv", TB / "weyrbl_stub.sv", TB / "weyrbl_bist_bench.sv"]
CLEAN_TESTS = ["test_clean", "test_system_port", "test_restart"]
LOGGER = " cocotb.bist "


class ResultsError(Exception):
    """A results file that is missing, unreadable or not cocotb's."""


def read_results(path):
    """The tests of a cocotb results file, as [(name, failed, message)]."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"{path} is not readable XML ({error})") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"{path} holds <{root.tag}>, not cocotb's <testsuites>")

    outcomes = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path} has a testcase without a name")

        # Count a skipped test as failed, because it checked nothing
        problems = case.findall("failure") + case.findall("error")
        if problems:
            message = problems[0].get("message") or (problems[0].text or "").strip() or "failed"
        elif case.find("skipped") is not None:
            message = "skipped"
        else:
            message = ""
        outcomes.append((name, bool(message), message.splitlines()[0] if message else ""))
    return outcomes


def build_folder():
    """The folder for this run, under $SIGNOFF_DIR when signoff runs the bench."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "bist"
    return ROOT / "build" / "bist"


def bench_lines(log):
    """The messages of the bench's own logger in a simulation log."""
    if not log.is_file():
        return []
    found = []
    for line in log.read_text(errors="replace").splitlines():
        if LOGGER in line:
            found.append(line.split(LOGGER, 1)[1].strip())
    return found


def tail(log, count=15):
    if not log.is_file():
        return [f"(no log at {log})"]
    return log.read_text(errors="replace").splitlines()[-count:]


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH")
            return 2

    # Keep compiled Python out of the source tree, here and in every simulation
    sys.dont_write_bytecode = True
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    sys.path.insert(0, str(TB))
    try:
        from cocotb_tools.runner import get_runner
        from test_weyrbl_bist import FAULTS
    except (ImportError, SyntaxError) as error:
        print(f"error: the bench cannot be loaded ({error.__class__.__name__}: {error})")
        return 2

    # List the cases, one simulation each
    cases = [("clean", [], CLEAN_TESTS)]
    for name, (fault, _, _) in FAULTS.items():
        plusargs = [f"+{key}={value}" for key, value in fault.items()]
        cases.append((name, plusargs, [f"test_{name}"]))
    expected = sum(len(tests) for _, _, tests in cases)

    # Build once
    base = build_folder()
    shutil.rmtree(base, ignore_errors=True)
    base.mkdir(parents=True)
    runner = get_runner("icarus")
    print(f"building {TOP} in {base}", flush=True)
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=base / "sim", always=True,
                     timescale=("1ns", "1ps"), log_file=base / "build.log")
    except (RuntimeError, SystemExit) as error:
        print(f"error: the bench did not compile ({error}), see {base / 'build.log'}")
        for line in tail(base / "build.log"):
            print(f"  | {line}")
        return 1

    # Run each case
    outcomes = []
    for name, plusargs, tests in cases:
        folder = base / name
        folder.mkdir()
        results = folder / "results.xml"
        print(f"case {name}: {' '.join(plusargs) or 'no fault'}", flush=True)
        try:
            runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=tests, plusargs=plusargs,
                        build_dir=base / "sim", test_dir=folder, results_xml=str(results),
                        log_file=folder / "sim.log")
        except (RuntimeError, SystemExit):
            pass

        # Take the results file, which holds failed tests as well
        try:
            found = read_results(results)
        except ResultsError as error:
            print(f"error: case {name} left no results: {error}")
            for line in tail(folder / "sim.log"):
                print(f"  | {line}")
            return 1
        missing = [test for test in tests if test not in {test_name for test_name, _, _ in found}]
        if missing:
            print(f"error: case {name} did not run {', '.join(missing)}, see {folder / 'sim.log'}")
            return 1

        for line in bench_lines(folder / "sim.log"):
            print(f"  | {line}")
        for test_name, failed, message in found:
            print(f"  {test_name}: {'FAIL, ' + message if failed else 'pass'}")
        outcomes.extend(found)

    # Summarise
    if len(outcomes) < expected:
        print(f"error: {len(outcomes)} tests in the results, {expected} expected")
        return 1
    failed = [test_name for test_name, failing, _ in outcomes if failing]
    print()
    print(f"{len(outcomes)} tests, {len(failed)} failed{': ' + ', '.join(failed) if failed else ''}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
