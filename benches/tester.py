#!/usr/bin/env python3
"""Tester readings for the model bench"""

import os
import re
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import noise_estimate  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TRIM_PROGRAM = ROOT / "trim" / "trim.py"
NOISE_DECK = ROOT / "benches" / "noise.sp"
# Readings of the datasheet's procedure, as (code, offset code), each taken REPEATS times
PROCEDURE = ((0, 0), (64, 0), (127, 0), (128, 0), (0, trim.MOVED_OFFSET))
REPEATS = 8
# The program stops asking at its ceiling, so this many rounds cover any part
ROUNDS = 1 + trim.READINGS_CEILING
TRIM_LINE = re.compile(r"^(offset_code|ratio_code)\s*=\s*(-?\d+)\s*$", re.M)
REQUEST_LINE = re.compile(r"^more_readings\s*=\s*(.*)$", re.M)


def noise_deck(header, netlist):
    """The noise deck with the corner's header and netlist in place of its own parameter line."""
    lines = NOISE_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".param")]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def conversion_noise(folder):
    """RMS output noise of one conversion at the corner in force, the datasheet's estimate from .noise."""
    print(f"noise: OTA noise in the share phase in {folder}", file=sys.stderr, flush=True)
    text = dac.simulate(folder, "noise.sp", noise_deck(dac.environment("HEADER"), dac.environment("NETLIST")))
    try:
        total = noise_estimate.estimate(noise_estimate.ota_noise(text), float(dac.environment("TEMP")) + 273.15)
    except noise_estimate.NoiseError as error:
        raise dac.BenchError(f"noise: {error}") from None
    return total


def seed():
    """One fixed seed for each corner and mismatch sample."""
    name = f"{os.environ.get('SIGNOFF_CORNER', '')}:{os.environ.get('SIGNOFF_SEED', '')}"
    return zlib.crc32(name.encode())


def draw(outputs, counts, sigma, generator):
    """Readings (code, offset code, volts): counts[key] of each output in outputs, with Gaussian noise."""
    rows = []
    for key, count in counts.items():
        if key not in outputs:
            raise dac.BenchError(f"no model output for code {key[0]} at offset code {key[1]}")
        rows += [(*key, float(volts)) for volts in outputs[key] + sigma * generator.standard_normal(count)]
    return rows


def write_readings(path, rows):
    """The tester's CSV: code, offset code and volts of each reading."""
    lines = [trim.HEADER] + [f"{code},{offset},{volts:.9f}" for code, offset, volts in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def trim_codes(text):
    """(offset code, ratio code) from the trim program's output; each exactly once."""
    found = {}
    for name, value in TRIM_LINE.findall(text):
        if name in found:
            raise dac.BenchError(f"the trim program printed {name} twice")
        found[name] = int(value)
    if set(found) != {"offset_code", "ratio_code"}:
        missing = sorted({"offset_code", "ratio_code"} - set(found))
        raise dac.BenchError(f"the trim program printed no {' or '.join(missing)}")
    if found["offset_code"] not in trim.OFFSET_CODES or found["ratio_code"] not in trim.RATIO_CODES:
        raise dac.BenchError(f"the trim program gave codes {found['offset_code']} and {found['ratio_code']}, out of range")
    return found["offset_code"], found["ratio_code"]


def requests(text):
    """{(code, offset code): readings to add} from the trim program's more_readings lines."""
    found = {}
    for value in REQUEST_LINE.findall(text):
        words = value.split(",")
        try:
            code, offset, count = (int(word) for word in words)
        except ValueError:
            raise dac.BenchError(f"the trim program asked for {value!r}, which is not CODE,OFFSET_CODE,COUNT") from None
        if len(words) != 3 or count < 1 or (code, offset) in found:
            raise dac.BenchError(f"the trim program asked for {value!r}")
        found[code, offset] = count
    return found


def trim_part(folder, outputs, sigma):
    """Trim a part as the tester does: read, run the program, read again while it asks.

    outputs holds the noise-free output at each (code, offset code) of the procedure. Returns the two
    codes, the readings taken of each code at most, and the program's last output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(seed())
    rows = draw(outputs, {key: REPEATS for key in PROCEDURE}, sigma, generator)
    for round_number in range(1, ROUNDS + 1):
        path = folder / "readings.csv"
        write_readings(path, rows)
        done = subprocess.run([sys.executable, str(TRIM_PROGRAM), str(path)], cwd=folder, capture_output=True, text=True)
        (folder / "trim.log").write_text(done.stdout + done.stderr)
        if done.returncode == trim.REFUSED:
            raise dac.BenchError(f"the trim program refused the readings: {done.stderr.strip()[-300:]}")
        asked = requests(done.stdout)
        if done.returncode != trim.READ_AGAIN:
            break
        if not asked:
            raise dac.BenchError("the trim program asked to read again but named no readings")
        print(f"tester: round {round_number}, reading " + ", ".join(f"{count} more of code {code} at offset code "
              f"{offset}" for (code, offset), count in asked.items()), file=sys.stderr, flush=True)
        rows += draw(outputs, asked, sigma, generator)
    else:
        raise dac.BenchError(f"the trim program still asked for readings after {ROUNDS} rounds")
    if done.returncode == trim.FAILED:
        print(f"tester: the trim program failed the part: {done.stderr.strip()[-300:]}", file=sys.stderr)
    counts = {}
    for code, offset, _ in rows:
        counts[code, offset] = counts.get((code, offset), 0) + 1
    print("trim program: " + "; ".join(done.stdout.strip().splitlines()), file=sys.stderr)
    return (*trim_codes(done.stdout), max(counts.values()), done.stdout)
