"""Tests of the production trim program"""

import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "benches"))
import dac  # noqa: E402
import offset_bench  # noqa: E402
import tester  # noqa: E402
import trim  # noqa: E402
import trim_bench  # noqa: E402

PROGRAM = ROOT / "trim" / "trim.py"
CASES = ROOT / "tests" / "cases" / "trim"
TABLE = trim.load_step_table(trim.STEP_TABLE)
VREFL, VREFH, VCM = 0.4, 1.4, 0.9
LSB = (VREFH - VREFL) / 256
OFFSET_CODES = range(-16, 16)
RATIO_CODES = range(-8, 8)
CODES = np.arange(256)
READING_NOISE = 0.33e-3
# Pedestal of the track-and-hold at the top of its range
SLOPE, CURVATURE = -1.6e-3, 2.3e-3


@dataclass(frozen=True)
class Part:
    """A part of the ideal recursion, with its reading errors."""
    ratio_error: float
    offset: float
    step: float
    reset: float = 0.0
    repeats: int = 1
    code64_errors: tuple = (0.0,)
    noise: float = 0.0
    seed: int = 0
    moved_codes: tuple = (8,)
    swapped: bool = False
    slope: float = 0.0
    curvature: float = 0.0
    carry: bool = False
    centred: bool = False

    def share(self, ratio_code):
        """C1/(C1+C2) where C1/C2 = 1 + ratio_error at ratio code 0, and C2 follows the step table."""
        if self.swapped:
            ratio_code = -1 - ratio_code
        c2_over_c1 = (1 + TABLE[ratio_code]) / (1 + TABLE[0]) / (1 + self.ratio_error)
        return 1 / (1 + c2_over_c1)

    def held(self, offset_code, ratio_code):
        """Every code of the recursion, with the level that the reset cycle leaves moved by reset, and the pedestal."""
        share = self.share(ratio_code)
        offset = self.offset + offset_code * self.step
        volts = np.full(256, share * VREFL + (1 - share) * (VCM + offset) + share * offset + self.reset)
        for cycle in range(8):
            bits = np.where(CODES >> cycle & 1, VREFH, VREFL)
            volts = share * bits + (1 - share) * volts + share * offset
        return volts + self.slope * (volts - VCM) + self.curvature * (volts - VCM) ** 2

    def taken(self):
        carry = [(127, 0)] if self.carry else []
        return [(0, 0), (64, 0), (128, 0)] + carry + [(0, code) for code in self.moved_codes]

    def rows(self):
        """Tester rows, each key read repeats times, with the code-64 errors in turn and seeded noise."""
        if self.centred:
            return centred_rows(self, {key: self.repeats for key in self.taken()})
        taken = self.taken()
        noise = np.random.default_rng(self.seed).normal(0.0, self.noise, (self.repeats, len(taken)))
        rows = []
        for repeat in range(self.repeats):
            for index, (code, offset_code) in enumerate(taken):
                volts = self.held(offset_code, 0)[code] + noise[repeat, index]
                if code == 64:
                    volts += self.code64_errors[repeat % len(self.code64_errors)]
                rows.append((code, offset_code, float(volts)))
        return rows


def centred_rows(part, counts):
    """Readings whose mean at each key is exact and whose spread is exactly the part's noise."""
    random = np.random.default_rng(part.seed)
    rows = []
    for (code, offset_code), count in counts.items():
        noise = random.normal(0.0, 1.0, count)
        noise = (noise - noise.mean()) / noise.std(ddof=1) * part.noise
        rows += [(code, offset_code, float(part.held(offset_code, 0)[code] + value)) for value in noise]
    return rows


def dnl_lsb(volts):
    mean = (volts[-1] - volts[0]) / 255
    return float(np.max(np.abs(np.diff(volts) / mean - 1)))


@lru_cache(maxsize=None)
def brute_force(part):
    """Simulate all 256 codes at every one of the 512 code pairs.

    The best ratio code gives the least largest |DNL|, against the mean step from code 0 to 255.
    The best offset code gives the least |code-0 error| at that ratio code.
    """
    error = {}
    dnl = {}
    for offset_code in OFFSET_CODES:
        for ratio_code in RATIO_CODES:
            volts = part.held(offset_code, ratio_code)
            error[offset_code, ratio_code] = (volts[0] - VREFL) / LSB
            dnl[offset_code, ratio_code] = dnl_lsb(volts)
    ratio_code = min(dnl, key=dnl.get)[1]
    offset_code = min(OFFSET_CODES, key=lambda code: abs(error[code, ratio_code]))
    return {"offset_code": offset_code, "ratio_code": ratio_code, "error": error, "dnl": dnl}


def write_rows(path, rows):
    path.write_text("code,offset_code,volts\n" + "".join(f"{code},{offset},{volts!r}\n" for code, offset, volts in rows))
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name == "more_readings":
            found.setdefault(name, []).append(tuple(int(word) for word in value.split(",")))
        elif name == "ratio_method":
            found[name] = value
        else:
            found[name] = int(value) if value.lstrip("-").isdigit() else float(value)
    return found


def run_main(path, capsys, *options):
    status = trim.main([str(path), *options])
    out, err = capsys.readouterr()
    return status, figures(out), err


# Synthetic parts

STEPS = (0.86e-3, 1.05e-3, 1.19e-3)
PARTS = {}
for step in STEPS:
    name = f"{step * 1e3:.2f}mV"
    PARTS[f"specification offset 10.6 mV ratio +0.63% step {name}"] = Part(0.0063, 10.6e-3, step)
    PARTS[f"specification ratio -0.72% step {name}"] = Part(-0.0072, -2.4e-3, step, reset=0.03)
    PARTS[f"offset beyond the negative end step {name}"] = Part(0.0021, 22e-3, step)
    PARTS[f"offset beyond the positive end step {name}"] = Part(-0.0035, -19e-3, step, reset=-0.02)
