#!/usr/bin/env python3
"""Self-test controller flow and routed timing"""

import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
RUN = ROOT / "build" / "flow"
CORES = 2
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^\s*Path Type:\s*(max|min)\s*$")


class FlowError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack of a report_checks report, in ns."""
    found = {"max": [], "min": []}
    kind = None
    for number, line in enumerate(text.splitlines(), 1):
        match = PATH_TYPE.match(line)
        if match:
            if kind is not None:
                raise FlowError(f"line {number}: a path without a slack")
            kind = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"line {number}: unreadable slack: {line.strip()}")
        if kind is None:
            raise FlowError(f"line {number}: a slack outside any path")
        value, verdict = float(match.group(1)), match.group(2)
        if (verdict == "MET" and value < 0) or (verdict == "VIOLATED" and value > 0):
            raise FlowError(f"line {number}: slack {value} marked {verdict}")
        found[kind].append(value)
        kind = None
    if kind is not None:
        raise FlowError("the last path has no slack")
    for kind, values in found.items():
        if not values:
            raise FlowError(f"no {kind} path in the report")
    return min(found["max"]), min(found["min"])


def check_constraints(text):
    """Refuse a report whose constraints leave a port or an endpoint untimed."""
    match = re.search(r"^Warning: There (?:is|are) \d+ .*$", text, re.M)
    if match:
        raise FlowError(f"check_setup: {match.group(0)[len('Warning: '):]}")


def worst_over_corners(results):
    """Smallest setup and hold slack of {corner: (setup, hold)}."""
    if not results:
        raise FlowError("no corner was timed")
    return (min(setup for setup, _ in results.values()),
            min(hold for _, hold in results.values()))


def drc_count(text):
    """Violations left in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"line {number}: not a DRC entry: {line.strip()}")
    return count


def antenna_count(text):
    """Violating nets in the last antenna check of the routing log."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    if not counts:
        raise FlowError("no antenna check in the routing log")
    return int(counts[-1])


def cell_count_and_area(text):
    """Standard cells and their area from the flow's final metrics."""
    try:
        metrics = json.loads(text)
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable final metrics: {error}")


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=RUN, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log.relative_to(ROOT)}")


def make_command(flow_home, target):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={RUN}", f"NUM_CORES={CORES}", target]


def flow_files(flow_home, name, env):
    """Files that a variable of the flow holds, each checked to exist."""
    result = subprocess.run(make_command(flow_home, f"print-{name}"), cwd=RUN, capture_output=True, text=True, env=env)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}:"):
            files = line.split(":", 1)[1].split()
            missing = [path for path in files if not os.path.isfile(path)]
            if missing:
                raise FlowError(f"{name} names a missing file: {missing[0]}")
            if files:
                return files
    raise FlowError(f"the flow sets no {name}")


def main():
    started = time.time()
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Start from an empty run folder
    for folder in ("home", "logs", "objects", "reports", "results", "make", "timing"):
        shutil.rmtree(RUN / folder, ignore_errors=True)
        (RUN / folder).mkdir(parents=True)

    # Give the tools a home inside the run folder, because Yosys and KLayout write their history and settings there
    env = dict(os.environ, HOME=str(RUN / "home"))
    flow_files(flow_home, "VERILOG_FILES", env)

    # Run the flow stage by stage
    for stage in STAGES:
        print(f"stage {stage}", flush=True)
        run(make_command(flow_home, stage), RUN / "make" / f"{stage}.log", env)

    # Read the router's results
    base = "ihp-sg13g2/bist/base"
    results = RUN / "results" / base
    drc = drc_count(read_report(RUN / "reports" / base / "5_route_drc.rpt"))
    antennas = antenna_count(read_report(RUN / "logs" / base / "5_2_route.log"))
    cells, area = cell_count_and_area(read_report(RUN / "logs" / base / "6_report.json"))
    print(f"routed with {drc} DRC and {antennas} antenna violations, {cells} cells, {area:.0f} um2", flush=True)

    # Time the routed design with one corner loaded at a time
    slacks = {}
    for corner in CORNERS:
        print(f"timing at {corner}", flush=True)
        libraries = flow_files(flow_home, f"{corner.upper()}_LIB_FILES", env)
        corner_env = dict(env, BIST_CORNER=corner, BIST_LIBS=" ".join(libraries),
                          BIST_ODB=str(results / "6_final.odb"), BIST_SPEF=str(results / "6_final.spef"),
                          BIST_SDC=str(FLOW / "constraint.sdc"))
        report = RUN / "timing" / f"{corner}.rpt"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(FLOW / "sta.tcl")],
            report, corner_env)
        text = read_report(report)
        check_constraints(text)
        slacks[corner] = worst_slacks(text)
        print(f"{corner} setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns", flush=True)

    # Report the worst of both corners
    setup, hold = worst_over_corners(slacks)
    print(f"finished in {(time.time() - started) / 60:.1f} minutes", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antennas}")
    used = (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))
    print(f"bist_flow: cpu time {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"bist_flow: {error}\n")
        sys.exit(1)
