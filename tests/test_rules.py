"""Tie distance and wide-metal spacing on drawn test shapes"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


def draw(path, shapes):
    """Write one top cell with boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("shapes")
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x):
    return [("Activ", x, 0, x + 1, 1), ("pSD", x - 0.2, -0.2, x + 1.2, 1.2)]


def nplus(x, width=1):
    return [("Activ", x, 0, x + width, 1)]


def violations(tmp_path, shapes):
    layout, top = rules.load(draw(tmp_path / "case.gds", shapes))
    return layout, top


# Tie distance

@pytest.mark.parametrize("far_edge, failing", [(19.9, False), (20.1, True)])
def test_nplus_right_of_tie(tmp_path, far_edge, failing):
    # the tie ends at x = 1, so the N+ box's far edge lies far_edge from it
    layout, top = violations(tmp_path, tie(0) + nplus(1 + far_edge - 2, 2))
    beyond, farthest = rules.tie_distance(layout, top)
    assert (beyond.count() > 0) == failing
    assert farthest == pytest.approx(far_edge, abs=0.01)


@pytest.mark.parametrize("far_edge, failing", [(19.9, False), (20.1, True)])
def test_nplus_left_of_tie(tmp_path, far_edge, failing):
    layout, top = violations(tmp_path, nplus(0, 2) + tie(far_edge))
    beyond, farthest = rules.tie_distance(layout, top)
    assert (beyond.count() > 0) == failing
    assert farthest == pytest.approx(far_edge, abs=0.01)


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    layout, top = violations(tmp_path, nplus(0) + [("NWell", -1, -1, 2, 2)])
    beyond, farthest = rules.tie_distance(layout, top)
    assert beyond.is_empty() and farthest is None


def test_nplus_without_any_tie_fails(tmp_path):
    layout, top = violations(tmp_path, nplus(0))
    beyond, farthest = rules.tie_distance(layout, top)
    assert beyond.count() == 1 and farthest == float("inf")


def test_diagonal_distance_is_euclidean(tmp_path):
    # corner to corner 14 um in x and y is 19.8 um, inside; 14.3 is 20.2 um, outside
    for offset, failing in ((14.0, False), (14.3, True)):
        layout, top = violations(tmp_path, tie(0) + [("Activ", 1 + offset - 0.5, 1 + offset - 0.5, 1 + offset, 1 + offset)])
        beyond, _ = rules.tie_distance(layout, top)
        assert (beyond.count() > 0) == failing


# Wide-metal spacing

def pair(layer, first_width, second_width, space, run, wide_first=True):
    """Two vertical lines side by side, the given widths left to right."""
    widths = (first_width, second_width) if wide_first else (second_width, first_width)
    left = (layer, 0, 0, widths[0], run)
    right = (layer, widths[0] + space, 0, widths[0] + space + widths[1], run)
    return [left, right]


def rule(name):
    return next(item for item in rules.SPACE_RULES if item.name == name)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("name, wide, narrow, inside, outside, run", [
    ("M1.e", 0.5, 0.2, 0.23, 0.21, 5),
    ("M3.e", 0.5, 0.2, 0.25, 0.23, 5),
    ("M1.f", 11, 0.5, 0.61, 0.59, 12),
    ("M5.f", 11, 0.5, 0.61, 0.59, 12),
    ("TM2.bR", 6, 2, 5.1, 4.9, 60),
])
def test_space_beside_a_wide_line(tmp_path, wide_first, name, wide, narrow, inside, outside, run):
    checked = rule(name)
    for space, failing in ((inside, False), (outside, True)):
        layout, top = violations(tmp_path, pair(checked.layer, wide, narrow, space, run, wide_first))
        found, smallest = rules.wide_space(layout, top, checked)
        assert (found.count() > 0) == failing, (space, wide_first)
        assert smallest == pytest.approx(space, abs=0.002)


def test_narrow_lines_are_not_judged(tmp_path):
    layout, top = violations(tmp_path, pair("Metal1", 0.3, 0.3, 0.2, 5))
    found, smallest = rules.wide_space(layout, top, rule("M1.e"))
    assert found.is_empty() and smallest is None


def test_short_run_is_not_judged(tmp_path):
    layout, top = violations(tmp_path, pair("Metal2", 0.5, 0.2, 0.2, 0.9))
    found, _ = rules.wide_space(layout, top, rule("M2.e"))
    assert found.is_empty()


# Whole files

def test_clean_file_passes(tmp_path, capsys):
    path = draw(tmp_path / "clean.gds", tie(0) + nplus(3) + pair("Metal1", 0.5, 0.2, 0.3, 5))
    assert rules.main([str(path)]) == 0
    assert "rule_violations = 0" in capsys.readouterr().out


def test_violation_fails(tmp_path, capsys):
    path = draw(tmp_path / "bad.gds", tie(0) + nplus(3) + pair("Metal1", 0.5, 0.2, 0.2, 5))
    assert rules.main([str(path)]) == 1
    assert "rule_violations = 1" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all\n" * 4)
    assert rules.main([str(path)]) == 2
