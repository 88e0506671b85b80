"""Tests of the noise estimate"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_estimate  # noqa: E402

KT_300 = 1.380649e-23 * 300


def test_capacitor_noise_alone():
    weight = sum(0.25**cycle for cycle in range(8))
    expected = math.sqrt(weight * 0.25 * KT_300 / 1.066e-12 + KT_300 / 1e-12)
    assert noise_estimate.estimate(0.0, 300) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(73.7e-6, rel=0.01)


def test_amplifier_noise_adds_in_power():
    quiet = noise_estimate.estimate(0.0, 300)
    loud = noise_estimate.estimate(200e-6, 300)
    weight = sum(0.25**cycle for cycle in range(8))
    assert loud**2 - quiet**2 == pytest.approx(weight * (200e-6) ** 2, rel=1e-9)


def test_noise_line_is_read():
    assert noise_estimate.ota_noise("x\nota_noise_uv = 262.4\n") == pytest.approx(262.4e-6)


@pytest.mark.parametrize("text", ["", "ota_noise_uv = nan\n", "ota_noise_uv = abc\n",
                                  "ota_noise_uv = 1\nota_noise_uv = 2\n", "ota_noise_uv = -3\n"])
def test_missing_or_garbled_noise_fails(text):
    with pytest.raises((noise_estimate.NoiseError, ValueError)):
        noise_estimate.ota_noise(text)


def test_temperature_must_be_positive():
    with pytest.raises(noise_estimate.NoiseError):
        noise_estimate.estimate(1e-4, 0)
