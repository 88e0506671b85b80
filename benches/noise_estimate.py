#!/usr/bin/env python3
"""Output noise estimate of a conversion"""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
LSB = 1.0 / 256
C1 = 1.066e-12
C_HOLD = 1e-12
SHARE = 0.5
CYCLES = 8


class NoiseError(Exception):
    """A run that gave no noise figure."""


def ota_noise(log_text):
    found = re.findall(r"(?m)^ota_noise_uv\s*=\s*(\S+)\s*$", log_text)
    if len(found) != 1:
        raise NoiseError(f"expected one ota_noise_uv line in the run log, found {len(found)}")
    value = float(found[0]) * 1e-6
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"ota_noise_uv = {found[0]} is not a positive number")
    return value


def estimate(ota_volts, kelvin):
    """RMS output noise of one conversion, with every cycle's sample weighted by (1-a) per later cycle."""
    if kelvin <= 0:
        raise NoiseError(f"temperature {kelvin} K is not positive")
    sampled = SHARE**2 * BOLTZMANN * kelvin / C1
    per_cycle = sampled + ota_volts**2
    weight = sum((1 - SHARE) ** (2 * later) for later in range(CYCLES))
    hold = BOLTZMANN * kelvin / C_HOLD
    return math.sqrt(per_cycle * weight + hold)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
        ota = ota_noise((folder / "run.log").read_text())
        total = estimate(ota, celsius + 273.15)
    except (KeyError, ValueError, OSError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"noise_estimate_uv = {total * 1e6:.4g}")
    print(f"noise_estimate_lsb = {total / LSB:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
