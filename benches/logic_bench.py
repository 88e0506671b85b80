#!/usr/bin/env python3
"""Sequencer logic bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "ideal.params"
TIMEOUT = 300

BENCHES = [
    ("sequencer_tb", ["rtl/sequencer.sv", "model/inistep_model.sv", "rtl/sequencer_tb.sv"], "failures"),
    ("sequencer_reset_tb", ["rtl/sequencer.sv", "rtl/sequencer_reset_tb.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not finish: {error}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(folder, name, sources, figure, params):
    # Build from the sources
    print(f"building {name}", file=sys.stderr)
    binary = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(binary)] + [str(ROOT / source) for source in sources],
        folder)

    # Run and read the figure
    print(f"running {name}", file=sys.stderr)
    output = run(["vvp", "-n", str(binary), f"+params={params}"], folder)
    found = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} lines of '{figure} = N', not one")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Use the ideal converter's parameters
    params = PARAMS
    if not params.is_file():
        raise BenchError(f"{params} is missing")

    figures = {figure: simulate(folder, name, sources, figure, params) for name, sources, figure in BENCHES}
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
