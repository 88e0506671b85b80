"""Parallel-finger reduction of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import reduce  # noqa: E402

CASES = ROOT / "tests" / "cases" / "reduce"


def parameters(line):
    words = line.split()
    return words[1:6], {name: reduce.value(text, name) for name, _, text in
                        (word.partition("=") for word in words[6:]) if name != "l"}


def run(source, tmp_path):
    target = tmp_path / "reduced.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(source), str(target)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, target


def test_fingers_merge_with_their_junctions(tmp_path):
    done, target = run(CASES / "fingers.spice", tmp_path)
    assert done.returncode == 0
    assert "3 devices after merging, 1 shorted dummies dropped" in done.stdout
    lines = target.read_text().splitlines()
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 3

    # Merge the swapped finger into the first, its drain junction on the first's source net
    nets, values = parameters(devices[0])
    assert nets == ["a", "g", "mid", "vss", "sg13_hv_nmos"]
    assert values == pytest.approx({"w": 2e-6, "ng": 2, "ad": 1.0e-12, "as": 0.6e-12, "pd": 6e-6, "ps": 4e-6})

    # Keep a device of another finger width or length apart
    assert parameters(devices[1]) == (["b", "g", "mid", "vss", "sg13_hv_nmos"], pytest.approx(
        {"w": 2e-6, "ng": 2, "ad": 0.6e-12, "as": 0.6e-12, "pd": 4e-6, "ps": 4e-6}))
    assert " l=1u " in devices[2]

    # Keep every other line as it was
    assert "C0 a vss 1.5f" in lines and ".ends pair" in lines and lines[0].startswith("* Written by")


def test_reduced_netlist_reduces_to_itself(tmp_path):
    _, first = run(CASES / "fingers.spice", tmp_path)
    again = reduce.reduce(first.read_text().splitlines())
    assert again[0] == first.read_text().splitlines() and again[1:] == (3, 0)


def test_unknown_parameter_is_refused(tmp_path):
    done, target = run(CASES / "garbled.spice", tmp_path)
    assert done.returncode == 1
    assert "'m=2' is not a parameter that the reduction knows" in done.stderr
    assert not target.exists()


def test_netlist_without_subcircuit_is_refused(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    done, _ = run(source, tmp_path)
    assert done.returncode == 1 and "no .subckt line" in done.stderr


def test_fingers_of_two_subcircuits_stay_apart():
    lines = [".subckt one a g s b", "X0 a g s b sg13_hv_nmos w=1u l=1u", ".ends one",
             ".subckt two a g s b", "X0 a g s b sg13_hv_nmos w=1u l=1u", ".ends two"]
    reduced, devices, _ = reduce.reduce(lines)
    assert devices == 2
    assert [line.split()[0] for line in reduced] == [".subckt", "XM1", ".ends", ".subckt", "XM2", ".ends"]


def test_unreadable_number_is_refused():
    with pytest.raises(reduce.ReduceError, match="w=wide is not a number"):
        reduce.reduce(["X0 a g s b sg13_hv_nmos w=wide l=1u"])
