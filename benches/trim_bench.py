#!/usr/bin/env python3
"""Trim bench on the whole DAC"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

# The tester's readings, as (code, offset code), in the order converted
PROCEDURE = ((0, 0), (64, 0), (127, 0), (128, 0), (0, trim.MOVED_OFFSET))
# Offset codes near both ends of the range, where the program's line through codes 0 and 8 is judged
RANGE_ENDS = (-12, 12)
# Ratio code whose switch code toggles every bit against ratio code 0
TOGGLED = -1
# Largest miss of an inferred C2 change against the step table, in parts of C1
TABLE_TOLERANCE = 0.0005


def share(volts):
    """C1/(C1+C2) from codes 0, 64 and 128, whose differences cancel the references' unequal injection."""
    return trim.share_ratio(volts[0], volts[64], volts[128])


def main():
    folder = Path(dac.environment("DIR"))
    table = trim.load_step_table(trim.STEP_TABLE)
    count = len(PROCEDURE)
    found = {}

    def trimmed(readings):
        rows = [(code, offset, volts) for (code, volts), (_, offset) in zip(readings[:count], PROCEDURE)]
        found.update(trim.solve(rows, table))
        found["d64"] = trim.solve([row for row in rows if row[0] != trim.CARRY[0]], table)
        print(f"trim program: offset code {found['offset_code']}, ratio code {found['ratio_code']}, "
              f"C1/(C1+C2) = {found['share_ratio']:.6f} from the carry, step {found['offset_step_mv']:.4f} mV; "
              f"ratio code {found['d64']['ratio_code']} from D64", file=sys.stderr)
        return found["offset_code"]

    # Read as the tester does, convert code 0 near both ends of the offset range and codes 0, 64 and 128
    # at the toggled ratio code, then convert 0, 85 and 170 after the offset trim and before the ratio trim
    plan = [*PROCEDURE, *((0, end) for end in RANGE_ENDS)]
    toggled = [(0, 0), (64, 0), (128, 0)]
    codes = [code for code, _ in plan + toggled] + [0, 85, 170]
    offsets = [offset for _, offset in plan + toggled] + [trimmed] * 3
    ratios = [0] * len(plan) + [TOGGLED] * len(toggled) + [0] * 3
    held = dac.convert(folder, "conversions", codes, offset_code=offsets, ratio_code=ratios)
    volts = {key: value for key, (_, value) in zip(plan, held)}
    toggled_volts = dict(held[len(plan):len(plan) + len(toggled)])

    # Judge the program's offset line at the range ends
    step = found["offset_step_mv"] * 1e-3
    line_miss = {end: (volts[0, end] - volts[0, 0] - end * step) / measure.LSB for end in RANGE_ENDS}
    for end, lsb in line_miss.items():
        print(f"offset code {end:+d}: code 0 misses the program's line by {lsb * measure.LSB * 1e3:+.3f} mV",
              file=sys.stderr)

    # Hold the C2 change at the toggled code to the step table
    present = share({code: volts[code, 0] for code in (0, 64, 128)})
    miss = trim.table_miss(present, share(toggled_volts), TOGGLED, table)
    expected = (1 + table[TOGGLED]) / (1 + table[0]) - 1
    print(f"ratio code {TOGGLED}: C2 moved {(expected + miss) * 100:+.3f}% against {expected * 100:+.3f}% "
          f"from ratio code 0 in the step table", file=sys.stderr)
    errors = {code: measure.error_lsb(value, code) for code, value in held[len(plan) + len(toggled):]}

    print(f"code0_untrimmed_lsb = {found['code0_untrimmed_lsb']:.6g}")
    print(f"offset_step_mv = {found['offset_step_mv']:.6g}")
    print(f"offset_code = {found['offset_code']}")
    print(f"ratio_code = {found['ratio_code']}")
    print(f"share_ratio = {found['share_ratio']:.6g}")
    print(f"ratio_code_d64 = {found['d64']['ratio_code']}")
    print(f"share_ratio_d64 = {found['d64']['share_ratio']:.6g}")
    print(f"ratio_table_error_pct = {miss * 100:.6g}")
    for end, lsb in line_miss.items():
        print(f"offset_line_miss_{'low' if end < 0 else 'high'}_lsb = {lsb:.6g}")
    for code in (0, 85, 170):
        print(f"code{code}_error_lsb = {errors[code]:.6g}")
    if abs(miss) > TABLE_TOLERANCE:
        print(f"error: the ratio trim misses its step table by {miss * 100:.3f}% of C1", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
