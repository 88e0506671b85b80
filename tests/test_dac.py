"""Tests of the whole-DAC deck writer"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dac  # noqa: E402


@pytest.fixture(autouse=True)
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


def levels(text, source):
    """The level after each change of a PWL source, with the ramp's start left out."""
    words = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", text)[1].split()
    values = words[1::2]
    return [values[1]] + values[3::2]


def test_codes_reach_the_bits_least_significant_first():
    text = dac.deck([170, 85])
    assert levels(text, "VDIN0") == ["0", "{dvdd}"]
    assert levels(text, "VDIN7") == ["{dvdd}", "0"]


def test_trim_codes_are_twos_complement():
    text = dac.deck([0, 0], offset_code=[0, -6], ratio_code=[-8, 7])
    offset = [levels(text, f"VOST{bit}")[1] != "0" for bit in range(5)]
    assert offset == [False, True, False, True, True]
    assert [levels(text, f"VRAT{bit}") for bit in range(4)] == [["0", "{vdd}"]] * 3 + [["{vdd}", "0"]]


def test_changes_fall_between_captures():
    text = dac.deck([1, 0, 1])
    times = [float(word[:-1]) for word in re.search(r"(?m)^VDIN0 \S+ 0 pwl\((.*)\)$", text)[1].split()[2::2]]
    conversion = 9 * dac.PERIOD * 1e9
    starts = [dac.START * 1e9 + conversion * index for index in range(3)]
    for time in times[1:]:
        assert min(abs(time - start) for start in starts) > 100


def test_trim_codes_out_of_range_fail():
    with pytest.raises(dac.trim.TrimError):
        dac.deck([0], offset_code=16)
    with pytest.raises(dac.BenchError):
        dac.deck([0, 0], offset_code=[0, 1, 2])


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(dac.BenchError):
        dac.deck([0])
