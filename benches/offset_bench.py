#!/usr/bin/env python3
"""Offset trim bench for mismatch samples"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

# Same sample in both runs, within this many LSB at offset code 0
SAME_SAMPLE_LSB = 0.01


def main():
    folder = Path(dac.environment("DIR"))

    # Read code 0 at offset codes 0 and 8
    offsets = [0, 8]
    first = dac.convert(folder, "untrimmed", [0, 0], offset_code=offsets)
    found = trim.offset_trim([(code, offset, volts) for (code, volts), offset in zip(first, offsets)])
    code = found["offset_code"]
    print(f"code-0 error {found['code0_untrimmed_lsb']:+.3f} LSB, step {found['offset_step_mv']:.4f} mV, "
          f"offset code {code}", file=sys.stderr)

    # Read code 0 again at offset code 0, then at the trim code
    second = dac.convert(folder, "trimmed", [0, 0], offset_code=[0, code])
    drift = measure.error_lsb(second[0][1], 0) - found["code0_untrimmed_lsb"]
    if abs(drift) > SAME_SAMPLE_LSB:
        print(f"error: the two runs differ by {drift:.4f} LSB at offset code 0, so they are not one sample",
              file=sys.stderr)
        return 1

    print(f"code0_untrimmed_lsb = {found['code0_untrimmed_lsb']:.6g}")
    print(f"offset_code = {code}")
    print(f"code0_error_lsb = {measure.error_lsb(second[1][1], 0):.6g}")
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
