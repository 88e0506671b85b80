"""Core wiring extraction"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wiring"


def test_core_nets_come_from_the_schematic_core():
    nets = wiring.core_nets(ROOT / "cells" / "cdac.spice")
    for name in ("x", "out", "c1a", "c1b", "m0", "p2e", "pr", "trkl", "clkh"):
        assert nets[name] == name
    assert nets["vcm"] == "VCM" and nets["vss"] == "VSS" and nets["rat0"] == "RAT0"


def test_wiring_caps_keep_core_nets_and_send_the_rest_to_vss():
    nets = wiring.core_nets(ROOT / "cells" / "cdac.spice")
    caps = wiring.wiring_caps((CASES / "cdac_hier.spice").read_text(), nets)
    print(caps)
    found = {(a, b): value for a, b, value in caps}
    assert found[("p2e", "x")] == pytest.approx(0.5)
    assert found[("VSS", "x")] == pytest.approx(0.62)
    assert found[("VSS", "out")] == pytest.approx(12.5)
    assert found[("VSS", "c1b")] == pytest.approx(2.0)
    assert ("VCM", "out") not in found
    assert all(a != b for a, b, _ in caps)


def test_wiring_caps_refuse_a_line_they_cannot_read():
    nets = wiring.core_nets(ROOT / "cells" / "cdac.spice")
    with pytest.raises(SystemExit):
        wiring.wiring_caps(".subckt cdac\nC0 x out 1.2q\n.ends\n", nets)
    with pytest.raises(SystemExit):
        wiring.wiring_caps(".subckt cdac\nC0 x 1f\n.ends\n", nets)
    with pytest.raises(SystemExit):
        wiring.wiring_caps(".subckt other\n.ends\n", nets)


def test_core_netlist_carries_the_caps_inside_cdac(tmp_path):
    target = tmp_path / "cdac.spice"
    wiring.write_core(ROOT / "cells" / "cdac.spice", [("VSS", "x", 2.5), ("out", "x", 0.25)], target)
    text = target.read_text()
    body = text[text.index(".subckt cdac"):text.index(".ends cdac")]
    assert "CP0 VSS x 2.500f" in body and "CP1 out x 0.250f" in body


def test_crossing_decks_take_the_drawn_netlists(monkeypatch, tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import crossings
    drawn = {name: tmp_path / f"{name}.spice" for name in crossings.DRAWN}
    for path in drawn.values():
        path.write_text("* drawn\n")
    monkeypatch.setattr(crossings, "DRAWN", drawn)
    assert crossings.drawn_include("../cells/tgate.spice") == f".include {drawn['tgate']}"
    assert crossings.drawn_include("dac_bench.inc") == f".include {ROOT / 'benches' / 'dac_bench.inc'}"
    lines = crossings.expand(".include dac_cells.inc\n")
    assert ".include ../cells/cdac.spice" in lines and ".include ../cells/ota.spice" in lines
    drawn["ota"].unlink()
    with pytest.raises(ValueError):
        crossings.drawn_include("../cells/ota.spice")
