"""Tests of the repeat-count study"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
import repeats  # noqa: E402
import trim  # noqa: E402

STUDY = ROOT / "trim" / "repeats.py"
TABLE = trim.load_step_table(trim.STEP_TABLE)
ROW = re.compile(r"^\| (\d+) \| (d64|carry) \| ([\d.]+) LSB \| ([\d.]+) LSB \| ([\d.]+) LSB \| ([\d.]+)% \| ([\d.]+) \|$")


def test_study_part_follows_the_recursion():
    part = repeats.Part(0.0041, -3.3e-3, 1e-3, pedestal=0.0, slope=0.0, curvature=0.0)
    share = 1 / (1 + 1 / (1 + 0.0041))
    assert part.held(0, 0, TABLE) == pytest.approx(trim.outputs(share, -3.3e-3), abs=1e-12)


def test_study_part_carries_its_pedestal():
    flat = repeats.Part(0.0, 0.0, 1e-3, pedestal=0.0, slope=0.0, curvature=0.0)
    bent = repeats.Part(0.0, 0.0, 1e-3, pedestal=2e-3, slope=-1.6e-3, curvature=2.3e-3)
    moved = flat.held(0, 0, TABLE) - trim.VCM
    expected = 2e-3 - 1.6e-3 * moved + 2.3e-3 * moved**2
    assert bent.held(0, 0, TABLE) - flat.held(0, 0, TABLE) == pytest.approx(expected, abs=1e-15)


def test_tester_loop_stops_at_the_ceiling():
    part = repeats.draw_parts(1, 3)[0]
    outcome = repeats.trim_part(part, TABLE, 1, "carry", np.random.default_rng(3), trim.READINGS_CEILING)
    first, last, added, failed = outcome
    print(f"first {first}, last {last}, {added} readings added")
    assert 0 < added <= 3 * (trim.READINGS_CEILING - 1)
    assert not failed and last[0] in trim.OFFSET_CODES and last[1] in trim.RATIO_CODES


def test_short_run_is_complete_and_sane():
    done = subprocess.run([sys.executable, str(STUDY), "--parts", "20", "--seed", "3"],
                          capture_output=True, text=True, timeout=300)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    rows = [ROW.match(line) for line in lines if line.startswith("| ") and not line.startswith("| Readings")
            and not line.startswith("| ---")]
    assert all(rows), [line for line in lines if line.startswith("| ")]
    table = {(int(row[1]), row[2]): [float(value) for value in row.groups()[2:]] for row in rows}

    # Every count and method once, and the progress of each on stderr
    assert list(table) == [(count, method) for count in repeats.REPEATS for method in repeats.METHODS]
    assert done.stderr.count("parts done") == len(table)
    assert figures["parts"] == "20" and figures["ceiling"] == str(trim.READINGS_CEILING)
    assert int(figures["parts_beyond_trim_range"]) in range(21)
    assert figures["refused"] == "0" and figures["failed_at_code0"] == "0"

    for (count, method), (first, largest, percentile, again, added) in table.items():
        assert 0 < percentile <= largest < 2 and 0 < first < 2
        assert 0 <= again <= 100
        keys = 3
        assert added <= keys * (trim.READINGS_CEILING - count)
        if count == trim.READINGS_CEILING:
            assert again == 0 and added == 0 and first == largest

    # The smallest count is the first row within the limit
    for method in repeats.METHODS:
        within = [count for count in repeats.REPEATS if table[count, method][1] <= repeats.DNL_LIMIT]
        assert figures[f"smallest_repeats_{method}"] == (str(within[0]) if within else "none")
        if within:
            assert float(figures[f"added_readings_{method}"]) == pytest.approx(table[within[0], method][4], abs=0.05)
    assert float(figures["best_code_largest_dnl"]) <= repeats.DNL_LIMIT
