#!/usr/bin/env python3
"""Logic bench: the self-checking bench around the model, and the reset test in Icarus"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hoot_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join("build", "logic_bench")
BENCH = os.path.join(BUILD, "hoot_logic_model_tb")
RESET_TEST = os.path.join(BUILD, "hoot_reset_tb.vvp")
MAKE = ["make", "--no-print-directory", "-f", "mk/logic.mk", "-f", "mk/logic_bench.mk", "logic-bench-build"]

# The model's defaults are the tt frequencies; ss_cold comes from a parameter file
CORNERS = [("tt", None), ("ss_cold", os.path.join("tests", "cases", "logic_ss_cold.txt"))]

BENCH_LINE = re.compile(r"^(checks|failures)\s+(\S+)\s*$")
RESET_LINE = re.compile(r"^unknown_outputs\s+(\S+)\s*$")
RESET_SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed\s*$")


class BenchError(hoot_deck.DeckError):
    pass


def count_value(text, what):
    try:
        value = int(text)
    except ValueError:
        raise BenchError(f"{what} is not a whole number: {text}") from None
    if value < 0:
        raise BenchError(f"{what} is negative: {value}")
    return value


def read_bench_output(text):
    """Checks and failures that the bench around the model printed at its end."""
    found = {}
    for line in text.splitlines():
        match = BENCH_LINE.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise BenchError(f"the bench printed {name} twice")
            found[name] = count_value(match.group(2), name)
    for name in ("checks", "failures"):
        if name not in found:
            raise BenchError(f"the bench printed no {name} line")
    if found["checks"] == 0:
        raise BenchError("the bench made no checks")
    if found["failures"] > found["checks"]:
        raise BenchError(f"{found['failures']} failures in {found['checks']} checks")
    return found["checks"], found["failures"]


def read_reset_output(text, returncode):
    """Unknown output bits of the reset test. A failure that the count does not show is an error."""
    unknown = None
    summary = None
    for line in text.splitlines():
        match = RESET_LINE.match(line)
        if match:
            if unknown is not None:
                raise BenchError("the reset test printed unknown_outputs twice")
            unknown = count_value(match.group(1), "unknown_outputs")
        match = RESET_SUMMARY.match(line)
        if match:
            summary = (int(match.group(1)), int(match.group(2)))
    if unknown is None:
        raise BenchError("the reset test printed no unknown_outputs line")
    if summary is None:
        raise BenchError("the reset test printed no summary line")
    passed, failed = summary
    if passed + failed == 0:
        raise BenchError("the reset test made no checks")
    if unknown == 0 and (failed != 0 or returncode != 0):
        raise BenchError(f"the reset test failed ({failed} failed, exit {returncode}) with no unknown output")
    if unknown > 0 and failed == 0:
        raise BenchError(f"the reset test counted {unknown} unknown outputs but failed no check")
    return unknown


def total_failures(results):
    """Failures over the corners, each corner's given as (name, checks, failures)."""
    if not results:
        raise BenchError("no corner ran")
    return sum(failures for _, _, failures in results)


def commands():
    """The bench's command at each corner, and the reset test's."""
    bench = []
    for corner, parameters in CORNERS:
        command = [os.path.join(ROOT, BENCH), f"+corner={corner}"]
        if parameters:
            command.append(f"+params={os.path.join(ROOT, parameters)}")
        bench.append((corner, command))
    return bench, ["vvp", "-n", os.path.join(ROOT, RESET_TEST)]


def run(name, command, folder):
    """Run one step with its output in a log, returning the output, exit code and CPU time."""
    log_path = os.path.join(folder, f"{name}.log")
    print(f"logic: running {name}", flush=True)
    returncode, output, used = hoot_deck.run_logged(name, command, log_path, ROOT, error_type=BenchError)
    print(f"logic: {name} took {used:.1f} CPU s", flush=True)
    return output, returncode, used


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Logic bench around the model at the tt and ss_cold frequencies, and the reset test")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR, else build/logic_bench/run)")
    options = parser.parse_args(arguments)
    folder = options.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, BUILD, "run")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    print("logic: the bench drives the real-number model (jitter off) and its logic; the reset test runs the logic alone in Icarus",
          flush=True)

    # Build the bench and the reset test
    output, returncode, build_cpu = run("build", MAKE, folder)
    if returncode != 0:
        print(output, end="")
        raise BenchError(f"the build exited with {returncode}")

    # Run the bench at each corner's frequencies
    bench_commands, reset_command = commands()
    results = []
    bench_cpu = 0.0
    for corner, command in bench_commands:
        output, returncode, used = run(f"bench_{corner}", command, folder)
        bench_cpu += used
        for line in output.splitlines():
            if line.startswith("hoot_logic_model_tb:") or line.lstrip().startswith("FAIL"):
                print(line, flush=True)
        if returncode != 0:
            raise BenchError(f"the bench at {corner} exited with {returncode}, see {folder}/bench_{corner}.log")
        checks, failures = read_bench_output(output)
        print(f"logic: {corner}: {failures} of {checks} checks failed", flush=True)
        results.append((corner, checks, failures))

    # Run the reset test
    output, returncode, reset_cpu = run("reset", reset_command, folder)
    for line in output.splitlines():
        if line.startswith("hoot_reset_tb:"):
            print(line, flush=True)
    unknown = read_reset_output(output, returncode)

    print(f"logic: CPU time {build_cpu:.1f} s to build, {bench_cpu:.1f} s for the bench, {reset_cpu:.1f} s for the reset test",
          flush=True)
    print(f"failures = {total_failures(results)}")
    for corner, _, failures in results:
        print(f"failures_{corner} = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (hoot_deck.DeckError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
