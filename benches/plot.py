#!/usr/bin/env python3
"""Plot of a conversion run"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot OUT and VOUT of a conv run")
    parser.add_argument("table", help="conv.dat written by the conv bench")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--title", default="Inistep conversion, schematic, tt")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        table = measure.read_table(args.table, ["v(vout)", "v(xdut.out)"])
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = table["time"] * 1e6

    # Draw the amplifier output and the held output
    figure, axes = plt.subplots(figsize=(8, 3.6), dpi=100)
    axes.plot(time, table["v(xdut.out)"], linewidth=0.7, color="0.6", label="OUT (amplifier)")
    axes.plot(time, table["v(vout)"], linewidth=1.4, color="tab:blue", label="VOUT (held)")
    for code in (0, 85, 170, 255):
        axes.axhline(measure.ideal_output(code), linewidth=0.5, linestyle=":", color="tab:red")
        axes.text(time[-1], measure.ideal_output(code), f" {code}", va="center", fontsize=8, color="tab:red")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("volts")
    axes.set_title(args.title, fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.picture)
    print(f"wrote {args.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
