#!/usr/bin/env python3
"""Trim bench on the whole DAC"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

# Ratio codes whose switch codes toggle every bit against each other
TOGGLED = (-6, 5)
# Largest miss of an inferred C2 change against the step table, in parts of C1
TABLE_TOLERANCE = 0.001


def share(part):
    volts = dict(part)
    return trim.share_ratio(volts[0], volts[64], volts[128])


def main():
    folder = Path(dac.environment("DIR"))
    table = trim.load_step_table(trim.STEP_TABLE)

    # Read codes 0, 64 and 128 at trim code 0, code 0 at offset code 8 for the step,
    # then codes 0, 64 and 128 at each toggled ratio code
    codes = [128, 0, 64, 128, 0] + [0, 64, 128] * len(TOGGLED)
    offsets = [0, 0, 0, 0, 8] + [0, 0, 0] * len(TOGGLED)
    ratios = [0] * 5 + [code for code in TOGGLED for _ in range(3)]
    held = dac.convert(folder, "readings", codes, offset_code=offsets, ratio_code=ratios)
    rows = [(code, offset, volts) for (code, volts), offset in zip(held[1:5], offsets[1:5])]
    found = trim.solve(rows, table)
    print(f"trim program: offset code {found['offset_code']}, ratio code {found['ratio_code']}, "
          f"C1/(C1+C2) = {found['share_ratio']:.6f}, step {found['offset_step_mv']:.4f} mV", file=sys.stderr)

    # Hold the C2 change at each toggled code to the step table
    misses = []
    for index, ratio_code in enumerate(TOGGLED):
        part = held[5 + 3 * index:8 + 3 * index]
        miss = trim.table_miss(found["share_ratio"], share(part), ratio_code, table)
        print(f"ratio code {ratio_code}: C2 moved {(table[ratio_code] + miss) * 100:+.3f}% against "
              f"{table[ratio_code] * 100:+.3f}% in the step table", file=sys.stderr)
        misses.append(miss)
    worst = max(misses, key=abs)

    # Convert 0, 85 and 170 after the offset trim, before the ratio trim
    trimmed = dac.convert(folder, "trimmed", [255, 0, 85, 170], offset_code=found["offset_code"])
    errors = {code: measure.error_lsb(volts, code) for code, volts in trimmed[1:]}

    print(f"code0_untrimmed_lsb = {found['code0_untrimmed_lsb']:.6g}")
    print(f"offset_step_mv = {found['offset_step_mv']:.6g}")
    print(f"offset_code = {found['offset_code']}")
    print(f"ratio_code = {found['ratio_code']}")
    print(f"ratio_table_error_pct = {worst * 100:.6g}")
    for code in (0, 85, 170):
        print(f"code{code}_error_lsb = {errors[code]:.6g}")
    if abs(worst) > TABLE_TOLERANCE:
        print(f"error: the ratio trim misses its step table by {worst * 100:.3f}% of C1", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
