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


def share(readings):
    return trim.share_ratio(readings[0], readings[64], readings[128])


def main():
    folder = Path(dac.environment("DIR"))

    # Read codes 0, 64 and 128 at trim code 0, then code 0 at offset code 8 for the step
    held = dac.convert(folder, "readings", [128, 0, 64, 128, 0], offset_code=[0, 0, 0, 0, 8])
    readings = {code: volts for code, volts in held[1:4]}
    step = trim.offset_step(readings[0], held[4][1], 8)
    print(f"offset step = {step * 1e3:.4f} mV per code at the output", file=sys.stderr)
    codes = trim.trim(readings, step)
    print(f"trim program: offset code {codes['offset_code']}, ratio code {codes['ratio_code']}, "
          f"C1/(C1+C2) = {codes['share_ratio']:.6f}", file=sys.stderr)

    # Convert 0, 85 and 170 after the offset trim, before the ratio trim
    trimmed = dac.convert(folder, "trimmed", [255, 0, 85, 170], offset_code=codes["offset_code"])
    errors = {code: measure.error_lsb(volts, code) for code, volts in trimmed[1:]}

    # Apply ratio codes that toggle every bit, and hold the inferred C2 to the step table
    toggled = dac.convert(folder, "ratio", [128, 0, 64, 128, 0, 64, 128], ratio_code=[TOGGLED[0]] * 4 + [TOGGLED[1]] * 3)
    table = trim.load_step_table(trim.STEP_TABLE)
    misses = []
    for ratio_code, part in zip(TOGGLED, (toggled[1:4], toggled[4:7])):
        miss = trim.table_miss(codes["share_ratio"], share(dict(part)), ratio_code, table)
        print(f"ratio code {ratio_code}: C2 moved {(table[ratio_code] + miss) * 100:+.3f}% against "
              f"{table[ratio_code] * 100:+.3f}% in the step table", file=sys.stderr)
        misses.append(miss)
    worst = max(misses, key=abs)

    print(f"code0_untrimmed_lsb = {measure.error_lsb(readings[0], 0):.6g}")
    print(f"offset_step_mv = {step * 1e3:.6g}")
    print(f"offset_code = {codes['offset_code']}")
    print(f"ratio_code = {codes['ratio_code']}")
    print(f"ratio_table_error_pct = {worst * 100:.6g}")
    for code in (0, 85, 170):
        print(f"code{code}_error_lsb = {errors[code]:.6g}")
    if abs(worst) > TABLE_TOLERANCE:
        print(f"error: the ratio trim misses its step table by {worst * 100:.3f}% of C1", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