PARTS.update({
    "random 10.6 mV and systematic 5 mV offset step 0.945mV": Part(0.0063, 15.6e-3, 0.945e-3),
    "code-64 reading 0.01 LSB high": Part(0.0063, 10.6e-3, 1.05e-3, code64_errors=(0.01 * LSB,)),
    "16 repeats with code-64 errors of 0.13 LSB both ways": Part(
        -0.0072, 4e-3, 1.05e-3, repeats=16, code64_errors=(0.13 * LSB, -0.13 * LSB)),
    "16 repeats with 0.1 mV rms noise": Part(0.0045, -6e-3, 0.86e-3, repeats=16, noise=0.1e-3, seed=1),
    "code 0 read at offset codes -8 and 8": Part(-0.0017, 3e-3, 1.19e-3, moved_codes=(-8, 8)),
})
CASES_IN_BOTH_ORDERS = [pytest.param(part, order, id=f"{name}, {order}")
                        for name, part in PARTS.items() for order in ("forward", "reversed")]


@pytest.mark.parametrize("part, order", CASES_IN_BOTH_ORDERS)
def test_codes_match_a_brute_force_search(tmp_path, capsys, part, order):
    rows = part.rows()
    if order == "reversed":
        rows = rows[::-1]
    status, found, err = run_main(write_rows(tmp_path / "readings.csv", rows), capsys)
    best = brute_force(part)
    pair = (found["offset_code"], found["ratio_code"])
    error, dnl = best["error"][pair], best["dnl"][pair]
    print(f"program {pair}, brute force ({best['offset_code']}, {best['ratio_code']}), "
          f"code-0 error {error:+.3f} LSB, DNL {dnl:.3f} LSB {err.strip()}")

    assert found["readings_averaged"] == len(rows)
    assert found["offset_step_mv"] == pytest.approx(part.step * 1e3, abs=0.01)
    assert pair == (best["offset_code"], best["ratio_code"])
    assert dnl <= 0.1
    assert found["code0_residue_lsb"] == pytest.approx(error, abs=0.02)
    assert found["dnl_residue_lsb"] == pytest.approx(dnl, abs=0.05)
    assert found["ratio_method"] == "d64"
    # A failed part exits 1 before any request, and readings with no code read twice always ask for more
    bound = found["dnl_excess_bound_lsb"]
    if abs(found["code0_residue_lsb"]) > 1:
        assert status == trim.FAILED
    elif part.repeats < 2:
        assert status == trim.READ_AGAIN and math.isnan(bound)
    else:
        assert status == (trim.READ_AGAIN if bound > trim.DNL_EXCESS_LIMIT else 0)
    assert ("more_readings" in found) == (part.repeats < 2 or bound > trim.DNL_EXCESS_LIMIT)


def test_beyond_the_range_sets_the_end_code_and_fails_only_beyond_one_lsb(tmp_path, capsys):
    outcomes = {}
    for name, offset, code in (("low", 21e-3, -16), ("high", -20e-3, 15)):
        for step in STEPS:
            part = Part(0.0, offset, step)
            status, found, err = run_main(write_rows(tmp_path / f"{name}.csv", part.rows()), capsys)
            assert found["offset_code"] == code
            assert "beyond the trim range" in err
            assert "more_readings" in found
            outcomes[name, step] = status, found["code0_residue_lsb"]
    for (name, step), (status, residue) in outcomes.items():
        print(f"{name} at {step * 1e3:.2f} mV a code: residue {residue:+.3f} LSB, status {status}")
    outcomes = {key: status for key, (status, _) in outcomes.items()}
    # Each code is read once, so a part that does not fail asks for more, and a failure wins over the request
    assert outcomes["low", 0.86e-3] == 1 and outcomes["low", 1.19e-3] == trim.READ_AGAIN
    assert outcomes["high", 0.86e-3] == 1 and outcomes["high", 1.05e-3] == trim.READ_AGAIN


def test_single_reading_error_at_code_64_is_magnified_four_times(tmp_path, capsys):
    # An error e64 alone moves the trimmed DNL by about 4 e64, which averaging must keep small.
    part = Part(0.0, 0.0, 1.05e-3, code64_errors=(0.13 * LSB,))
    status, found, _ = run_main(write_rows(tmp_path / "readings.csv", part.rows()), capsys)
    best = brute_force(part)
    dnl = best["dnl"][found["offset_code"], found["ratio_code"]]
    print(f"ratio code {found['ratio_code']} against {best['ratio_code']}, trimmed DNL {dnl:.3f} LSB")
    assert status == trim.READ_AGAIN
    assert dnl == pytest.approx(4 * 0.13, abs=0.1)


# Refused readings

@pytest.mark.parametrize("name, message", [
    ("missing_code.csv", "no reading of code 64"),
    ("garbled_volts.csv", "'0.651l0' is not a number"),
    ("garbled_code.csv", "'64x' is not a whole number"),
    ("nan_volts.csv", "'nan' is not finite"),
    ("inf_volts.csv", "'inf' is not finite"),
    ("empty.csv", "is empty"),
    ("bad_header.csv", "the header must be code,offset_code,volts"),
    ("no_ratio.csv", "give no ratio"),
    ("no_second_offset.csv", "no reading of code 0 at a second offset code"),
    ("negative_step.csv", "is not positive"),
    ("short_row.csv", "does not have three values"),
    ("offset_code_out_of_range.csv", "offset code: 20 is outside -16 to 15"),
    ("garbled_carry.csv", "'0.896l2' is not a number"),
    ("nan_carry.csv", "'nan' is not finite"),
    ("inf_carry.csv", "'-inf' is not finite"),
    ("carry_no_ratio.csv", "give no ratio"),
])
def test_refused_readings(capsys, name, message):
    status, found, err = run_main(CASES / name, capsys)
    print(err.strip())
    assert status == trim.REFUSED
    assert not found
    assert err.startswith("error: ") and message in err


def test_missing_file_and_bad_step_table_are_refused(tmp_path, capsys):
    status, _, err = run_main(tmp_path / "none.csv", capsys)
    assert status == trim.REFUSED and "No such file" in err
    status, _, err = run_main(CASES / "part.csv", capsys, "--steps", str(CASES / "bad_steps.csv"))
    assert status == trim.REFUSED and "no step for ratio code 6, 7" in err


