#!/usr/bin/env python3
"""Sequencer flow"""

import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
TIMEOUT = 1800


class FlowError(Exception):
    pass


def make(flow_home, folder, stage, environment):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={folder}", stage]
    log = folder / f"make_{stage}.log"
    start = time.monotonic()
    with log.open("w") as output:
        try:
            result = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"{stage} did not finish: {error}")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{stage} failed with exit {result.returncode}, see {log}")
    print(f"  {stage} done in {time.monotonic() - start:.0f} s", file=sys.stderr)


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"the flow's metrics have no {name}")
    value = metrics[name]
    if not isinstance(value, (int, float)):
        raise FlowError(f"{name} is {value!r}, not a number")
    return value


def read_metrics(folder, name):
    path = folder / "logs" / "ihp-sg13g2" / "sequencer" / "base" / f"{name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").exists():
        raise FlowError(f"no flow Makefile in {flow_home}")

    # Start from an empty work area
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    # Run the stock flow stage by stage
    environment = dict(os.environ, TMPDIR="/tmp")
    environment["NUM_CORES"] = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))
    print(f"running the flow in {folder} on {environment['NUM_CORES']} cores", file=sys.stderr)
    for stage in STAGES:
        print(f"running {stage}", file=sys.stderr)
        make(flow_home, folder, stage, environment)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    # Read the figures
    route = read_metrics(folder, "5_2_route")
    final = read_metrics(folder, "6_report")
    figures = {
        "setup_slack_ns": metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws"),
        "route_violations": metric(route, "detailedroute__route__drc_errors"),
        "cell_count": metric(final, "finish__design__instance__count__stdcell"),
        "area_um2": metric(final, "finish__design__instance__area__stdcell"),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
