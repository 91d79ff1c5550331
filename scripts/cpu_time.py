#!/usr/bin/env python3
"""CPU time per simulated microsecond of one bench at some corners"""

import resource
import subprocess
import sys


def main():
    if len(sys.argv) < 5:
        sys.exit("usage: cpu_time.py CONFIG BENCH SIMULATED_US CORNER [CORNER ...]")
    config, bench, simulated = sys.argv[1], sys.argv[2], float(sys.argv[3])
    for corner in sys.argv[4:]:
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        print(f"running {bench} at {corner}", flush=True)
        result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner])
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        if result.returncode != 0:
            sys.exit(f"{bench} at {corner} failed")
        print(f"{bench} {corner}: {used:.0f} CPU s, {used / simulated:.1f} CPU s per simulated us", flush=True)


if __name__ == "__main__":
    main()
