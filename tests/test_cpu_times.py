"""Tests of the CPU table of a sign-off run"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_times  # noqa: E402


def write(folder, path, text):
    target = folder / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


@pytest.fixture
def runs(tmp_path):
    write(tmp_path, "inistep/spec/trim/tt/command.log", "trim program: ...\ncpu_s = 12.5\n")
    write(tmp_path, "inistep/spec/trim/slow_cold/command.log", "cpu_s = 30.25\n")
    write(tmp_path, "inistep/spec/settle/tt/run.log", "settle\nTotal analysis time (seconds) = 7.5\n")
    write(tmp_path, "inistep/spec/settle/fast_hot/run.log", "Total analysis time (seconds) = 2.5\n")
    write(tmp_path, "inistep/spec/model/tt/command.log", "cpu_s = garbled\n")
    write(tmp_path, "inistep/faults/replica/spec/model/tt/command.log", "cpu_s = 4\n")
    write(tmp_path, "inistep.sim.trim/spec/trim/tt/command.log", "cpu_s = 999\n")
    return tmp_path


def test_each_bench_sums_its_runs(runs):
    found = cpu_times.bench_runs(runs)
    assert sorted(found[("inistep", "trim")]) == [12.5, 30.25]
    assert sorted(found[("inistep", "settle")]) == [2.5, 7.5]
    assert found[("inistep/faults/replica", "model")] == [4.0]


def test_sim_folders_are_left_out(runs):
    assert not any(".sim." in configuration for configuration, _ in cpu_times.bench_runs(runs))


def test_a_run_without_a_figure_is_shown(runs):
    found = cpu_times.bench_runs(runs)
    assert found[("inistep", "model")] == [None]
    text = cpu_times.table(found)
    assert "| inistep | model | 1, 1 without a CPU figure | 0 | none reported |" in text
    assert "| inistep | trim | 2 | 43 | 12 to 30 |" in text
    assert "0.9 min" in text


def test_an_empty_folder_fails(tmp_path, capsys):
    assert cpu_times.main([str(tmp_path)]) == 1
    assert "no bench run" in capsys.readouterr().err
