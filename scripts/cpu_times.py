#!/usr/bin/env python3
"""Prints the ngspice analysis CPU time of every bench of the last sign-off runs."""
import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
NO_SPICE = {"logic", "flow"}    # Icarus and the stock flow's reports, no ngspice run


def main(root):
    totals = defaultdict(float)
    runs = defaultdict(int)
    # Planted faults rerun their rows under CONFIG/faults/FAULT/run/spec, and count too. A command
    # bench echoes the CPU time of each of its ngspice runs into its command.log.
    logs = [*Path(root).rglob("spec/*/*/run.log"), *Path(root).rglob("spec/*/*/command.log")]
    for log in sorted(logs):
        parts = log.relative_to(root).parts
        config, bench = parts[0], parts[-3]
        if bench in NO_SPICE:
            continue
        if parts[1] == "faults":
            config = f"{config} fault"
        times = [float(value) for value in PATTERN.findall(log.read_text(errors="replace"))]
        if not times:
            print(f"{log}: no CPU time in the log", file=sys.stderr)
            return 1
        totals[config, bench] += sum(times)
        runs[config, bench] += 1
    if not totals:
        print(f"no bench logs under {root}", file=sys.stderr)
        return 1
    print(f"{'configuration':<16} {'bench':<12} {'runs':>5} {'CPU s':>9}")
    for (config, bench), seconds in sorted(totals.items()):
        print(f"{config:<16} {bench:<12} {runs[config, bench]:>5} {seconds:>9.0f}")
    print(f"{'total':<16} {'':<12} {sum(runs.values()):>5} {sum(totals.values()):>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
