"""Tests of the repeat-count study"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "benches"))
import repeats  # noqa: E402
import tester  # noqa: E402
import trim  # noqa: E402

STUDY = ROOT / "trim" / "repeats.py"
TABLE = trim.load_step_table(trim.STEP_TABLE)
ROW = re.compile(r"^\| (\d+) \| (no|yes) \| ([\d.]+) \| ([\d.]+) LSB \| ([\d.]+) LSB \| ([\d.]+)% \| ([\d.]+) \|$")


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
    outcome = repeats.trim_part(part, TABLE, 1, np.random.default_rng(3), trim.READINGS_CEILING)
    first, last, asked, added, failed = outcome
    print(f"first {first}, last {last}, {added} readings added")
    assert asked and 0 < added <= 3 * (trim.READINGS_CEILING - 1)
    assert not failed and last[0] in trim.OFFSET_CODES and last[1] in trim.RATIO_CODES


def test_default_flow_is_the_tester_procedure():
    assert repeats.PROCEDURE == tester.PROCEDURE and repeats.DEFAULT_REPEATS == tester.REPEATS
    assert repeats.DEFAULT_REPEATS in repeats.REPEATS
    assert len(repeats.PROCEDURE) * repeats.DEFAULT_REPEATS == 40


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

    # Every count with and without reading again, and the progress of each on stderr
    assert list(table) == [(count, again) for count in repeats.REPEATS for again in ("no", "yes")]
    assert done.stderr.count("parts done") == len(repeats.REPEATS)
    assert "20 parts, seed 3" in done.stderr
    assert figures["parts"] == "20" and figures["ceiling"] == str(trim.READINGS_CEILING)
    assert figures["reading_noise_mv"] == f"{trim.READING_NOISE * 1e3:g}"
    assert int(figures["parts_beyond_trim_range"]) in range(21)
    assert figures["refused"] == "0" and figures["failed_at_code0"] == "0"

    keys = len(repeats.PROCEDURE)
    for count in repeats.REPEATS:
        first, again = table[count, "no"], table[count, "yes"]
        for readings, largest, percentile, asked, added in (first, again):
            assert 0 < percentile <= largest < 2
            assert 0 <= asked <= 100
            # Both columns are rounded to a tenth
            assert readings == pytest.approx(keys * count + added, abs=0.1 + 1e-9)
        # Without the loop nothing is added, and the same parts were asked
        assert first[4] == 0 and first[3] == again[3]
        assert again[4] <= 3 * (trim.READINGS_CEILING - count)
        assert (again[3] == 0) == (again[4] == 0)

    # The default flow's figures repeat its row without reading again
    default = table[repeats.DEFAULT_REPEATS, "no"]
    assert figures["default_flow_readings"] == "40" and default[0] == 40
    assert float(figures["default_flow_percentile_dnl"]) == pytest.approx(default[2], abs=5e-4)
    within = float(figures["default_flow_within_limit_pct"])
    assert figures["default_flow_aim"] == ("met" if within >= repeats.AIM_PERCENTILE else "missed")
    assert float(figures["best_code_largest_dnl"]) <= repeats.DNL_LIMIT
