#!/usr/bin/env python3
"""BIST controller build."""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "weyrbl_bist"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
SLACK_SANITY_NS = 1e6


class FlowError(Exception):
    """A step failed, or left a report that cannot be read."""


def count_route_violations(report_text):
    """Count the violations listed in a detailed-route DRC report."""
    count = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def route_metric_violations(metrics_text):
    """Read the router's own violation count from its metrics JSON."""
    try:
        value = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the route metrics ({error})") from error
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route violation count is not a count: {value!r}")
    return value


def read_sta_log(log_text):
    """Worst setup and hold slack printed by sta_corner.tcl, in ns."""
    slacks = []
    for key in ("worst_setup_ns", "worst_hold_ns"):
        found = re.findall(rf"^{key} (\S+)$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{key} printed {len(found)} times in the STA log")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FlowError(f"{key} is not a number: {found[0]!r}") from error
        # An unconstrained design reports a huge slack, and NaN fails this too
        if not abs(value) < SLACK_SANITY_NS:
            raise FlowError(f"{key} is unconstrained or unreadable: {found[0]}")
        slacks.append(value)
    return tuple(slacks)


def read_applied_sdc(sdc_text):
    """Clock period (ns) and the smallest derate (%) in an SDC written by OpenSTA."""
    periods = re.findall(r"^create_clock\b.*?-period\s+(\S+)", sdc_text, re.MULTILINE)
    if len(periods) != 1:
        raise FlowError(f"expected one clock in the applied SDC, found {len(periods)}")
    period = float(periods[0])

    # Collect design-wide derates only. One limited to an edge, a clock or some
    # objects does not cover every path, so it counts as none.
    derates = {}
    pattern = re.compile(r"^set_timing_derate((?:\s+-\w+)+)\s+([-+0-9.eE]+)\s*$")
    for line in sdc_text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        flags = set(match.group(1).split())
        if flags & {"-rise", "-fall", "-clock", "-data"}:
            continue
        factor = float(match.group(2))
        edges = flags & {"-early", "-late"}
        kinds = flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        for edge in edges:
            for kind in kinds:
                derates[kind, edge] = factor

    # Take the thinnest margin over cells and nets, early and late
    margins = []
    for kind in ("-cell_delay", "-net_delay"):
        early = derates.get((kind, "-early"), 1.0)
        late = derates.get((kind, "-late"), 1.0)
        margins.append(min(1.0 - early, late - 1.0))
    return period, round(100.0 * max(0.0, min(margins)), 3)


def combine(violations, corners):
    """Figures for the bench from the violation count and each corner's results."""
    if not corners:
        raise FlowError("no corner was timed")
    return {
        "route_violations": violations,
        "setup_slack_ns": min(result["setup"] for result in corners.values()),
        "hold_slack_ns": min(result["hold"] for result in corners.values()),
        "period_ns": max(result["period"] for result in corners.values()),
        "derate_pct": min(result["derate"] for result in corners.values()),
    }


def need(path):
    """Return the path of a file that the flow must have written."""
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing or empty: {path}")
    return path


def run(command, log_path, timeout_s, env):
    """Run one tool with its output in a log, and fail on a non-zero exit."""
    print(f"running {Path(command[0]).name}, log in {log_path}", flush=True)

    # Give the tool its own process group, so a time-out or an interrupt
    # stops the whole tree and not make alone
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                   cwd=log_path.parent, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} ran over {timeout_s} s, see {log_path}") from error
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()

    if returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {returncode}, see {log_path}")


def work_folder():
    """Output folder, under $SIGNOFF_DIR when signoff runs the flow."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def liberty_file(make_command, corner, env):
    """The corner's Liberty file, as the flow's configuration names it."""
    name = f"{corner.upper()}_LIB_FILES"
    printed = subprocess.run(make_command + [f"print-{name}"], capture_output=True, text=True,
                             env=env, timeout=STA_TIMEOUT_S, check=True).stdout
    files = [word for line in printed.splitlines() if line.startswith(f"{name}: ")
             for word in line.split(": ", 1)[1].split()]
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{name} is not one readable file: {printed.strip()!r}")
    return files[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "weyrbl_bist.sv",
                        help="Verilog source of weyrbl_bist")
    args = parser.parse_args()

    rtl = args.rtl.resolve()
    if not rtl.is_file():
        raise FlowError(f"no RTL at {rtl}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    # Start from an empty work folder
    work = work_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "home").mkdir()
    (work / "runtime").mkdir(mode=0o700)

    # Keep the tools out of the caller's HOME and on two cores
    env = dict(os.environ, HOME=str(work / "home"), XDG_RUNTIME_DIR=str(work / "runtime"),
               NUM_CORES=str(CORES))
    make_command = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                    f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"VERILOG_FILES={rtl}"]

    # Run the stock flow through finish
    started = time.monotonic()
    run(make_command + ["finish"], work / "flow.log", FLOW_TIMEOUT_S, env)
    print(f"flow finished in {time.monotonic() - started:.0f} s", flush=True)

    stage = Path(PLATFORM, DESIGN, VARIANT)
    results = work / "results" / stage
    odb = need(results / "6_final.odb")
    spef = need(results / "6_final.spef")
    need(results / "6_final.gds")

    # Report size from the final metrics
    final = json.loads(need(work / "logs" / stage / "6_report.json").read_text())
    print(f"cells {final['finish__design__instance__count__stdcell']} without fill, "
          f"core {final['finish__design__core__area']:.0f} um2, "
          f"utilisation {100 * final['finish__design__instance__utilization']:.1f} %", flush=True)

    # Count router violations two ways, and insist they agree. A clean route
    # leaves an empty report, so the metrics carry the explicit zero.
    drc_report = work / "reports" / stage / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"missing: {drc_report}")
    listed = count_route_violations(drc_report.read_text())
    counted = route_metric_violations(need(work / "logs" / stage / "5_2_route.json").read_text())
    if listed != counted:
        raise FlowError(f"DRC report lists {listed} violations, route metrics say {counted}")

    # Time each corner in its own session
    corners = {}
    for corner in CORNERS:
        applied = work / f"applied_{corner}.sdc"
        sta_log = work / f"sta_{corner}.log"
        sta_env = dict(env, BIST_ODB=str(odb), BIST_LIB=liberty_file(make_command, corner, env),
                       BIST_SDC=str(FLOW / "constraint.sdc"), BIST_SPEF=str(spef),
                       BIST_APPLIED_SDC=str(applied))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
             str(FLOW / "sta_corner.tcl")], sta_log, STA_TIMEOUT_S, sta_env)
        setup, hold = read_sta_log(sta_log.read_text())
        period, derate = read_applied_sdc(need(applied).read_text())
        corners[corner] = {"setup": setup, "hold": hold, "period": period, "derate": derate}
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)

    for name, value in combine(counted, corners).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
    try:
        main()
    except FlowError as error:
        print(f"build_bist: {error}", file=sys.stderr)
        sys.exit(1)
    except (subprocess.SubprocessError, OSError, KeyError, ValueError) as error:
        print(f"build_bist: {error!r}", file=sys.stderr)
        sys.exit(1)
