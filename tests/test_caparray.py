"""The committed array netlist is the one its script writes"""

import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"
sys.path.insert(0, str(CELLS))
import caparray  # noqa: E402


def test_committed_netlist_is_current():
    assert (CELLS / "caparray.spice").read_text() == caparray.netlist()


def test_each_unit_is_its_own_instance():
    text = caparray.netlist()
    assert text.count("cap_cmim w=6.61u") == 16 + 16 + 28
    assert " m=" not in text
