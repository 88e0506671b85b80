"""Tests of the capacitor array bench measurements"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import caparray_bench  # noqa: E402
import dac  # noqa: E402
import trim  # noqa: E402

FEMTO = 1e-15
PRINTED = """cap_out = 1.0739865400e-12
cap_t0 = 1.1974881559e-15
cap_t1 = 2.3477392449e-15
cap_t2 = 4.4584283487e-15
cap_t3 = 8.7701300000e-15
cap_c1a = 1.0828199465e-12
cap_c1a_x = 3.7567300000e-15
cap_out_c1b = 3.7738700000e-15
"""


def nominal_caps(ratio_error=0.0):
    """Caps in units of C2's 16 units, the trim units as nominal and C1/C2 off by ratio_error at code 0."""
    replica = trim.NOMINAL_UNITS[3]
    caps = {f"t{bit}": unit for bit, unit in enumerate(trim.NOMINAL_UNITS)}
    return {"out": 1.0, "c1": (1 + replica) * (1 + ratio_error), "cross": 0.0, **caps}


def carry_dnl(share):
    """DNL at the step from code 127 to 128, worked out from the bit weights."""
    msb = share
    others = sum(share * (1 - share) ** power for power in range(1, 8))
    mean = (1 - (1 - share) ** 8) / 255
    return (msb - others) / mean - 1


def test_equal_caps_give_no_dnl():
    assert caparray_bench.dnl_lsb(0.5) < 1e-9


def test_dnl_of_a_ratio_error_is_the_carry_step():
    share = 1.004 / 2.004
    print(f"DNL at +0.4%: {caparray_bench.dnl_lsb(share):.4f} LSB")
    assert caparray_bench.dnl_lsb(share) == pytest.approx(carry_dnl(share), rel=1e-6)
    assert 0.45 < caparray_bench.dnl_lsb(share) < 0.55


def test_c2_follows_the_switch_code():
    table = caparray_bench.step_table(nominal_caps())
    assert table == pytest.approx(trim.step_table(), abs=1e-12)
    assert caparray_bench.c2_at(nominal_caps(), -8) == pytest.approx(1.0)
    assert caparray_bench.c2_at(nominal_caps(), 7) == pytest.approx(1.015)


@pytest.mark.parametrize("ratio_error", [0.0063, -0.0072])
def test_trim_moves_c2_towards_c1(ratio_error):
    caps = nominal_caps(ratio_error)
    figures = caparray_bench.linearity(caps, trim.step_table())
    share = caps["c1"] / (caps["c1"] + caparray_bench.c2_at(caps, 0))
    print(f"{ratio_error:+.2%}: code {figures['ratio_code']}, DNL {figures['dnl_untrimmed_lsb']:.3f} "
          f"to {figures['dnl_lsb']:.3f} LSB")
    assert figures["ratio_code"] == trim.ratio_code(share, 0)
    assert (figures["ratio_code"] > 0) == (ratio_error > 0)
    assert figures["dnl_untrimmed_lsb"] > 0.6
    assert figures["dnl_lsb"] < 0.1


def test_cross_couplings_weigh_with_c2():
    caps = nominal_caps()
    crossed = {**caps, "cross": 0.007}
    assert caparray_bench.c2_at(crossed, 0) - caparray_bench.c2_at(caps, 0) == pytest.approx(0.007)
    assert caparray_bench.step_table(crossed)[0] > caparray_bench.step_table(caps)[0]


def test_printed_capacitances_are_read():
    caps = caparray_bench.read_capacitances(PRINTED)
    assert caps["out"] == pytest.approx(1073.98654 * FEMTO)
    assert caps["c1a"] == pytest.approx(1082.8199465 * FEMTO)
    assert caps["t0"] == pytest.approx(1.1974881559 * FEMTO)
    assert caps["out_c1b"] == pytest.approx(3.77387 * FEMTO)


@pytest.mark.parametrize("text", [
    PRINTED.replace("cap_t2 = 4.4584283487e-15\n", ""),
    PRINTED.replace("4.4584283487e-15", "nan"),
    PRINTED.replace("4.4584283487e-15", "4.45e-15,"),
    PRINTED.replace("4.4584283487e-15", "-4.4584283487e-15"),
    PRINTED + "cap_t2 = 4.4584283487e-15\n",
    "",
])
def test_missing_or_garbled_capacitance_fails(text):
    with pytest.raises(dac.BenchError):
        caparray_bench.read_capacitances(text)


def test_failed_simulation_fails(tmp_path):
    missing = tmp_path / "missing.spice"
    with pytest.raises(dac.BenchError):
        caparray_bench.capacitances(tmp_path / "run", missing, missing)
