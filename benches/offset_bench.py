#!/usr/bin/env python3
"""Offset trim bench for mismatch samples"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402


def main():
    folder = Path(dac.environment("DIR"))
    found = {}

    def trimmed(readings):
        rows = [(code, offset, volts) for (code, volts), offset in zip(readings, (0, trim.MOVED_OFFSET))]
        found.update(trim.offset_trim(rows))
        print(f"code-0 error {found['code0_untrimmed_lsb']:+.3f} LSB, step {found['offset_step_mv']:.4f} mV, "
              f"offset code {found['offset_code']}", file=sys.stderr)
        return found["offset_code"]

    # Read code 0 at offset codes 0 and 8, then convert it at the trim code in the same run
    held = dac.convert(folder, "conversions", [0, 0, 0], offset_code=[0, trim.MOVED_OFFSET, trimmed])

    print(f"code0_untrimmed_lsb = {found['code0_untrimmed_lsb']:.6g}")
    print(f"offset_step_mv = {found['offset_step_mv']:.6g}")
    print(f"offset_code = {found['offset_code']}")
    print(f"code0_error_lsb = {measure.error_lsb(held[2][1], 0):.6g}")
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
