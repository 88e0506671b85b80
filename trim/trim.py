#!/usr/bin/env python3
"""Inistep trim computation"""

import argparse
import json
import math
import sys
from pathlib import Path

VREFL = 0.4
VREFH = 1.4
LSB = (VREFH - VREFL) / 256
OFFSET_CODES = range(-16, 16)
RATIO_CODES = range(-8, 8)
# Ratio trim units on C2, in parts of C1, for switch bits 0 to 3
NOMINAL_UNITS = (0.001, 0.002, 0.004, 0.008)
# C2 at each ratio code, from the extracted array
STEP_TABLE = Path(__file__).with_name("ratio_steps.csv")


class TrimError(Exception):
    """Readings or settings that give no trim code."""


def reading(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TrimError(f"{name}: {value!r} is not finite")
    return number


def switch_code(ratio_code):
    """RAT carries t in two's complement; the switches take t + 8."""
    if ratio_code not in RATIO_CODES:
        raise TrimError(f"ratio code {ratio_code} is outside -8 to 7")
    return ratio_code + 8


def twos_complement(code, bits):
    if not -(1 << bits - 1) <= code < 1 << bits - 1:
        raise TrimError(f"{code} does not fit {bits} bits")
    return code & ((1 << bits) - 1)


def step_table(units=NOMINAL_UNITS):
    """C2 at each ratio code t, in parts of C1 (replica included), less 1."""
    units = [reading(unit, "trim unit") for unit in units]
    if len(units) != 4:
        raise TrimError("the ratio trim has 4 units")
    replica = units[3]
    table = {}
    for code in RATIO_CODES:
        switches = switch_code(code)
        added = sum(unit for bit, unit in enumerate(units) if switches >> bit & 1)
        table[code] = (1 + added) / (1 + replica) - 1
    return table


def load_step_table(path):
    """The step table that trim/ratio_steps.py wrote from the extracted array, in the form step_table() returns."""
    try:
        with open(path) as file:
            lines = [line.strip() for line in file if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TrimError(f"step table: {error}") from None
    if not lines or lines[0].replace(" ", "") != "ratio_code,switch_code,c2_change":
        raise TrimError(f"{path}: the first row must be ratio_code,switch_code,c2_change")
    table = {}
    for line in lines[1:]:
        words = line.split(",")
        if len(words) != 3:
            raise TrimError(f"{path}: {line!r} does not have three values")
        try:
            code, switches = int(words[0]), int(words[1])
        except ValueError:
            raise TrimError(f"{path}: {line!r} does not start with two codes") from None
        if code in table or switches != switch_code(code):
            raise TrimError(f"{path}: ratio code {code} is repeated or has the wrong switch code")
        table[code] = reading(words[2], f"step of ratio code {code}")
    missing = [code for code in RATIO_CODES if code not in table]
    if missing:
        raise TrimError(f"{path}: no step for ratio code {', '.join(map(str, missing))}")
    return table


# Offset trim from the code-0 reading

def offset_code(code0_volts, step_volts):
    """The offset code that brings the code-0 output nearest its ideal, VREFL."""
    error = reading(code0_volts, "code-0 reading") - VREFL
    step = reading(step_volts, "offset step")
    if step <= 0:
        raise TrimError(f"the offset step must be positive, not {step}")
    code = round(-error / step)
    if code not in OFFSET_CODES:
        raise TrimError(f"a code-0 error of {error * 1e3:.2f} mV needs offset code {code}, outside -16 to 15")
    return code


# Ratio trim from the readings at codes 0, 64 and 128

def share_ratio(code0_volts, code64_volts, code128_volts):
    """a = C1/(C1+C2) from D64 = a(1-a)(VREFH-VREFL) and D128 = a(VREFH-VREFL)."""
    low = reading(code0_volts, "code-0 reading")
    d64 = reading(code64_volts, "code-64 reading") - low
    d128 = reading(code128_volts, "code-128 reading") - low
    if not 0 < d64 < d128:
        raise TrimError(f"the readings give D64 = {d64 * 1e3:.2f} mV and D128 = {d128 * 1e3:.2f} mV, "
                        "which must satisfy 0 < D64 < D128")
    return 1 - d64 / d128


def ratio_code(share, present_code=0, table=None):
    """The ratio code whose C2 brings C1/(C1+C2) nearest one half."""
    table = table or step_table()
    if not 0 < share < 1:
        raise TrimError(f"C1/(C1+C2) = {share} is not between 0 and 1")
    present = table[switch_code(present_code) - 8]
    c2_over_c1 = (1 - share) / share

    def miss(code):
        return abs(c2_over_c1 * (1 + table[code]) / (1 + present) - 1)

    return min(RATIO_CODES, key=miss)


def offset_step(code0_volts, moved_volts, moved_code):
    """Output change per offset code, from code-0 readings at offset codes 0 and moved_code."""
    if moved_code == 0:
        raise TrimError("the second reading needs an offset code other than 0")
    return (reading(moved_volts, "moved reading") - reading(code0_volts, "code-0 reading")) / moved_code


def table_miss(present_share, share, ratio_code, table=None, present_code=0):
    """How far the C2 change inferred between two ratio codes misses the step table, in parts of C1."""
    table = table or step_table()
    ratios = [(1 - value) / value for value in (present_share, share) if 0 < value < 1]
    if len(ratios) != 2:
        raise TrimError("C1/(C1+C2) must lie between 0 and 1")
    expected = (1 + table[ratio_code]) / (1 + table[present_code]) - 1
    return ratios[1] / ratios[0] - 1 - expected


def trim(readings, step_volts, units=NOMINAL_UNITS, present_ratio_code=0):
    """Both trim codes from tester readings {0: V, 64: V, 128: V} taken at the present codes."""
    try:
        values = {int(code): readings[code] for code in readings}
    except (TypeError, ValueError):
        raise TrimError("readings are keyed by code 0, 64 and 128") from None
    missing = [code for code in (0, 64, 128) if code not in values]
    if missing:
        raise TrimError(f"no reading at code {', '.join(map(str, missing))}")
    share = share_ratio(values[0], values[64], values[128])
    return {
        "offset_code": offset_code(values[0], step_volts),
        "ratio_code": ratio_code(share, present_ratio_code, step_table(units)),
        "share_ratio": share,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Inistep trim codes from the readings at codes 0, 64 and 128")
    parser.add_argument("readings", help="JSON object of volts by code, e.g. {\"0\": 0.401, \"64\": 0.65, \"128\": 0.9}")
    parser.add_argument("--step", required=True, type=float, help="output change per offset code, in volts")
    parser.add_argument("--units", help="ratio trim units in parts of C1, four values with commas")
    args = parser.parse_args(argv)
    try:
        try:
            values = json.loads(args.readings)
        except json.JSONDecodeError as error:
            raise TrimError(f"readings: {error}") from None
        if not isinstance(values, dict):
            raise TrimError("readings must be a JSON object of volts by code")
        units = args.units.split(",") if args.units else NOMINAL_UNITS
        result = trim(values, args.step, units)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
