#!/usr/bin/env python3
"""Block benches at the crossings of the operating ranges"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402

ROOT = dac.ROOT
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12 xtrtol=7"
# Drawn netlists that stand in for the cells' schematics: the extractions with merged fingers, the array as
# extracted, and the core with its own extracted wiring
DRAWN = {name: ROOT / "build" / "reduced" / f"{name}.spice"
         for name in ("ota", "tgate", "nonoverlap", "levelshift", "trackhold")}
DRAWN["caparray"] = ROOT / "build" / "extracted" / "caparray.spice"
DRAWN["cdac"] = ROOT / "build" / "core" / "cdac.spice"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|inf|nan)\s*$")


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    vdd: float
    dvdd: float
    temp: float


CROSSINGS = [
    Crossing("ss_cold_3v6", "ss", "wcs", 3.6, 1.08, -40),
    Crossing("ff_hot_3v0", "ff", "bcs", 3.0, 1.08, 85),
    Crossing("ss_hot_3v0", "ss", "wcs", 3.0, 1.08, 85),
    Crossing("ff_wcs", "ff", "wcs", 3.3, 1.2, 27),
    Crossing("ss_bcs", "ss", "bcs", 3.3, 1.2, 27),
]


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    post: tuple = ()
    crossings: tuple = tuple(crossing.name for crossing in CROSSINGS)


BENCHES = [
    Bench("ota", "ota.sp"),
    Bench("tgate", "tgate.sp"),
    Bench("nonoverlap", "nonoverlap.sp"),
    Bench("levelshift", "levelshift.sp"),
    Bench("trackhold", "trackhold.sp"),
    Bench("timing", "timing.sp", ("timing",)),
    Bench("settle", "settle.sp", ("settle", "--period", "100e-9", "--reference", "200e-9"), ("ss_hot_3v0",)),
]


def drawn_include(target):
    """The include line for a deck's include, with each cell's schematic replaced by its drawn netlist."""
    path = (ROOT / "benches" / target).resolve()
    if path.parent == ROOT / "cells" and path.stem in DRAWN:
        path = DRAWN[path.stem]
        if not path.is_file():
            raise ValueError(f"no drawn netlist {path}: run make layout reduced core first")
    return f".include {path}"


def expand(text):
    """The deck's lines with dac_cells.inc written out, so that its cells can be replaced one by one."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and words[1] == "dac_cells.inc":
            lines += expand((ROOT / "benches" / "dac_cells.inc").read_text())
        else:
            lines.append(line)
    return lines


def corner_deck(text, crossing):
    """The deck at a crossing: the kit's sections, parameters, temperature and options replaced, and the
    drawn netlists in place of the cells' schematics."""
    sections = {"cornerMOShv.lib": f"mos_{crossing.process}", "cornerMOSlv.lib": f"mos_{crossing.process}",
                "cornerCAP.lib": f"cap_{crossing.passives}", "cornerRES.lib": f"res_{crossing.passives}"}
    lines = []
    for line in expand(text):
        words = line.split()
        if words and words[0].lower() == ".lib":
            library = Path(words[1]).name
            if library not in sections:
                raise ValueError(f"unknown model library {library}")
            line = f".lib {MODELS / library} {sections.pop(library)}"
        elif words and words[0].lower() == ".param" and "vdd=" in line:
            line = f".param vdd={crossing.vdd} dvdd={crossing.dvdd}"
        elif words and words[0].lower() == ".include":
            target = words[1]
            if not target.startswith("/") and target != "sequencer.inc":
                line = drawn_include(target)
        lines.append(line)
    if sections:
        raise ValueError(f"the deck loads no {', '.join(sections)}")
    # Keep the title line first
    extra = [f".temp {crossing.temp}", f".option {OPTIONS}"]
    return "\n".join(lines[:1] + extra + lines[1:]) + "\n"


def run(bench, crossing, out):
    folder = out / bench.name / crossing.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    init = (PDK / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    wrapper = (ROOT / "benches" / "sequencer.inc").read_text()
    (folder / "sequencer.inc").write_text(wrapper.replace("$ROOT", str(ROOT)))
    (folder / "deck.sp").write_text(corner_deck((ROOT / "benches" / bench.deck).read_text(), crossing))
    print(f"{bench.name} at {crossing.name}: running in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log = done.stdout + done.stderr
    failed = dac.SIM_ERRORS.search(log)
    if done.returncode or failed:
        reason = failed.group(0) if failed else f"exit {done.returncode}"
        return bench, crossing, {}, f"ngspice failed ({reason.strip()})"
    if bench.post:
        environment = dict(os.environ, SIGNOFF_VDD=str(crossing.vdd), SIGNOFF_DVDD=str(crossing.dvdd))
        kind, *options = bench.post
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), kind, str(folder), *options],
                              capture_output=True, text=True, env=environment)
        log += post.stdout + post.stderr
        if post.returncode:
            return bench, crossing, {}, f"measurement failed ({post.stderr.strip().splitlines()[-1]})"
    (folder / "run.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if not figures:
        return bench, crossing, {}, "no figure printed"
    return bench, crossing, figures, ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the crossings of the operating ranges")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"), help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--bench", action="append", help="run only these benches")
    args = parser.parse_args(argv)
    out = Path(args.out)
    chosen = [bench for bench in BENCHES if not args.bench or bench.name in args.bench]
    missing = [bench.deck for bench in chosen if not (ROOT / "benches" / bench.deck).is_file()]
    if missing:
        print(f"error: no deck {', '.join(missing)}", file=sys.stderr)
        return 1
    crossings = {crossing.name: crossing for crossing in CROSSINGS}
    jobs = [(bench, crossings[name]) for bench in chosen for name in bench.crossings]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))

    # Tabulate every run, failures too
    rows = ["| Bench | Crossing | Process, passives, VDD, DVDD, temperature | Figures |", "| --- | --- | --- | --- |"]
    failures = 0
    for bench, crossing, figures, failure in results:
        where = f"{crossing.process}, {crossing.passives}, {crossing.vdd:g} V, {crossing.dvdd:g} V, {crossing.temp:g} C"
        shown = failure or ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
        rows.append(f"| {bench.name} | {crossing.name} | {where} | {shown} |")
        failures += bool(failure)
    table = "\n".join(rows) + "\n"
    (out / "table.md").write_text(table)
    print(table)
    print(f"{len(results)} runs, {failures} failed; table in {out / 'table.md'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
