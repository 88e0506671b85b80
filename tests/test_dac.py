"""Tests of the whole-DAC deck writer"""

import subprocess
import math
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


def dc_level(text, source):
    return re.search(rf"(?m)^{source} \S+ 0 dc (\S+)$", text)[1]


def test_trim_codes_are_twos_complement():
    text = dac.deck([0, 0], offset_code=-6, ratio_code=7)
    assert [dc_level(text, f"VOST{bit}") != "0" for bit in range(5)] == [False, True, False, True, True]
    assert [dc_level(text, f"VRAT{bit}") for bit in range(4)] == ["{vdd}"] * 3 + ["0"]
    assert dac.trim_levels(-8, -8) == {**{f"VOST{bit}": 0 for bit in range(3)}, "VOST3": 1, "VOST4": 1,
                                       **{f"VRAT{bit}": 0 for bit in range(3)}, "VRAT3": 1}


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
    with pytest.raises(dac.trim.TrimError):
        dac.trim_levels(0, -9)
    with pytest.raises(dac.BenchError):
        dac.per_conversion([0, 1, 2], 2)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(dac.BenchError):
        dac.deck([0])


RC_DECK = """RC step for the pipe session
V1 in 0 dc 1
R1 in out 1k
C1 out 0 1n
.ic v(out)=0
.end
"""


def test_session_pauses_and_resumes(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    session = dac.Session(tmp_path, "rc.sp")
    session.run("set num_threads=1", "stop when time > 2u", "tran 10n 4u uic")
    session.run("wrdata part.dat v(out)")
    session.run("alter V1 dc=0", "delete all", "resume", "wrdata run.dat v(out)")
    session.close()
    part = [line.split() for line in (tmp_path / "part.dat").read_text().splitlines()]
    whole = [line.split() for line in (tmp_path / "run.dat").read_text().splitlines()]
    assert float(part[-1][0]) == pytest.approx(2e-6, rel=0.01)
    assert float(part[-1][1]) == pytest.approx(1 - math.exp(-2), rel=0.01)
    assert float(whole[-1][0]) == pytest.approx(4e-6, rel=1e-6)
    assert float(whole[-1][1]) == pytest.approx((1 - math.exp(-2)) * math.exp(-2), rel=0.02)
    assert (tmp_path / "run.log").is_file()


def test_session_fails_on_a_simulator_error(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    session = dac.Session(tmp_path, "rc.sp")
    with pytest.raises(dac.BenchError, match="ngspice failed"):
        session.run("print v(nowhere)")


def test_session_fails_when_ngspice_ends(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    session = dac.Session(tmp_path, "rc.sp")
    with pytest.raises(dac.BenchError, match="ended"):
        session.run("quit")


def test_ngspice_keeps_the_first_definition_of_the_core(tmp_path):
    # The extracted configuration's header defines cdac before the decks include the schematic core
    deck = tmp_path / "first.sp"
    deck.write_text("first definition wins\n"
                    ".subckt core a b\nR1 a b 1k\n.ends core\n"
                    ".subckt core a b\nR1 a b 2k\n.ends core\n"
                    "V1 1 0 1\nX1 1 0 core\n"
                    ".control\nop\nprint -i(V1)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert "redefinition of .subckt core, ignored" in result.stdout + result.stderr
    assert "-i(v1) = 1.000000e-03" in result.stdout