@pytest.mark.parametrize("rows, message", [
    ([(0, 0, 0.4012), (128, 0, 0.9014), (0, 8, 0.4096)], "no reading of code 64"),
    ([(0, 0, 0.4012), (64, 0, float("nan")), (128, 0, 0.9014), (0, 8, 0.4096)], "is not finite"),
    ([(0, 0, 0.4012), (64, 0, 0.6511), (128, 0, 0.9014), (0, 0, 0.4013)], "second offset code"),
    ([(0, 0, 0.4012), (64, 0, 0.4012), (128, 0, 0.9014), (0, 8, 0.4096)], "give no ratio"),
    ([(0, 0, 0.4012), (64, 0, 0.6511), (128, 0, 0.9014), (0, 8, 0.4012)], "is not positive"),
    ([(0, 0, 0.4012), (64, 0, 0.6511), (128, 0, 0.9014), (0, 8)], "is not a code, an offset code and volts"),
    ([(0, 0, 0.4012), (64, 0, 0.6511), (127, 0, float("inf")), (128, 0, 0.9014), (0, 8, 0.4096)], "is not finite"),
    ([(0, 0, 0.4012), (64, 0, 0.6511), (127, 0, 0.3900), (128, 0, 0.9014), (0, 8, 0.4096)], "give no ratio"),
])
def test_library_refuses_what_the_command_refuses(rows, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.solve(rows, TABLE)


@pytest.mark.parametrize("name, message", [
    ("nan_volts.csv", "is not finite"),
    ("bad_header.csv", "the header must be"),
    ("missing_code.csv", "no reading of code 64"),
    ("../none.csv", "No such file"),
])
def test_command_refuses_as_a_subprocess(name, message):
    done = subprocess.run([sys.executable, str(PROGRAM), str(CASES / name)], capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == trim.REFUSED
    assert done.stdout == ""
    assert done.stderr.startswith("error: ") and message in done.stderr


def test_help_explains_the_file():
    done = subprocess.run([sys.executable, str(PROGRAM), "--help"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "code,offset_code,volts" in done.stdout
    assert "averaged" in done.stdout
    assert "code 127" in done.stdout and "more_readings" in done.stdout and "--ceiling" in done.stdout
    assert "40 readings" in " ".join(done.stdout.split())


# Bench calls against the command line

def command_line(path, status=0):
    done = subprocess.run([sys.executable, str(PROGRAM), str(path)], capture_output=True, text=True)
    print(done.stdout.strip())
    assert done.returncode == status, done.stderr
    return figures(done.stdout)


def same_figures(found, solved):
    assert list(found) == [name for name, value in solved.items() if value != []]
    for name, value in solved.items():
        if isinstance(value, float):
            assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-9, nan_ok=True)
        elif value != []:
            assert found[name] == value


@pytest.mark.parametrize("part, status", [
    (Part(0.0063, 10.6e-3, 0.945e-3, reset=0.01), trim.READ_AGAIN),
    (Part(0.0063, 10.6e-3, 0.945e-3, reset=0.01, carry=True, repeats=16, noise=READING_NOISE, centred=True), 0),
], ids=["read once", "code 127 read 16 times"])
def test_library_and_command_line_agree(tmp_path, part, status):
    rows = part.rows()
    found = command_line(write_rows(tmp_path / "readings.csv", rows), status)
    solved = trim.solve(rows, TABLE)
    same_figures(found, solved)


def test_committed_part_is_trimmed():
    # Two readings a code leave sigma near 6e-4, and codes 1 and 2 differ by more than 0.1 LSB within 2 sigma
    found = command_line(CASES / "part.csv", trim.READ_AGAIN)
    assert found["readings_averaged"] == 8
    assert found["offset_step_mv"] == pytest.approx(1.05)
    assert found["share_ratio"] == pytest.approx(1 - 0.2499 / 0.5002)
    assert found["offset_code"] == -1
    assert found["dnl_excess_bound_lsb"] > trim.DNL_EXCESS_LIMIT


def test_committed_carry_part_is_trimmed_to_the_brute_force_codes():
    part = Part(-0.0031, 4.1e-3, 1.05e-3, repeats=16, noise=READING_NOISE, seed=11, slope=SLOPE, curvature=1.5e-3,
                carry=True)
    rows = trim.read_readings(CASES / "carry_part.csv")
    assert [row[:2] for row in rows] == [row[:2] for row in part.rows()]
    assert [row[2] for row in rows] == pytest.approx([row[2] for row in part.rows()], abs=5e-6)
    found = command_line(CASES / "carry_part.csv")
    best = brute_force(part)
    assert found["readings_averaged"] == 80 and found["ratio_method"] == "carry"
    assert (found["offset_code"], found["ratio_code"]) == (best["offset_code"], best["ratio_code"])
    assert found["dnl_excess_bound_lsb"] <= trim.DNL_EXCESS_LIMIT and "more_readings" not in found


def fake_convert(part, conversions):
    """A stand-in for dac.convert that reads the part's recursion and keeps every run.

    A trim entry may be a function, called once with the readings before its first use, as dac.convert allows.
    """
    def convert(folder, name, codes, offset_code=0, ratio_code=0, period=dac.PERIOD):
        offsets = dac.per_conversion(offset_code, len(codes))
        ratios = dac.per_conversion(ratio_code, len(codes))
        found, held, settings = {}, [], []
        for code, *entries in zip(codes, offsets, ratios):
            pair = []
            for entry in entries:
                if callable(entry):
                    if entry not in found:
                        found[entry] = entry(list(held))
                    entry = found[entry]
                pair.append(entry)
            settings.append(pair)
            held.append((code, float(part.held(*pair)[code])))
        conversions[name] = [(code, *pair, volts) for (code, volts), pair in zip(held, settings)]
        return held
    return convert


def run_bench(module, part, monkeypatch, tmp_path, capsys):
    conversions = {}
    monkeypatch.setattr(dac, "convert", fake_convert(part, conversions))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = module.main()
    out, err = capsys.readouterr()
    print(err.strip())
    return status, figures(out), conversions


def full_readings(part, tmp_path):
    return command_line(write_rows(tmp_path / "readings.csv", part.rows()), trim.READ_AGAIN)


def test_trim_bench_and_command_line_agree(monkeypatch, tmp_path, capsys):
    part = Part(0.0063, 10.6e-3, 1.149e-3, reset=0.01)
    status, found, conversions = run_bench(trim_bench, part, monkeypatch, tmp_path, capsys)
    rows = [(code, offset, volts) for code, offset, _, volts in conversions["conversions"][:5]]
    program = command_line(write_rows(tmp_path / "bench.csv", rows), trim.READ_AGAIN)
    without_carry = [row for row in rows if row[0] != 127]
    d64 = command_line(write_rows(tmp_path / "d64.csv", without_carry), trim.READ_AGAIN)
    assert status == 0
    assert set(found) == {"code0_untrimmed_lsb", "offset_step_mv", "offset_code", "ratio_code", "share_ratio",
                          "ratio_code_d64", "share_ratio_d64", "ratio_table_error_pct", "offset_line_miss_low_lsb",
                          "offset_line_miss_high_lsb", "code0_error_lsb", "code85_error_lsb", "code170_error_lsb"}

    # Check the plan: the tester's five readings, the range ends, the toggled code, then the trimmed codes
    assert [row[:2] for row in conversions["conversions"][:10]] == [
        *trim_bench.PROCEDURE, (0, -12), (0, 12), (0, 0), (64, 0), (128, 0)]
    assert [row[0] for row in conversions["conversions"][10:]] == [0, 85, 170]
    assert {row[1] for row in conversions["conversions"][10:]} == {program["offset_code"]}

    # Check the figures against the program run on the same readings
    assert program["ratio_method"] == "carry" and d64["ratio_method"] == "d64"
    for name in ("code0_untrimmed_lsb", "offset_step_mv", "offset_code", "ratio_code", "share_ratio"):
        assert found[name] == pytest.approx(program[name], rel=1e-5)
    assert found["ratio_code_d64"] == d64["ratio_code"]
    assert found["share_ratio_d64"] == pytest.approx(d64["share_ratio"], rel=1e-5)
    assert found["code0_error_lsb"] == pytest.approx(program["code0_residue_lsb"], abs=0.02)

    # Check that the test part's even steps lie on the program's line
    assert found["offset_line_miss_low_lsb"] == pytest.approx(0, abs=1e-4)
    assert found["offset_line_miss_high_lsb"] == pytest.approx(0, abs=1e-4)


def test_trim_bench_measures_the_line_miss_at_the_range_ends(monkeypatch, tmp_path, capsys):
    # Make the range ends read 0.5 mV above the straight line through offset codes 0 and 8
    part = Part(0.0063, 1.0e-3, 1.149e-3)
    straight = Part.held

    def bowed(self, offset_code, ratio_code):
        return straight(self, offset_code, ratio_code) + (0.5e-3 if abs(offset_code) == 12 else 0.0)
    monkeypatch.setattr(Part, "held", bowed)
    status, found, _ = run_bench(trim_bench, part, monkeypatch, tmp_path, capsys)
    assert status == 0
    assert found["offset_line_miss_low_lsb"] == pytest.approx(0.5e-3 / LSB, rel=1e-3)
    assert found["offset_line_miss_high_lsb"] == pytest.approx(0.5e-3 / LSB, rel=1e-3)


@pytest.mark.parametrize("swapped, expected", [(False, 0), (True, 1)])
def test_trim_bench_holds_c2_to_the_step_table(monkeypatch, tmp_path, capsys, swapped, expected):
    # Swapped OUT and VCM switches act as switch code 15 - s, so t acts as -1 - t. Ratio code 0 then
    # reads as -1 and -1 as 0, so C2 moves by +0.1% where the table says -0.1%.
    part = Part(0.002, 1e-3, 1.05e-3, swapped=swapped)
    status, found, conversions = run_bench(trim_bench, part, monkeypatch, tmp_path, capsys)
    assert [row[2] for row in conversions["conversions"]] == [0] * 7 + [-1] * 3 + [0] * 3
    assert [row[0] for row in conversions["conversions"][7:10]] == [0, 64, 128]
    assert status == expected
    if swapped:
        assert abs(found["ratio_table_error_pct"]) > 0.1
    else:
        assert found["ratio_table_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_offset_bench_and_command_line_agree(monkeypatch, tmp_path, capsys):
    part = Part(-0.0035, -7.3e-3, 0.86e-3)
    status, found, conversions = run_bench(offset_bench, part, monkeypatch, tmp_path, capsys)
    program = full_readings(part, tmp_path)
    assert status == 0
    assert set(found) == {"code0_untrimmed_lsb", "offset_step_mv", "offset_code", "code0_error_lsb"}
    assert [row[:3] for row in conversions["conversions"]] == [(0, 0, 0), (0, 8, 0), (0, program["offset_code"], 0)]
    assert found["offset_code"] == program["offset_code"]
    assert found["code0_untrimmed_lsb"] == pytest.approx(program["code0_untrimmed_lsb"], rel=1e-5)
    assert found["code0_error_lsb"] == pytest.approx(program["code0_residue_lsb"], abs=0.02)


def test_model_bench_reads_the_codes_of_a_read_again_answer(tmp_path):
    done = subprocess.run([sys.executable, str(PROGRAM), str(CASES / "part.csv")], capture_output=True, text=True)
    assert done.returncode == trim.READ_AGAIN
    assert tester.trim_codes(done.stdout) == (-1, 1)


# Read-again rule

def boundary_share(low_code):
    """Share at ratio code 0 where low_code and the next code leave C1/(C1+C2) equally far from one half."""
    def gap(share):
        return (abs(trim.trimmed_share(share, low_code, TABLE) - 0.5)
                - abs(trim.trimmed_share(share, low_code + 1, TABLE) - 0.5))
    low, high = 0.49, 0.51
    for _ in range(80):
        middle = (low + high) / 2
        if gap(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def part_at(share, **fields):
    """A part whose C1/(C1+C2) at ratio code 0 is share."""
    return Part((2 * share - 1) / (1 - share), 2e-3, 1.05e-3, **fields)


def ratio_keys(part):
    return [(0, 0), (127, 0), (128, 0)] if part.carry else [(0, 0), (64, 0), (128, 0)]


def expected_sigma(part, counts):
    """Standard deviation of the inferred share, from numerical slopes of the program's estimate."""
    keys = ratio_keys(part)
    levels = [float(part.held(offset, 0)[code]) for code, offset in keys]
    estimate = trim.carry_share if part.carry else trim.share_ratio
    total = 0.0
    for index, key in enumerate(keys):
        nudge = [1e-6 if place == index else 0.0 for place in range(3)]
        up = estimate(*(level + step for level, step in zip(levels, nudge)))
        down = estimate(*(level - step for level, step in zip(levels, nudge)))
        total += ((up - down) / 2e-6) ** 2 / counts[key]
    return part.noise * math.sqrt(total)


def request(found):
    return {(code, offset): count for code, offset, count in found.get("more_readings", [])}


def dnl_grid(shares):
    """Largest |DNL| of the recursion over all 256 codes at every share of an array."""
    shares = np.asarray(shares, dtype=float)[..., None]
    volts = np.zeros(shares.shape[:-1] + (256,))
    for cycle in range(8):
        bits = np.where(CODES >> cycle & 1, VREFH, VREFL)
        volts = shares * bits + (1 - shares) * volts
    mean = (volts[..., -1:] - volts[..., :1]) / 255
    return np.max(np.abs(np.diff(volts, axis=-1) / mean - 1), axis=-1)


def dense_bound(share, sigma, ratio_code, spacing=5e-7):
    """Largest DNL that ratio_code leaves beyond the best code, sampled every spacing over share ± 2 sigma.

    The excess moves by about 1000 LSB per unit of share, so the sampling misses by 2.5e-4 LSB at most.
    """
    points = np.linspace(share - 2 * sigma, share + 2 * sigma, int(4 * sigma / spacing) + 2)
    factors = np.array([(1 + TABLE[code]) / (1 + TABLE[0]) for code in RATIO_CODES])
    dnl = dnl_grid(1 / (1 + np.outer((1 - points) / points, factors)))
    return float(np.max(dnl[:, ratio_code - RATIO_CODES[0]] - dnl.min(axis=1)))


def floored_sigma(part, count):
    return expected_sigma(replace(part, noise=max(part.noise, READING_NOISE)), dict.fromkeys(ratio_keys(part), count))


def run_in_order(tmp_path, capsys, rows, order):
    if order == "reversed":
        rows = rows[::-1]
    return run_main(write_rows(tmp_path / "readings.csv", rows), capsys)


def test_closed_form_dnl_follows_the_recursion():
    for share in (0.3, 0.4993, 0.5, 0.5004, 0.52):
        expected = dnl_lsb(part_at(share).held(0, 0))
        assert trim.recursion_dnl(share) == pytest.approx(expected, abs=1e-9)
        assert float(dnl_grid([share])[0]) == pytest.approx(expected, abs=1e-9)


def half_share(code):
    """Share at ratio code 0 that code trims to exactly one half."""
    return trim.half_shares(TABLE)[code - RATIO_CODES[0]]


SIGMA = 6e-5
# Shares at ratio code 0, and sigmas, around code 2, whose own range runs from the boundary with code 1 to
# the one with code 3 (2.66e-4 wide)
BOUND_CASES = {
    "worst at the high end": (lambda: boundary_share(2) - 0.5 * SIGMA, SIGMA, "high"),
    "worst at the low end": (lambda: boundary_share(1) + 0.5 * SIGMA, SIGMA, "low"),
    "both ends past a boundary, the high end further": (lambda: half_share(2) + 2e-5, 1.2e-4, "high"),
    "both ends past a boundary, the low end further": (lambda: half_share(2) - 2e-5, 1.2e-4, "low"),
    "beyond the half share of code 3": (lambda: boundary_share(2) - 1e-5, 2e-4, "high"),
    "inside the range of code 2": (lambda: half_share(2), 3e-5, None),
}


@pytest.mark.parametrize("name", BOUND_CASES)
def test_bound_matches_a_dense_search(name):
    where, sigma, worst_end = BOUND_CASES[name]
    share = where()
    code = trim.ratio_code(share, 0, TABLE)
    bound = trim.dnl_excess_bound(share, sigma, code, TABLE)
    dense = dense_bound(share, sigma, code)
    ends = {"low": trim.dnl_excess(share - 2 * sigma, code, TABLE), "high": trim.dnl_excess(share + 2 * sigma, code, TABLE)}
    print(f"ratio code {code}, bound {bound:.4f} LSB, dense search {dense:.4f} LSB, ends {ends}")
    assert code == 2
    assert bound == pytest.approx(dense, abs=0.001)
    if worst_end:
        other = "low" if worst_end == "high" else "high"
        assert ends[worst_end] > ends[other] + 0.01
        assert bound >= ends[worst_end]
    else:
        assert bound < 0.002


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
def test_a_part_on_a_boundary_between_equal_codes_is_not_asked_again(tmp_path, capsys, side, order):
    # The share lies 1e-7 from the boundary, far inside 2 sigma, yet codes 2 and 3 leave the same DNL there
    boundary = boundary_share(2)
    part = part_at(boundary + side * 1e-7, carry=True, repeats=32, noise=READING_NOISE, centred=True)
    status, found, err = run_in_order(tmp_path, capsys, part.rows(), order)
    best = brute_force(part)
    dnl = [best["dnl"][best["offset_code"], code] for code in (2, 3)]
    print(f"ratio code {found['ratio_code']}, sigma {found['share_sigma']:.3g}, "
          f"bound {found['dnl_excess_bound_lsb']:.4f} LSB, codes 2 and 3 leave {dnl[0]:.4f} and {dnl[1]:.4f} LSB")

    assert abs(dnl[0] - dnl[1]) < 0.002
    assert abs(found["share_ratio"] - boundary) < 0.05 * found["share_sigma"]
    assert status == 0 and "more_readings" not in found and not err
    assert found["ratio_code"] == (2 if side < 0 else 3) == best["ratio_code"]
    assert found["share_sigma"] == pytest.approx(floored_sigma(part, 32), rel=1e-3)
    bound = found["dnl_excess_bound_lsb"]
    assert bound <= trim.DNL_EXCESS_LIMIT
    # The printed share has six digits, so the search starts from the part's own share, which the centred means give
    assert bound == pytest.approx(dense_bound(part.share(0), floored_sigma(part, 32), found["ratio_code"]), abs=0.001)


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
@pytest.mark.parametrize("carry", [False, True], ids=["d64", "carry"])
def test_a_code_that_another_beats_within_2_sigma_is_asked_again(tmp_path, capsys, carry, side, order):
    fields = {"carry": carry, "repeats": 16, "noise": READING_NOISE, "centred": True}
    boundary = boundary_share(2)
    sigma = floored_sigma(part_at(boundary, **fields), 16)
    part = part_at(boundary + side * 0.05 * sigma, **fields)
    status, found, err = run_in_order(tmp_path, capsys, part.rows(), order)
    best = brute_force(part)
    asked = request(found)
    bound = found["dnl_excess_bound_lsb"]
    dense = dense_bound(part.share(0), sigma, found["ratio_code"])
    print(f"ratio code {found['ratio_code']}, sigma {found['share_sigma']:.3g}, bound {bound:.4f} LSB, "
          f"dense search {dense:.4f} LSB, asked {asked}")

    assert status == trim.READ_AGAIN and "read again" in err and f"up to {bound:.3f} LSB" in err
    assert found["ratio_method"] == ("carry" if carry else "d64")
    assert found["ratio_code"] == (2 if side < 0 else 3) == best["ratio_code"]
    assert found["offset_code"] == best["offset_code"]
    assert found["share_sigma"] == pytest.approx(sigma, rel=1e-3)
    assert bound > trim.DNL_EXCESS_LIMIT
    assert bound == pytest.approx(dense, abs=0.001)
    assert sorted(asked) == ratio_keys(part) and len(set(asked.values())) == 1


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("side", [-1, 1], ids=["high end", "low end"])
def test_bound_is_twice_the_carry_slope_times_the_overshoot(tmp_path, capsys, side, order):
    # Every code's DNL is the major carry's, which rises at the same slope either side of one half. Past a
    # boundary the chosen code's DNL grows and the neighbour's falls, so the excess is twice the slope
    # times the overshoot. A share 0.5 sigma inside the boundary overshoots by 1.5 sigma.
    slope = dnl_lsb(part_at(0.5 + 1e-4).held(0, 0)) / 1e-4
    boundary = boundary_share(2)
    sigma = floored_sigma(part_at(boundary, carry=True, noise=READING_NOISE), 16)
    part = part_at(boundary - side * 0.5 * sigma, carry=True, repeats=16, noise=READING_NOISE, centred=True)
    status, found, _ = run_in_order(tmp_path, capsys, part.rows(), order)
    expected = 2 * slope * 1.5 * sigma
    print(f"slope {slope:.1f} LSB a unit, sigma {sigma:.3g}, bound {found['dnl_excess_bound_lsb']:.4f} LSB "
          f"against {expected:.4f} LSB")
    assert found["ratio_code"] == (2 if side > 0 else 3)
    assert found["share_sigma"] == pytest.approx(sigma, rel=1e-3)
    assert found["dnl_excess_bound_lsb"] == pytest.approx(expected, rel=0.01)
    assert status == 0 and "more_readings" not in found


@pytest.mark.parametrize("noise", [0.0, 0.2e-3, READING_NOISE, 0.5e-3])
def test_sigma_takes_the_spread_but_never_less_than_the_floor(tmp_path, capsys, noise):
    # The default flow, 1e-5 below a boundary, where every sigma here asks for more
    part = part_at(boundary_share(2) - 1e-5, carry=True, repeats=8, noise=noise, centred=True)
    rows = part.rows()
    status, found, _ = run_main(write_rows(tmp_path / "readings.csv", rows), capsys)
    expected = expected_sigma(replace(part, noise=max(noise, READING_NOISE)), dict.fromkeys(ratio_keys(part), 8))
    print(f"noise {noise * 1e3:.2f} mV, sigma {found['share_sigma']:.4g} against {expected:.4g}, "
          f"bound {found['dnl_excess_bound_lsb']:.4f} LSB")
    assert len(rows) == 40
    if noise == 0:
        assert len(set(rows)) == 5
    assert found["share_sigma"] == pytest.approx(expected, rel=1e-3)
    assert found["dnl_excess_bound_lsb"] > trim.DNL_EXCESS_LIMIT
    assert status == trim.READ_AGAIN and sorted(request(found)) == ratio_keys(part)


@pytest.mark.parametrize("carry, noise, share", [(False, 0.1e-3, 1.2e-4), (True, READING_NOISE, -3e-6)],
                         ids=["d64", "carry"])
def test_requested_readings_bring_the_bound_to_the_limit(tmp_path, capsys, carry, noise, share):
    # The readings added keep the mean and the spread, so only the count moves the bound. The d64 part's
    # spread of 0.1 mV is floored.
    fields = {"carry": carry, "noise": noise, "centred": True}
    part = part_at(boundary_share(2 if carry else 1) + share, **fields)
    counts = dict.fromkeys(part.taken(), 16)
    status, found, _ = run_main(write_rows(tmp_path / "first.csv", centred_rows(part, counts)), capsys)
    asked = request(found)
    print(f"bound {found['dnl_excess_bound_lsb']:.4f} LSB, asked {asked}", file=sys.stderr)
    assert status == trim.READ_AGAIN and found["ratio_code"] == 2
    assert found["dnl_excess_bound_lsb"] > trim.DNL_EXCESS_LIMIT
    assert sorted(asked) == ratio_keys(part) and len(set(asked.values())) == 1
    assert 16 + max(asked.values()) < trim.READINGS_CEILING

    # Supply what was asked, then one reading less of each
    for missing, expected in ((0, 0), (1, trim.READ_AGAIN)):
        supplied = {key: count + asked.get(key, 0) - (missing if key in asked else 0) for key, count in counts.items()}
        status, found, _ = run_main(write_rows(tmp_path / "again.csv", centred_rows(part, supplied)), capsys)
        bound = found["dnl_excess_bound_lsb"]
        print(f"{supplied}: status {status}, bound {bound:.4f} LSB", file=sys.stderr)
        assert status == expected and found["ratio_code"] == 2
        assert found["share_sigma"] == pytest.approx(floored_sigma(part, max(supplied.values())), rel=1e-3)
        assert (bound <= trim.DNL_EXCESS_LIMIT) == (expected == 0)
        assert ("more_readings" in found) == (expected != 0)


def test_a_part_that_no_count_settles_stops_at_the_ceiling(tmp_path, capsys):
    # Without code 127, 64 readings still leave sigma near 1e-4, more than the half step
    part = part_at(boundary_share(-3) + 1e-7, repeats=16, noise=READING_NOISE, centred=True)
    first = write_rows(tmp_path / "first.csv", part.rows())
    status, found, _ = run_main(first, capsys)
    assert status == trim.READ_AGAIN
    assert request(found) == dict.fromkeys(ratio_keys(part), trim.READINGS_CEILING - 16)

    # At the ceiling the program keeps its code and exits 0
    counts = dict.fromkeys(part.taken(), 16) | dict.fromkeys(ratio_keys(part), trim.READINGS_CEILING)
    status, found, err = run_main(write_rows(tmp_path / "full.csv", centred_rows(part, counts)), capsys)
    print(err.strip(), file=sys.stderr)
    assert status == 0 and "more_readings" not in found
    assert found["dnl_excess_bound_lsb"] > trim.DNL_EXCESS_LIMIT
    assert f"ceiling of {trim.READINGS_CEILING}" in err
    saved, neighbour = re.search(r"up to ([\d.]+) LSB less DNL, most likely ratio code (-?\d+)", err).groups()
    assert float(saved) == pytest.approx(found["dnl_excess_bound_lsb"], abs=5e-4)
    assert {found["ratio_code"], int(neighbour)} == {-3, -2}

    # Another ceiling by option, and none below two readings
    status, found, _ = run_main(first, capsys, "--ceiling", "24")
    assert status == trim.READ_AGAIN and request(found) == dict.fromkeys(ratio_keys(part), 8)
    status, found, err = run_main(first, capsys, "--ceiling", "1")
    assert status == trim.REFUSED and not found and "ceiling" in err


@pytest.mark.parametrize("seed", range(6))
def test_reading_again_ends_within_the_ceiling(seed):
    # A tester loop with fresh noise from one reading a code, on a part 0.1 sigma from a boundary
    part = part_at(boundary_share(seed - 3) + 6e-6, carry=seed % 2 == 1, noise=READING_NOISE)
    random = np.random.default_rng(seed)
    levels = {key: float(part.held(key[1], 0)[key[0]]) for key in part.taken()}
    counts = dict.fromkeys(part.taken(), 0)

    def read(key, count):
        counts[key] += count
        return [(*key, float(volts)) for volts in levels[key] + random.normal(0.0, part.noise, count)]

    rows = [row for key in part.taken() for row in read(key, 1)]
    for rounds in range(1, trim.READINGS_CEILING + 1):
        found = trim.solve(rows, TABLE)
        if not found["more_readings"]:
            break
        for code, offset, count in found["more_readings"]:
            rows += read((code, offset), count)
        assert max(counts.values()) <= trim.READINGS_CEILING
    best = brute_force(part)
    dnl = best["dnl"][found["offset_code"], found["ratio_code"]]
    print(f"{rounds} rounds, counts {counts}, bound {found['dnl_excess_bound_lsb']:.3f} LSB, "
          f"DNL {dnl:.3f} LSB against {best['dnl'][best['offset_code'], best['ratio_code']]:.3f} LSB")
    assert not found["more_readings"]
    assert dnl <= best["dnl"][best["offset_code"], best["ratio_code"]] + 0.05


@pytest.mark.parametrize("carry", [False, True], ids=["d64", "carry"])
def test_one_reading_a_code_asks_for_more(tmp_path, capsys, carry):
    part = Part(0.0021, 3e-3, 1.05e-3, noise=READING_NOISE, seed=3, carry=carry)
    status, found, err = run_main(write_rows(tmp_path / "readings.csv", part.rows()), capsys)
    asked = request(found)
    print(f"asked {asked}")
    assert status == trim.READ_AGAIN and "read again" in err
    assert math.isnan(found["share_sigma"]) and math.isnan(found["dnl_excess_bound_lsb"])
    assert sorted(asked) == ratio_keys(part)
    assert len(set(asked.values())) == 1 and 1 <= min(asked.values()) <= trim.READINGS_CEILING - 1
    assert found["offset_code"] in OFFSET_CODES and found["ratio_code"] in RATIO_CODES


def test_a_code_read_once_among_many_is_weighed_by_its_own_count():
    # The readings repeat exactly, so the floor sets sigma, and the single reading of code 127 dominates it
    part = Part(0.0021, 3e-3, 1.05e-3, carry=True)
    carry_reading = (127, 0, float(part.held(0, 0)[127]))
    rows = Part(0.0021, 3e-3, 1.05e-3, repeats=16).rows() + [carry_reading]
    found = trim.solve(rows, TABLE)
    expected = expected_sigma(replace(part, noise=READING_NOISE), {(0, 0): 16, (127, 0): 1, (128, 0): 16})
    print(f"sigma {found['share_sigma']:.4g}, bound {found['dnl_excess_bound_lsb']:.4f} LSB, asked {found['more_readings']}")
    assert found["ratio_method"] == "carry"
    assert found["share_sigma"] == pytest.approx(expected, rel=1e-3)
    assert found["dnl_excess_bound_lsb"] > trim.DNL_EXCESS_LIMIT
    assert [key for *key, _ in found["more_readings"]] == [[127, 0]]

    # The readings asked for settle the part
    again = trim.solve(rows + [carry_reading] * found["more_readings"][0][2], TABLE)
    assert again["dnl_excess_bound_lsb"] <= trim.DNL_EXCESS_LIMIT and not again["more_readings"]


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("ratio_error", [-0.0055, -0.0015, 0.0005, 0.0035])
def test_carry_method_finds_the_brute_force_codes_under_a_pedestal(tmp_path, capsys, ratio_error, order):
    carry = Part(ratio_error, 4e-3, 1.05e-3, repeats=2, slope=SLOPE, curvature=CURVATURE, carry=True)
    best = brute_force(carry)
    found = {}
    for method, part in (("carry", carry), ("d64", replace(carry, carry=False))):
        rows = part.rows()
        if order == "reversed":
            rows = rows[::-1]
        status, found[method], _ = run_main(write_rows(tmp_path / f"{method}.csv", rows), capsys)
        # Two readings that repeat exactly are floored at the noise estimate, which may ask for more
        bound = found[method]["dnl_excess_bound_lsb"]
        assert status == (trim.READ_AGAIN if bound > trim.DNL_EXCESS_LIMIT else 0)
        assert found[method]["ratio_method"] == method
    pairs = {method: (figures["offset_code"], figures["ratio_code"]) for method, figures in found.items()}
    dnl = {method: best["dnl"][pair] for method, pair in pairs.items()}
    print(f"brute force ({best['offset_code']}, {best['ratio_code']}), carry {pairs['carry']} at {dnl['carry']:.3f} LSB, "
          f"d64 {pairs['d64']} at {dnl['d64']:.3f} LSB")

    assert pairs["carry"] == (best["offset_code"], best["ratio_code"])
    assert dnl["carry"] <= 0.1
    # The curvature reads D64 short against D128, which biases a high by about 2.9e-4
    assert found["d64"]["share_ratio"] - carry.share(0) == pytest.approx(2.9e-4, rel=0.05)
    assert pairs["d64"][1] - best["ratio_code"] in (1, 2)
    assert dnl["d64"] > dnl["carry"]


# Arithmetic shared with the benches

def test_carry_share_is_recovered_whatever_the_offset_and_reset():
    for offset in (0.0, 10.6e-3, -7e-3):
        for error in (0.0063, -0.0072, -0.012):
            part = Part(error, offset, 1e-3, reset=0.05)
            volts = part.held(0, 0)
            assert trim.carry_share(volts[0], volts[127], volts[128]) == pytest.approx(part.share(0), abs=1e-12)


def test_carry_share_is_nearly_blind_to_the_pedestal():
    part = Part(0.002, 1e-3, 1e-3, slope=SLOPE, curvature=CURVATURE)
    volts = part.held(0, 0)
    assert abs(trim.carry_share(volts[0], volts[127], volts[128]) - part.share(0)) < 1e-5
    assert abs(trim.share_ratio(volts[0], volts[64], volts[128]) - part.share(0)) > 2.5e-4


def test_boundaries_lie_between_neighbouring_codes():
    for code in (-8, 0, 6, 7):
        found = trim.ratio_boundaries(code, TABLE)
        assert set(found) == {neighbour for neighbour in (code - 1, code + 1) if neighbour in RATIO_CODES}
        for neighbour, share in found.items():
            assert share == pytest.approx(boundary_share(min(code, neighbour)), abs=1e-12)

def test_share_ratio_is_recovered_whatever_the_offset_and_reset():
    for offset in (0.0, 10.6e-3, -7e-3):
        for error in (0.0063, -0.0072):
            part = Part(error, offset, 1e-3, reset=0.05)
            volts = part.held(0, 0)
            assert trim.share_ratio(volts[0], volts[64], volts[128]) == pytest.approx(part.share(0), abs=1e-12)


def test_ratio_code_for_the_specification_cases():
    # C1 large by 0.63%: C2 must grow by about 0.6%, six steps above code 0.
    assert trim.ratio_code(Part(0.0063, 0, 1e-3).share(0)) == 6
    # C1 small by 0.72%: C2 must shrink by about 0.7%, seven steps below.
    assert trim.ratio_code(Part(-0.0072, 0, 1e-3).share(0)) == -7
    assert trim.ratio_code(0.5) == 0


def test_ratio_code_from_another_present_code():
    # A part read at t = 6 with its C1 large by 0.63% is already near one half.
    table = trim.step_table()
    share = 1 / (1 + (1 + table[6]) / (1 + 0.0063))
    assert trim.ratio_code(share, present_code=6) == 6


def test_step_table_is_relative_to_code_zero():
    table = trim.step_table()
    assert table[0] == pytest.approx(0.0)
    assert table[7] == pytest.approx(0.007 / 1.008)
    assert table[-8] == pytest.approx(-0.008 / 1.008)
    assert table[1] - table[0] == pytest.approx(0.001 / 1.008)


def test_step_table_follows_measured_units():
    table = trim.step_table((0.0008, 0.0021, 0.0040, 0.0081))
    assert table[-7] - table[-8] == pytest.approx(0.0008 / 1.0081)


def test_codes_in_twos_complement():
    assert trim.switch_code(0) == 8
    assert trim.switch_code(-8) == 0
    assert trim.twos_complement(-8, 4) == 0b1000
    assert trim.twos_complement(-1, 4) == 0b1111
    assert trim.twos_complement(7, 4) == 0b0111
    assert trim.twos_complement(-16, 5) == 0b10000
    with pytest.raises(trim.TrimError):
        trim.twos_complement(8, 4)


def test_table_miss_of_a_trim_that_follows_the_table():
    table = trim.step_table()
    present = Part(0.002, 0, 1e-3).share(0)
    for code in (-6, 5):
        # C2 grows by the table's change, so C2/C1 grows by the same factor
        c2_over_c1 = (1 - present) / present * (1 + table[code])
        moved = 1 / (1 + c2_over_c1)
        assert trim.table_miss(present, moved, code, table) == pytest.approx(0.0, abs=1e-12)


def test_recursion_matches_the_test_part():
    part = Part(0.0041, -3.3e-3, 1e-3)
    held = trim.outputs(part.share(0), part.offset)
    assert held == pytest.approx(list(part.held(0, 0)), abs=1e-12)
    assert trim.largest_dnl(held) == pytest.approx(dnl_lsb(part.held(0, 0)), rel=1e-9)
