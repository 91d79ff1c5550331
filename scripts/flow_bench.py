#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, with its slack and violations"""

import argparse
import json
import math
import os
import shutil
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hoot_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_SCRIPT = os.path.join(ROOT, "flow", "run.sh")
STAGE = os.path.join("ihp-sg13g2", "hoot_logic", "base")
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}

# Stock metrics that count a violation of the routed logic
ROUTE_METRICS = {
    "detailedroute__route__drc_errors": "drc_errors",
    "detailedroute__antenna__violating__nets": "antenna_nets",
}
FINISH_METRICS = {
    "finish__timing__drv__max_slew": "max_slew_violations",
    "finish__timing__drv__max_cap": "max_cap_violations",
    "finish__timing__drv__max_fanout": "max_fanout_violations",
}


class BenchError(hoot_deck.DeckError):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None


def corner_slacks(text, corners=CORNERS):
    """Worst slack in ns of each corner and check from the per-corner slack report.

    The report holds a 'corner NAME max|min' line before each of OpenSTA's
    slack_only tables, and the worst of a table's path groups is its slack.
    """
    slacks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise BenchError(f"slack report line {number}: unparsed: {line.strip()}")
            key = (words[1], CHECKS[words[2]])
            if key in slacks:
                raise BenchError(f"slack report line {number}: {key[0]} {key[1]} appears twice")
            slacks[key] = []
            continue
        if words == ["Group", "Slack"]:
            continue
        if key is None or len(words) < 2:
            raise BenchError(f"slack report line {number}: unparsed: {line.strip()}")
        group, slack = line.strip().rsplit(None, 1)
        try:
            value = float(slack)
        except ValueError:
            raise BenchError(f"slack report line {number}: unparsed slack: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"slack report line {number}: slack {slack} of group {group}")
        slacks[key].append(value)

    worst = {}
    for corner in corners:
        for check in CHECKS.values():
            values = slacks.get((corner, check))
            if not values:
                raise BenchError(f"slack report holds no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    extra = sorted({corner for corner, _ in slacks} - set(corners))
    if extra:
        raise BenchError(f"slack report holds unexpected corners {', '.join(extra)}")
    return worst


def metric_counts(text, names, source):
    """Violation counts named in a stock metrics file, each a whole number of at least 0."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{source}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{source}: not a metrics table")
    counts = {}
    for metric, name in names.items():
        if metric not in metrics:
            raise BenchError(f"{source}: no {metric}")
        value = metrics[metric]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
            raise BenchError(f"{source}: {metric} = {value!r} is not a count")
        counts[name] = int(value)
    return counts


def check_drc_report(text, drc_errors):
    """The router's DRC report is empty exactly when it counted no violation."""
    if bool(text.strip()) != (drc_errors > 0):
        raise BenchError(f"the DRC report disagrees with the router's count of {drc_errors}")


def flow_figures(work):
    """Every figure of a finished flow in the work folder."""
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    slacks = corner_slacks(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    route_path = os.path.join(logs, "5_2_route.json")
    finish_path = os.path.join(logs, "6_report.json")
    counts = metric_counts(read_text(route_path), ROUTE_METRICS, route_path)
    counts.update(metric_counts(read_text(finish_path), FINISH_METRICS, finish_path))
    check_drc_report(read_text(os.path.join(reports, "5_route_drc.rpt")), counts["drc_errors"])

    figures = {
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
        "route_violations": sum(counts.values()),
    }
    for (corner, check), value in slacks.items():
        figures[f"{check}_slack_{corner}_ns"] = value
    figures.update(counts)
    return figures


def first_error(log_path):
    """The first error line of the flow's log, to name the failed step."""
    try:
        with open(log_path, errors="replace") as log:
            for line in log:
                if line.startswith(("ERROR", "Error", "[ERROR")):
                    return f" ({line.strip()})"
    except OSError:
        pass
    return ""


def run_flow(work, cores):
    """Run the flow script into the work folder, returning its CPU and wall time."""
    # Clear an earlier run, so that no stale report is read
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, part), ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    log_path = os.path.join(work, "flow.log")
    environment = dict(os.environ, NUM_CORES=str(cores))
    print(f"flow: running {RUN_SCRIPT} in {work} on {cores} cores", flush=True)
    start = time.monotonic()
    returncode, _, cpu = hoot_deck.run_logged(RUN_SCRIPT, ["sh", RUN_SCRIPT, work], log_path, None,
                                              env=environment, error_type=BenchError)
    wall = time.monotonic() - start
    if returncode != 0:
        raise BenchError(f"the flow exited with {returncode}{first_error(log_path)}, see {log_path}")
    print(f"flow: done in {wall:.0f} s, {cpu:.0f} CPU s", flush=True)
    return cpu, wall


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Slack and violations of the logic after the stock flow")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2, help="cores for the flow (default 2)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of a flow already run in the run folder")
    options = parser.parse_args(arguments)

    folder = options.out or os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise BenchError("no run folder: give --out or set SIGNOFF_DIR")
    work = os.path.join(os.path.abspath(folder), "flow")
    if options.reports_only:
        cpu = wall = None
    else:
        cpu, wall = run_flow(work, options.cores)

    print("flow: slack after routing with propagated clocks and a 5% derate, "
          f"corners {' and '.join(CORNERS)}", flush=True)
    figures = flow_figures(work)
    if cpu is not None:
        figures["cpu_s"] = cpu
        figures["wall_s"] = wall
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except hoot_deck.DeckError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
