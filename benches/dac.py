#!/usr/bin/env python3
"""Whole-DAC transients for the command benches"""

import os
import re
import resource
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
SIM_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector"
                        r"|vector \S+ is not available")


class BenchError(Exception):
    """A simulation that failed or gave no figure."""


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


def core_netlist():
    """The core netlist that the configuration's header includes: the schematic, or the drawn core with its wiring."""
    header = Path(environment("HEADER"))
    if not header.is_file():
        raise BenchError(f"{header}: no such header")
    found = [Path(name) for name in re.findall(r'^\.include\s+"?([^"\s]+)"?\s*$', header.read_text(), re.M | re.I)
             if Path(name).name == "cdac.spice"]
    if len(found) != 1:
        raise BenchError(f"the header includes {len(found)} core netlists named cdac.spice, not one")
    if not found[0].is_file():
        raise BenchError(f"{found[0]}: no such core netlist")
    return found[0]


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


def trim_sources(offset_code, ratio_code, count, period=PERIOD):
    """Deck lines that drive OST and RAT through the trim register's 1 kOhm, one setting for each conversion."""
    settings = [trim_levels(*pair) for pair in zip(per_conversion(offset_code, count), per_conversion(ratio_code, count))]
    # Trim bits move in the reset cycle, where OUT is reset anyway.
    changes = [START + 9 * period * index + 0.1 * period for index in range(1, count)]
    lines = []
    for source in settings[0]:
        node = source[1:].lower()
        levels = [setting[source] for setting in settings]
        lines += [f"{source} {node}s 0 {pwl(levels, changes, '{vdd}')}", f"R{source[1:]} {node}s {node} 1k"]
    return lines


def trim_levels(offset_code, ratio_code):
    """{source name: bit} of the OST and RAT sources for one pair of trim codes."""
    levels = {}
    for name, code, width in (("ost", offset_code, 5), ("rat", ratio_code, 4)):
        for bit, level in enumerate(bits(trim.twos_complement(code, width), width)):
            levels[f"V{name.upper()}{bit}"] = level
    return levels


def deck(codes, offset_code=0, ratio_code=0, period=PERIOD):
    """The deck text that converts codes in turn, with its trim sources at the first conversion's codes.

    The deck has no control block: convert() runs it through a Session and alters the trim sources
    between conversions."""
    conversion = 9 * period
    changes = [START + conversion * index + conversion / 2 for index in range(len(codes) - 1)]
    clock = f"pulse(0 {{dvdd}} 50n 0.3n 0.3n {period * 5e8 - 0.3:.3f}n {period * 1e9:.3f}n)"
    lines = head("Inistep conversions for a command bench", clock, codes, changes)
    for source, level in trim_levels(offset_code, ratio_code).items():
        node = source[1:].lower()
        lines += [f"{source} {node}s 0 dc {'{vdd}' if level else 0}", f"R{source[1:]} {node}s {node} 1k"]
    return "\n".join(lines + [".end"]) + "\n"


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


class Session:
    """ngspice reading its commands from a pipe, so that a transient can pause while the bench decides."""

    def __init__(self, folder, deck_name):
        self.folder = Path(folder)
        self.deck_name = deck_name
        self.process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.log = []
        self.count = 0

    def run(self, *commands):
        """Send the commands, wait until ngspice has carried them out, and fail on any simulator error."""
        self.count += 1
        mark = f"@@ done {self.count}"
        self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        start = len(self.log)
        for line in self.process.stdout:
            if line.strip() == mark:
                self.check(start)
                return
            self.log.append(line)
        self.close()
        raise BenchError(f"ngspice ended in {self.folder} on {self.deck_name} before it answered: "
                         f"{''.join(self.log[-3:]).strip()[-300:]}")

    def check(self, start=0):
        failed = SIM_ERRORS.search("".join(self.log[start:]))
        if failed:
            self.close()
            raise BenchError(f"ngspice failed in {self.folder} on {self.deck_name}: {failed.group(0).strip()}")

    def close(self, log_name="run.log"):
        if self.process.poll() is None:
            self.process.communicate("quit\n")
        (self.folder / log_name).write_text("".join(self.log))


# The run pauses this long into a reset cycle, after the held output of the conversion before can be
# read. Trims set there move only the reset level, which reaches the output weighted by (1 - a)^8.
TRIM_CHANGE = 44e-9


def convert(folder, name, codes, offset_code=0, ratio_code=0, period=PERIOD):
    """Run one transient in folder/name and return [(code, held volts)] of every conversion.

    A trim code may be one for each conversion. An entry may also be a function, called once with the
    readings [(code, volts)] of the conversions before its first use, so that a trim found from earlier
    readings is set within the same transient."""
    run = Path(folder) / name
    link_sequencer(run)
    count = len(codes)
    offsets, ratios = per_conversion(offset_code, count), per_conversion(ratio_code, count)
    found = {}

    def settings(index, readings=None):
        """The trim codes of a conversion, or None where a function must first see the readings."""
        pair = []
        for entry in (offsets[index], ratios[index]):
            if callable(entry) and entry not in found:
                if readings is None:
                    return None
                found[entry] = entry(readings)
            pair.append(found[entry] if callable(entry) else entry)
        return tuple(pair)

    current = settings(0, [])
    vdd, dvdd = float(environment("VDD")), float(environment("DVDD"))
    print(f"{name}: converting {list(codes)}", file=sys.stderr, flush=True)
    (run / "deck.sp").write_text(deck(codes, *current, period))
    session = Session(run, "deck.sp")
    names = " ".join(flat_names())
    stop = START + 9 * period * count + 0.5 * period
    session.run("set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {names}")

    # Pause in the reset cycle of each conversion whose trims change or wait for readings
    started = False
    for index in range(1, count):
        if settings(index) == current:
            continue
        pause = START + 9 * period * index + TRIM_CHANGE
        session.run("delete all", f"stop when time > {pause * 1e9:.3f}n", "resume" if started else f"tran 1n {stop * 1e9:.3f}n")
        started = True
        session.run(f"wrdata part.dat {names}")
        readings = held_outputs(run / "part.dat", codes[:index], vdd, dvdd, period)
        current = settings(index, readings)
        levels = trim_levels(*current)
        print(f"{name}: offset code {current[0]}, ratio code {current[1]} from conversion {index}", file=sys.stderr, flush=True)
        session.run(*[f"alter {source} dc={vdd if level else 0}" for source, level in levels.items()])

    # Run to the end
    session.run("delete all", "resume" if started else f"tran 1n {stop * 1e9:.3f}n", f"wrdata run.dat {names}")
    session.close()
    return held_outputs(run / "run.dat", codes, vdd, dvdd, period)


def held_outputs(path, codes, vdd, dvdd, period=PERIOD):
    """[(code, held volts)] of every conversion in a run's table, checked against the codes asked for."""
    found = measure.conversions(measure.read_table(path, flat_names()), NAMES, vdd, dvdd, period)
    got = [code for _, code, _ in found]
    if got != list(codes):
        raise BenchError(f"{path} holds conversions of {got}, not {list(codes)}")
    return [(code, volts) for _, code, volts in found]


def cpu_seconds():
    """CPU time of this bench and of every simulation that it has run."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_bench(main):
    """Exit with main's status, and with 1 and the reason when a run or a figure fails; print the CPU time either way."""
    try:
        status = main()
    except (BenchError, measure.MeasureError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
