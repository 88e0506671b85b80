#!/usr/bin/env python3
"""Trim bench on the whole DAC"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

# Ratio code whose switch code toggles every bit against ratio code 0
TOGGLED = -1
# Largest miss of an inferred C2 change against the step table, in parts of C1
TABLE_TOLERANCE = 0.0005


def share(part):
    volts = dict(part)
    return trim.share_ratio(volts[0], volts[64], volts[128])


def main():
    folder = Path(dac.environment("DIR"))
    table = trim.load_step_table(trim.STEP_TABLE)
    found = {}

    def trimmed(readings):
        rows = [(code, offset, volts) for (code, volts), offset in zip(readings[:4], (0, 0, 0, trim.MOVED_OFFSET))]
        found.update(trim.solve(rows, table))
        print(f"trim program: offset code {found['offset_code']}, ratio code {found['ratio_code']}, "
              f"C1/(C1+C2) = {found['share_ratio']:.6f}, step {found['offset_step_mv']:.4f} mV", file=sys.stderr)
        return found["offset_code"]

    # Read codes 0, 64 and 128 at trim code 0 and code 0 at offset code 8 for the step, then codes 0, 64
    # and 128 at the toggled ratio code, then convert 0, 85 and 170 after the offset trim and before the
    # ratio trim
    codes = [0, 64, 128, 0, 0, 64, 128, 0, 85, 170]
    offsets = [0, 0, 0, trim.MOVED_OFFSET, 0, 0, 0] + [trimmed] * 3
    ratios = [0] * 4 + [TOGGLED] * 3 + [0] * 3
    held = dac.convert(folder, "conversions", codes, offset_code=offsets, ratio_code=ratios)

    # Hold the C2 change at the toggled code to the step table
    miss = trim.table_miss(found["share_ratio"], share(held[4:7]), TOGGLED, table)
    print(f"ratio code {TOGGLED}: C2 moved {(table[TOGGLED] + miss) * 100:+.3f}% against "
          f"{table[TOGGLED] * 100:+.3f}% in the step table", file=sys.stderr)
    errors = {code: measure.error_lsb(volts, code) for code, volts in held[7:]}

    print(f"code0_untrimmed_lsb = {found['code0_untrimmed_lsb']:.6g}")
    print(f"offset_step_mv = {found['offset_step_mv']:.6g}")
    print(f"offset_code = {found['offset_code']}")
    print(f"ratio_code = {found['ratio_code']}")
    print(f"ratio_table_error_pct = {miss * 100:.6g}")
    for code in (0, 85, 170):
        print(f"code{code}_error_lsb = {errors[code]:.6g}")
    if abs(miss) > TABLE_TOLERANCE:
        print(f"error: the ratio trim misses its step table by {miss * 100:.3f}% of C1", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
