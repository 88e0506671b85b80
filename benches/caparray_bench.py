#!/usr/bin/env python3
"""Capacitor array linearity bench"""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 1e6
VCM = 0.9
PORTS = ("x", "out", "c1a", "c1b", "t0", "t1", "t2", "t3")
# Each capacitance by name, as the driven port and the port whose current gives it
DRIVES = {"out": ("out", "x"), "t0": ("t0", "x"), "t1": ("t1", "x"), "t2": ("t2", "x"), "t3": ("t3", "x"),
          "c1a": ("c1a", "c1b"), "c1a_x": ("c1a", "x"), "out_c1b": ("out", "c1b")}
VALUE = re.compile(r"^cap_(\w+) = (\S+)$", re.M)


def deck(header, netlist):
    """One AC run for each driven port, every other port held at AC ground."""
    lines = [
        "Inistep capacitor array by AC",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'tgate.spice'}",
        "",
        *[f"V{port.upper()} {port} 0 dc {VCM} ac 0" for port in PORTS],
        f"VVCM vcm 0 {VCM}",
        "VVDD vdd 0 {vdd}",
        "XDUT x out c1a c1b t0 t1 t2 t3 m0 0 caparray",
        "* The reset switch of the series pair, open, loads M0 as in the core.",
        "XSM m0 vcm 0 vdd vdd 0 tgate",
        "* M0 has no DC path but that open switch, and the operating point fails without a shunt.",
        ".option rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    for name, (port, sense) in DRIVES.items():
        lines += [
            f"alter @v{port}[acmag]=1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let cap_{name} = imag(i(v{sense})) / (2 * pi * {FREQUENCY:g})",
            f"print cap_{name}",
            f"alter @v{port}[acmag]=0",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitances(text):
    """{driven port: farads} from the printed lines; every port once, finite and positive."""
    found = {}
    for port, word in VALUE.findall(text):
        if port in found:
            raise dac.BenchError(f"cap_{port} is printed twice")
        try:
            found[port] = float(word)
        except ValueError:
            raise dac.BenchError(f"cap_{port} = {word!r} is not a number") from None
    missing = [port for port in DRIVES if port not in found]
    if missing:
        raise dac.BenchError(f"no capacitance for {', '.join(missing)}")
    bad = [port for port in DRIVES if not math.isfinite(found[port]) or found[port] <= 0]
    if bad:
        raise dac.BenchError(f"capacitance of {', '.join(bad)} is not positive")
    return {port: found[port] for port in DRIVES}


def capacitances(folder, header, netlist, environment=None):
    """C1 between C1A and C1B, X to OUT and to each trim port, and the couplings across the plates, by AC in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.sp").write_text(deck(header, netlist))
    print(f"caparray: AC in {folder}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "ac.log").write_text(log)
    failed = dac.SIM_ERRORS.search(log)
    if done.returncode or failed:
        raise dac.BenchError(f"ngspice failed in {folder}: {failed.group(0) if failed else 'exit ' + str(done.returncode)}")
    return grouped(read_capacitances(done.stdout))


def grouped(caps):
    """C1, the cross couplings that weigh like C2, and X to OUT and to each trim port, from read_capacitances."""
    return {"c1": caps["c1a"], "cross": caps["c1a_x"] + caps["out_c1b"],
            **{port: caps[port] for port in ("out", "t0", "t1", "t2", "t3")}}


def c2_at(caps, ratio_code):
    """C2 in the charge share: X to OUT with the trim units that the ratio code switches to OUT, and the cross couplings.

    A coupling from C1A to X moves OUT in phase 1, and one from C1B to OUT carries that OUT into phase 2,
    so both weigh like C2, not like C1.
    """
    switches = trim.switch_code(ratio_code)
    return caps["out"] + caps["cross"] + sum(caps[f"t{bit}"] for bit in range(4) if switches >> bit & 1)


def step_table(caps):
    """C2 at each ratio code in parts of C1, less 1, as trim.step_table gives it for nominal units."""
    return {code: c2_at(caps, code) / caps["c1"] - 1 for code in trim.RATIO_CODES}


def outputs(share):
    """Held output of the ideal recursion, LSB first from the reset level, for codes 0 to 255."""
    if not 0 < share < 1:
        raise dac.BenchError(f"C1/(C1+C2) = {share} is not between 0 and 1")
    held = []
    for code in range(256):
        volts = VCM
        for cycle in range(8):
            bit = trim.VREFH if code >> cycle & 1 else trim.VREFL
            volts = share * bit + (1 - share) * volts
        held.append(volts)
    return held


def dnl_lsb(share):
    """Largest |DNL| over the 256 codes, against the mean step from code 0 to 255."""
    held = outputs(share)
    mean = (held[-1] - held[0]) / 255
    return max(abs((high - low) / mean - 1) for low, high in zip(held, held[1:]))


def linearity(caps, table):
    """Figures of the array: DNL at ratio code 0 and at the code that the trim program picks from codes 0, 64, 128."""
    share = caps["c1"] / (caps["c1"] + c2_at(caps, 0))
    held = outputs(share)
    measured = trim.share_ratio(held[0], held[64], held[128])
    code = trim.ratio_code(measured, 0, table)
    trimmed = caps["c1"] / (caps["c1"] + c2_at(caps, code))
    figures = {
        "dnl_lsb": dnl_lsb(trimmed),
        "dnl_untrimmed_lsb": dnl_lsb(share),
        "ratio_code": code,
        "c1_ff": caps["c1"] * 1e15,
        "c2_ff": c2_at(caps, 0) * 1e15,
        "c2_trimmed_ff": c2_at(caps, code) * 1e15,
        "cross_ff": caps["cross"] * 1e15,
    }
    for bit in range(4):
        figures[f"step_t{bit}_pct"] = caps[f"t{bit}"] / caps["c1"] * 100
    return figures


def main():
    folder = Path(dac.environment("DIR"))
    caps = capacitances(folder / "ac", dac.environment("HEADER"), dac.environment("NETLIST"))
    table = trim.load_step_table(trim.STEP_TABLE)
    for name, value in linearity(caps, table).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
