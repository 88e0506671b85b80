#!/usr/bin/env python3
"""Datasheet curves from sign-off runs"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import plot  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class PlotError(Exception):
    """A run folder without the data a curve needs."""


def draw_limits(axes, limit=0.5):
    for level in (limit, -limit):
        axes.axhline(level, linestyle=":", linewidth=0.6, color="0.3")


def read_linearity(path):
    """Columns of a model run's linearity.csv as arrays, in code order."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    wanted = ("code", "vout_untrimmed", "vout_trimmed", "inl_lsb", "dnl_lsb")
    if len(rows) != 256 or any(name not in rows[0] for name in wanted):
        raise PlotError(f"{path}: expected 256 rows with columns {', '.join(wanted)}")
    # The DNL of code 0 is blank, since no step leads to it
    try:
        columns = {name: np.array([float(row[name]) if row[name] or name != "dnl_lsb" or index else np.nan
                                   for index, row in enumerate(rows)]) for name in wanted}
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    if list(columns["code"].astype(int)) != list(range(256)):
        raise PlotError(f"{path}: codes are not 0 to 255 in order")
    if not all(np.all(np.isfinite(values[1:])) for values in columns.values()):
        raise PlotError(f"{path}: a value is not finite")
    return columns


def dnl_lsb(volts):
    """DNL of each step against the average step from code 0 to code 255."""
    steps = np.diff(volts)
    return steps / ((volts[-1] - volts[0]) / 255) - 1


def sample_folders(bench_folder):
    folders = sorted(bench_folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no mismatch samples under {bench_folder}")
    return folders


def plot_linearity(runs, picture, plt):
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=100, sharex=True)
    for corner in CORNERS:
        data = read_linearity(runs / "inistep" / "spec" / "model" / corner / "linearity.csv")
        inl_axes.plot(data["code"], data["inl_lsb"], linewidth=0.9, color=COLOURS[corner], label=corner)
        dnl_axes.plot(data["code"][1:], data["dnl_lsb"][1:], linewidth=0.9, color=COLOURS[corner], label=corner)
    for axes, name in ((inl_axes, "INL (LSB)"), (dnl_axes, "DNL (LSB)")):
        draw_limits(axes)
        axes.set_ylabel(name)
    inl_axes.set_title("INL and DNL after both trims, model with each corner's extracted-core parameters", fontsize=9)
    inl_axes.legend(fontsize=8, loc="upper right")
    dnl_axes.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(picture)


def plot_untrimmed(runs, picture, plt):
    figure, axes = plt.subplots(figsize=(7, 3.0), dpi=100)
    for folder in sample_folders(runs / "inistep" / "spec" / "model"):
        data = read_linearity(folder / "linearity.csv")
        axes.plot(data["code"][1:], dnl_lsb(data["vout_untrimmed"]), linewidth=0.6, alpha=0.7)
    draw_limits(axes)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title("DNL before the ratio trim, model, 16 mismatch samples at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


def plot_settling(runs, picture, plt):
    figure, axes = plt.subplots(figsize=(7, 3.0), dpi=100)
    for corner in CORNERS:
        folder = runs / "inistep" / "spec" / "settle" / corner
        table = measure.read_table(folder / "settle.dat", measure.flatten(measure.SETTLE_NAMES))
        vdd = {"tt": 3.3, "slow_cold": 3.0, "fast_hot": 3.6}[corner]
        dvdd = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}[corner]
        grouped = measure.residues(table, measure.SETTLE_NAMES, vdd, dvdd, 100e-9, 200e-9)
        values = [value / measure.LSB for conversion in grouped for cycle in conversion for value in cycle]
        axes.plot(range(len(values)), values, marker=".", markersize=3, linewidth=0.6, color=COLOURS[corner],
                  label=corner)
    draw_limits(axes)
    axes.set_xlabel("phase end, conversions of 255, 0 and 170 in turn")
    axes.set_ylabel("OUT at 10 MHz less 5 MHz (LSB)")
    axes.set_title("Settling at the end of every phase, extracted core", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def read_loop(path):
    """Frequency, loop gain in dB and phase in degrees from the ota bench's ota_loop.dat."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if lines[0].split() != ["frequency", "loop_db", "loop_deg"]:
        raise PlotError(f"{path}: the columns must be frequency, loop_db and loop_deg")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected at least 10 rows of three finite values")
    return data[:, 0], data[:, 1], data[:, 2]


def plot_loop_gain(runs, picture, plt):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(7, 4.4), dpi=100, sharex=True)
    for corner in CORNERS:
        path = runs / "inistep_schematic" / "spec" / "ota" / corner / "ota_loop.dat"
        frequency, gain, phase = read_loop(path)
        gain_axes.semilogx(frequency, gain, linewidth=0.9, color=COLOURS[corner], label=corner)
        phase_axes.semilogx(frequency, phase, linewidth=0.9, color=COLOURS[corner])
    gain_axes.axhline(0, linewidth=0.5, color="0.3")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("OTA loop gain at feedback factor 1 with the share and hold loads, schematic", fontsize=9)
    gain_axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a sign-off run's folders")
    parser.add_argument("runs", nargs="?", default="build/signoff", help="folder holding the sign-off runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs, out = Path(args.runs), Path(args.out)
    drawn = 0
    try:
        # Draw each curve from its run
        for name, draw in (("linearity", plot_linearity), ("dnl_untrimmed", plot_untrimmed),
                           ("settling", plot_settling), ("ota_loop", plot_loop_gain)):
            print(f"drawing {out / name}.png", file=sys.stderr)
            draw(runs, out / f"{name}.png", plt)
            plt.close("all")
            drawn += 1
        conv = runs / "inistep_schematic" / "spec" / "conv" / "tt" / "conv.dat"
        if plot.main([str(conv), str(out / "conversion.png")]):
            raise PlotError(f"no conversion plot from {conv}")
        drawn += 1
    except (PlotError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drew {drawn} curves into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
