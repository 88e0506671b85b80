#!/usr/bin/env python3
"""CPU time of each bench in a sign-off run"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Command benches print their own CPU time with their children's; decks print ngspice's analysis time
COMMAND_CPU = re.compile(r"(?m)^cpu_s\s*=\s*(\S+)\s*$")
DECK_CPU = re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)")


def run_seconds(log):
    """CPU seconds that one run's log reports, or None where it reports none."""
    text = log.read_text(errors="replace")
    found = COMMAND_CPU.findall(text) if log.name == "command.log" else DECK_CPU.findall(text)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


def bench_runs(folder):
    """{(configuration, bench): [seconds or None for each run]} of the whole runs under folder."""
    runs = defaultdict(list)
    for log in sorted(Path(folder).glob("*/**/spec/*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        parts = log.relative_to(folder).parts
        if ".sim." in parts[0] or ".extract." in parts[0]:
            continue
        # A fault's runs sit in a folder of their own below the configuration
        inside = parts[1:parts.index("spec")]
        configuration = "/".join((parts[0], *inside))
        runs[configuration, parts[parts.index("spec") + 1]].append(run_seconds(log))
    return runs


def table(runs):
    lines = ["| Configuration | Bench | Runs | CPU s | s a run |", "| --- | --- | --- | --- | --- |"]
    total = 0.0
    for (configuration, bench), seconds in sorted(runs.items()):
        measured = [value for value in seconds if value is not None]
        missing = len(seconds) - len(measured)
        total += sum(measured)
        spread = f"{min(measured):.0f} to {max(measured):.0f}" if measured else "none reported"
        note = f", {missing} without a CPU figure" if missing else ""
        lines.append(f"| {configuration} | {bench} | {len(seconds)}{note} | {sum(measured):.0f} | {spread} |")
    lines.append(f"\nCPU time of the simulations listed: {total / 60:.1f} min")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench of the sign-off runs in a folder")
    parser.add_argument("folder", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    runs = bench_runs(args.folder)
    if not runs:
        print(f"error: no bench run under {args.folder}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
