#!/usr/bin/env python3
"""Whole-DAC transients for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))
import measure  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 100e-9
START = 150e-9
# Inputs rise from zero with the supplies of dac_bench.inc, so that the operating point is the unpowered circuit
RAMP = 20e-9
SIM_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector")


class BenchError(Exception):
    """A simulation that failed or gave no figure."""


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


def bits(code, width):
    return [code >> bit & 1 for bit in range(width)]


def pwl(levels, changes, high):
    """A PWL source text that rises to levels[0] and steps to levels[n] at changes[n - 1]."""
    volts = lambda level: high if level else "0"
    points = [f"0 0 {RAMP * 1e9:g}n {volts(levels[0])}"]
    for level, before, at in zip(levels[1:], levels, changes):
        points.append(f"{at * 1e9:.3f}n {volts(before)} {at * 1e9 + 0.3:.3f}n {volts(level)}")
    return "pwl(" + " ".join(points) + ")"


def per_conversion(value, count):
    values = list(value) if isinstance(value, (list, tuple)) else [value] * count
    if len(values) != count:
        raise BenchError(f"{len(values)} trim codes for {count} conversions")
    return values


def head(title, clock, codes, changes):
    """Deck lines for the core with the sequencer and the bench circuit, its clock, reset and codes."""
    lines = [
        title,
        f".include {environment('HEADER')}",
        f".include {environment('NETLIST')}",
        f".include {ROOT / 'cells' / 'cdac.spice'}",
        ".include sequencer.inc",
        f".include {ROOT / 'benches' / 'dac_bench.inc'}",
        "",
        f"VCLK clks 0 {clock}",
        "RCLK clks clk 200",
        "VRSTN rstns 0 pwl(0 0 120n 0 120.3n {dvdd})",
        "RRSTN rstns rstn 200",
    ]
    for bit in range(8):
        levels = [code >> bit & 1 for code in codes]
        lines += [f"VDIN{bit} dins{bit} 0 {pwl(levels, changes, '{dvdd}')}", f"RDIN{bit} dins{bit} din{bit} 200"]
    return lines


def transient_control(names, step, stop, data_file):
    """Deck lines that run one transient on one thread and write the named vectors to data_file."""
    return [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(names),
        f"tran {step} {stop}",
        f"wrdata {data_file} " + " ".join(names),
        ".endc",
        ".end",
    ]


def deck(codes, offset_code=0, ratio_code=0, period=PERIOD):
    """The deck text that converts codes in turn; a trim code may be one for each conversion."""
    offsets = [bits(trim.twos_complement(code, 5), 5) for code in per_conversion(offset_code, len(codes))]
    ratios = [bits(trim.twos_complement(code, 4), 4) for code in per_conversion(ratio_code, len(codes))]
    conversion = 9 * period
    changes = [START + conversion * index + conversion / 2 for index in range(len(codes) - 1)]
    # Trim bits move in the reset cycle, where OUT is reset anyway.
    trim_changes = [START + conversion * index + 0.1 * period for index in range(1, len(codes))]
    stop = START + conversion * len(codes) + 0.5 * period
    clock = f"pulse(0 {{dvdd}} 50n 0.3n 0.3n {period * 5e8 - 0.3:.3f}n {period * 1e9:.3f}n)"
    lines = head("Inistep conversions for a command bench", clock, codes, changes)
    for name, settings in (("ost", offsets), ("rat", ratios)):
        for bit in range(len(settings[0])):
            levels = [setting[bit] for setting in settings]
            lines.append(f"V{name.upper()}{bit} {name}{bit}s 0 {pwl(levels, trim_changes, '{vdd}')}")
            lines.append(f"R{name.upper()}{bit} {name}{bit}s {name}{bit} 1k")
    lines += transient_control(flat_names(), "1n", f"{stop * 1e9:.3f}n", "run.dat")
    return "\n".join(lines) + "\n"


NAMES = {key: measure.CONV_NAMES[key] for key in ("vout", "p2", "trkl", "din")}


def flat_names():
    return measure.flatten(NAMES)


def wrapper_text():
    """The sequencer wrapper, with the Icarus build reached through a link in the run folder."""
    text = (ROOT / "benches" / "sequencer.inc").read_text()
    return text.replace("$ROOT/build/sequencer.vvp", "./sequencer.vvp")


def simulate(folder, deck_name, text, log_name=None):
    """Run one ngspice deck in folder and return its standard output; any error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (log_name or Path(deck_name).stem + ".log")).write_text(log)
    failed = SIM_ERRORS.search(log)
    if done.returncode or failed:
        reason = failed.group(0).strip() if failed else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed in {folder} on {deck_name}: {reason}")
    return done.stdout


def link_sequencer(folder):
    """Give a run folder the sequencer wrapper and a link to the Icarus build."""
    built = ROOT / "build" / "sequencer.vvp"
    if not built.is_file():
        raise BenchError(f"{built} is missing: run make first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    (folder / "sequencer.inc").write_text(wrapper_text())


def convert(folder, name, codes, offset_code=0, ratio_code=0, period=PERIOD):
    """Run one transient in folder/name and return [(code, held volts)] of every conversion."""
    run = Path(folder) / name
    link_sequencer(run)
    print(f"{name}: converting {codes} at offset codes {offset_code}, ratio codes {ratio_code}", file=sys.stderr, flush=True)
    simulate(run, "deck.sp", deck(codes, offset_code, ratio_code, period), "run.log")
    table = measure.read_table(run / "run.dat", flat_names())
    vdd, dvdd = float(environment("VDD")), float(environment("DVDD"))
    found = measure.conversions(table, NAMES, vdd, dvdd, period)
    got = [code for _, code, _ in found]
    if got != list(codes):
        raise BenchError(f"{name} converted {got}, not {list(codes)}")
    return [(code, volts) for _, code, volts in found]


def run_bench(main):
    """Exit with main's status, and with 1 and the reason when a run or a figure fails."""
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
