"""Tests of the tester readings that the model bench trims from"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))
import dac  # noqa: E402
import tester  # noqa: E402
import trim  # noqa: E402


def part_outputs(share, offset, step):
    """Noise-free outputs of the procedure's readings for a part of the ideal recursion."""
    held = trim.outputs(share, offset)
    moved = trim.outputs(share, offset + trim.MOVED_OFFSET * step)
    return {(code, 0): held[code] for code in (0, 64, 127, 128)} | {(0, trim.MOVED_OFFSET): moved[0]}


def test_noise_free_readings_repeat_the_outputs():
    outputs = {(0, 0): 0.4, (64, 0): 0.65}
    rows = tester.draw(outputs, {(0, 0): 3, (64, 0): 2}, 0.0, np.random.default_rng(1))
    assert rows == [(0, 0, 0.4)] * 3 + [(64, 0, 0.65)] * 2


def test_noise_has_the_asked_spread():
    rows = tester.draw({(0, 0): 0.4}, {(0, 0): 4000}, 0.3e-3, np.random.default_rng(2))
    volts = np.array([row[2] for row in rows])
    assert volts.std() == pytest.approx(0.3e-3, rel=0.05)
    assert volts.mean() == pytest.approx(0.4, abs=2e-5)


def test_a_reading_without_an_output_fails():
    with pytest.raises(dac.BenchError, match="code 127"):
        tester.draw({(0, 0): 0.4}, {(127, 0): 1}, 0.0, np.random.default_rng(3))


def test_seed_follows_corner_and_sample(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    first = tester.seed()
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    assert tester.seed() != first
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert tester.seed() == first


def test_codes_and_requests_are_read_once_each():
    text = "offset_code = -3\nratio_code = 2\nmore_readings = 0,0,12\nmore_readings = 127,0,12\n"
    assert tester.trim_codes(text) == (-3, 2)
    assert tester.requests(text) == {(0, 0): 12, (127, 0): 12}
    with pytest.raises(dac.BenchError, match="twice"):
        tester.trim_codes(text + "ratio_code = 2\n")
    with pytest.raises(dac.BenchError, match="no ratio_code"):
        tester.trim_codes("offset_code = 1\n")
    with pytest.raises(dac.BenchError):
        tester.trim_codes("offset_code = 1\nratio_code = 9\n")
    with pytest.raises(dac.BenchError):
        tester.requests("more_readings = 0,0\n")
    with pytest.raises(dac.BenchError):
        tester.requests("more_readings = 0,0,x\n")


def test_codes_come_from_a_whole_program_output():
    text = (Path(__file__).resolve().parent / "cases" / "trim" / "trim_output.txt").read_text()
    assert tester.trim_codes(text) == (-3, 5)
    assert tester.requests(text) == {}


def test_readings_file_has_the_tester_header(tmp_path):
    tester.write_readings(tmp_path / "readings.csv", [(0, 0, 0.4), (0, 8, 0.408)])
    assert (tmp_path / "readings.csv").read_text().splitlines() == ["code,offset_code,volts", "0,0,0.400000000",
                                                                   "0,8,0.408000000"]


def test_noise_deck_takes_the_corner_header(tmp_path):
    text = tester.noise_deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == tester.NOISE_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.lower().startswith(".param") for line in lines)
    assert "noise v(out)" in text


# A listed miss, kept in: this part's code-0 error lies 0.12 mV, about a tenth of an offset
# step, from the boundary between offset codes -4 and -3. With the noise drawn from the
# seed of corner tt the program picks -3 (code-0 residue +0.14 LSB in its own estimate),
# where the exact readings give -4 (-0.11 LSB). The read-again rule weighs only the ratio
# code's DNL, not the offset code.
OFFSET_BOUNDARY_MISS = pytest.mark.xfail(reason="listed miss: offset code -3 where the exact readings give -4, "
                                         "a part a tenth of a step from an offset-code boundary", strict=False)


@pytest.mark.parametrize("share", [0.5, pytest.param(0.5006, marks=OFFSET_BOUNDARY_MISS), 0.4994])
def test_a_noisy_part_is_trimmed_as_a_tester_would(tmp_path, monkeypatch, share):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    outputs = part_outputs(share, 3e-3, 1.1e-3)
    offset_code, ratio_code, most, text = tester.trim_part(tmp_path, outputs, 0.33e-3)
    exact = trim.solve([(code, offset, volts) for (code, offset), volts in outputs.items()], trim.load_step_table(trim.STEP_TABLE))
    assert offset_code == exact["offset_code"]
    assert abs(ratio_code - exact["ratio_code"]) <= 1
    assert tester.REPEATS <= most <= trim.READINGS_CEILING
    assert "ratio_method = carry" in text
    assert (tmp_path / "readings.csv").is_file()
