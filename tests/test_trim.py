"""Tests of the trim arithmetic"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))
import trim  # noqa: E402

VCM = 0.9


def convert(code, share, offset=0.0):
    """Output of the cyclic recursion, LSB first, after a reset cycle that samples VREFL."""
    held = VCM + offset
    held = share * trim.VREFL + (1 - share) * held + share * offset
    for cycle in range(8):
        bit = trim.VREFH if code >> cycle & 1 else trim.VREFL
        held = share * bit + (1 - share) * held + share * offset
    return held


def share_of(ratio_error):
    """C1/(C1+C2) where C1/C2 = 1 + ratio_error."""
    return (1 + ratio_error) / (2 + ratio_error)


def readings(share, offset=0.0):
    return {code: convert(code, share, offset) for code in (0, 64, 128)}


def test_share_ratio_is_recovered_whatever_the_offset():
    for offset in (0.0, 10.6e-3, -7e-3):
        for error in (0.0063, -0.0072):
            values = readings(share_of(error), offset)
            assert trim.share_ratio(values[0], values[64], values[128]) == pytest.approx(share_of(error), abs=1e-9)


def test_ratio_code_for_the_specification_cases():
    # C1 large by 0.63%: C2 must grow by about 0.6%, six steps above code 0.
    assert trim.ratio_code(share_of(0.0063)) == 6
    # C1 small by 0.72%: C2 must shrink by about 0.7%, seven steps below.
    assert trim.ratio_code(share_of(-0.0072)) == -7
    assert trim.ratio_code(0.5) == 0


def test_ratio_code_from_another_present_code():
    # A part read at t = 6 with its C1 large by 0.63% is already near one half.
    table = trim.step_table()
    share = 1 / (1 + (1 + table[6]) / (1 + 0.0063))
    assert trim.ratio_code(share, present_code=6) == 6


def test_ratio_code_matches_a_search_of_the_step_table():
    table = trim.step_table()
    for error in (-0.0079, -0.0031, 0.0004, 0.0048, 0.0066):
        best = min(trim.RATIO_CODES, key=lambda code: abs((1 + table[code]) / (1 + error) - 1))
        assert trim.ratio_code(share_of(error)) == best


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


def test_offset_code_cancels_the_code_zero_error():
    step = 0.98e-3
    values = readings(share_of(0.0063), offset=10.6e-3)
    code = trim.offset_code(values[0], step)
    error = values[0] - trim.VREFL
    assert code == min(trim.OFFSET_CODES, key=lambda candidate: abs(error + candidate * step))
    assert code < 0
    assert abs(error + code * step) <= step / 2


def test_offset_code_sign_for_a_low_output():
    assert trim.offset_code(trim.VREFL - 5.2e-3, 1e-3) == 5


def test_offset_beyond_the_range_fails():
    with pytest.raises(trim.TrimError):
        trim.offset_code(trim.VREFL + 20e-3, 1e-3)
    with pytest.raises(trim.TrimError):
        trim.offset_code(trim.VREFL, 0.0)


def test_whole_trim_in_either_order_of_readings():
    values = readings(share_of(-0.0072), offset=-3e-3)
    forward = trim.trim(values, 1e-3)
    backward = trim.trim(dict(reversed(list(values.items()))), 1e-3)
    assert forward == backward
    assert forward["ratio_code"] == -7


def test_missing_or_garbled_reading_fails():
    values = readings(0.5)
    del values[64]
    with pytest.raises(trim.TrimError):
        trim.trim(values, 1e-3)
    values = readings(0.5)
    values[128] = "0.9x"
    with pytest.raises(trim.TrimError):
        trim.trim(values, 1e-3)
    values = readings(0.5)
    values[64], values[128] = values[128], values[64]
    with pytest.raises(trim.TrimError):
        trim.trim(values, 1e-3)


def test_command_line(capsys):
    values = readings(share_of(0.0063))
    text = "{" + ", ".join(f'"{code}": {volts}' for code, volts in values.items()) + "}"
    assert trim.main([text, "--step", "1e-3"]) == 0
    assert "ratio_code = 6" in capsys.readouterr().out
    assert trim.main(['{"0": 0.4, "64": 0.65}', "--step", "1e-3"]) == 1
    assert trim.main(["not json", "--step", "1e-3"]) == 1


def test_offset_step_from_two_readings():
    assert trim.offset_step(0.4050, 0.3970, -8) == pytest.approx(1.0e-3)
    assert trim.offset_step(0.4050, 0.4130, 8) == pytest.approx(1.0e-3)
    with pytest.raises(trim.TrimError):
        trim.offset_step(0.405, 0.405, 0)
    with pytest.raises(trim.TrimError):
        trim.offset_step(0.405, "high", 8)


def test_table_miss_of_a_trim_that_follows_the_table():
    table = trim.step_table()
    present = share_of(0.002)
    for code in (-6, 5):
        # C2 grows by the table's change, so C2/C1 grows by the same factor
        c2_over_c1 = (1 - present) / present * (1 + table[code])
        moved = 1 / (1 + c2_over_c1)
        assert trim.table_miss(present, moved, code, table) == pytest.approx(0.0, abs=1e-12)


def test_table_miss_of_swapped_trim_switches():
    # Swapped OUT and VCM switches act as switch code 15 - s, so t = -6 acts as t = +5.
    table = trim.step_table()
    present = 0.5
    c2_over_c1 = (1 + table[5]) / (1 + table[0])
    swapped = 1 / (1 + c2_over_c1)
    miss = trim.table_miss(present, swapped, -6, table)
    assert miss == pytest.approx(table[5] - table[-6], rel=1e-9)
    assert miss > 0.01
