"""Tests of the datasheet plot readers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import datasheet_plots  # noqa: E402


def write_linearity(path, volts, blank_first=True):
    lines = ["code,vout_untrimmed,vout_trimmed,inl_lsb,dnl_lsb"]
    for code, value in enumerate(volts):
        dnl = "" if code == 0 and blank_first else "0.0"
        lines.append(f"{code},{value},{value},0.0,{dnl}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_dnl_of_a_known_ramp():
    volts = 0.4 + np.arange(256) / 256
    volts[128:] += 0.5 / 256
    dnl = datasheet_plots.dnl_lsb(volts)
    average = 255.5 / 256 / 255
    assert dnl[127] == pytest.approx(1.5 / 256 / average - 1, abs=1e-9)
    assert dnl[0] == pytest.approx(1 / 256 / average - 1, abs=1e-9)
    assert dnl[127] == pytest.approx(0.498, abs=0.001)
    assert datasheet_plots.dnl_lsb(volts[::-1])[127] == pytest.approx(dnl[127], abs=1e-9)


def test_linearity_file_is_read(tmp_path):
    path = write_linearity(tmp_path / "linearity.csv", 0.4 + np.arange(256) / 256)
    data = datasheet_plots.read_linearity(path)
    assert np.isnan(data["dnl_lsb"][0])
    assert data["vout_trimmed"][255] == pytest.approx(0.4 + 255 / 256)


@pytest.mark.parametrize("damage", ["short", "garbled", "order", "blank"])
def test_bad_linearity_file_fails(tmp_path, damage):
    volts = list(0.4 + np.arange(256) / 256)
    path = write_linearity(tmp_path / "linearity.csv", volts)
    lines = path.read_text().splitlines()
    if damage == "short":
        lines = lines[:200]
    elif damage == "garbled":
        lines[10] = "9,abc,0.4,0.0,0.0"
    elif damage == "order":
        lines[10], lines[11] = lines[11], lines[10]
    else:
        lines[20] = "19,0.47,0.47,0.0,"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_linearity(path)


def test_missing_linearity_file_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_linearity(tmp_path / "absent.csv")


def test_loop_file_needs_its_columns(tmp_path):
    path = tmp_path / "ota_loop.dat"
    rows = "\n".join(f"{10 ** (1 + index / 4):e} {70 - index:e} {-index:e}" for index in range(12))
    path.write_text("frequency loop_db loop_deg\n" + rows + "\n")
    frequency, gain, phase = datasheet_plots.read_loop(path)
    assert len(frequency) == 12 and gain[0] == pytest.approx(70) and phase[11] == pytest.approx(-11)
    path.write_text("frequency loop_db\n" + rows + "\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_loop(path)
