#!/usr/bin/env python3
"""Parallel-finger reduction of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
# Parameters that a merged device sums or keeps; any other parameter on a MOS line is refused
SUMMED = ("w", "ad", "as", "pd", "ps")
KEPT = ("l", "pre_layout")


class ReduceError(Exception):
    """A netlist line that the reduction cannot read."""


def value(text, name):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ReduceError(f"{name}={text} is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


def device(words, number):
    """(drain, gate, source, bulk, model, {parameter: text}) of one extracted MOS line."""
    if len(words) < 6:
        raise ReduceError(f"line {number}: a MOS line needs four nets and a model")
    parameters = {}
    for word in words[6:]:
        name, equals, text = word.partition("=")
        name = name.lower()
        if not equals or name not in (*SUMMED, *KEPT, "ng"):
            raise ReduceError(f"line {number}: {word!r} is not a parameter that the reduction knows")
        parameters[name] = text
    if "w" not in parameters or "l" not in parameters:
        raise ReduceError(f"line {number}: a MOS line needs w and l")
    return (*words[1:6], parameters)


def reduce(lines):
    """The netlist with parallel fingers merged into one multi-finger device each, and shorted dummies dropped.

    Fingers merge where subcircuit, model, gate, bulk, the pair of channel nets, length and finger width agree. Junction
    areas and perimeters are summed on each net, so a finger drawn with its source and drain exchanged adds
    its drain junction to the source net of the merged device. Every other line is kept as it is."""
    kept, groups, dropped, subcircuit = [], {}, 0, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        # Net names are local to a subcircuit, so fingers never merge across two of them
        if words and words[0].lower() == ".subckt":
            subcircuit = number
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS):
            kept.append(line)
            continue
        drain, gate, source, bulk, model, parameters = device(words, number)
        if drain == gate == source == bulk:
            dropped += 1
            continue
        fingers = int(parameters.get("ng", "1"))
        width = value(parameters["w"], "w")
        if fingers < 1 or width <= 0:
            raise ReduceError(f"line {number}: w={parameters['w']} with ng={fingers} is no device")
        key = (subcircuit, model, gate, bulk, frozenset((drain, source)), value(parameters["l"], "l"),
               round(width / fingers * 1e12), parameters.get("pre_layout"))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "width": 0.0, "fingers": 0,
                           "area": {}, "perimeter": {}, "place": len(kept), "length": parameters["l"]}
            kept.append(None)
        group = groups[key]
        group["width"] += width
        group["fingers"] += fingers
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters.get(area, "0"), area)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(parameters.get(perimeter, "0"), perimeter)

    # Write one line for each merged device, where its first finger stood
    for index, (key, group) in enumerate(groups.items(), 1):
        _, model, gate, bulk, _, _, _, layout_flag = key
        drain, source = group["drain"], group["source"]
        share = 2 if drain == source else 1
        junctions = [group["area"][drain] / share, group["area"][source] / share,
                     group["perimeter"][drain] / share, group["perimeter"][source] / share]
        line = (f"XM{index} {drain} {gate} {source} {bulk} {model} w={group['width']:.6g} l={group['length']} "
                f"ng={group['fingers']} ad={junctions[0]:.6g} as={junctions[1]:.6g} pd={junctions[2]:.6g} "
                f"ps={junctions[3]:.6g}")
        kept[group["place"]] = line + (f" pre_layout={layout_flag}" if layout_flag else "")
    return kept, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("extracted", help="netlist from signoff extract")
    parser.add_argument("reduced", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.extracted).read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ReduceError("no .subckt line")
        reduced, devices, dropped = reduce(lines)
    except (OSError, UnicodeDecodeError, ReduceError) as error:
        print(f"error: {args.extracted}: {error}", file=sys.stderr)
        return 1
    header = f"* Written by layout/reduce.py from {Path(args.extracted).name}: parallel fingers merged"
    Path(args.reduced).parent.mkdir(parents=True, exist_ok=True)
    Path(args.reduced).write_text("\n".join([header, *reduced]) + "\n")
    print(f"reduce: {args.extracted}: {devices} devices after merging, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
