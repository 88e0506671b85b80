#!/usr/bin/env python3
"""Core netlist with the drawn core's wiring"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
# Wiring below this is left out, as it moves no figure
SMALLEST_FF = 0.01

EXTRACT = """crashbackups stop
drc off
gds readonly true
gds read {gds}
if {{[cellname list exists "cdac"] eq 0}} {{ error {{the core was not read}} }}
load cdac
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {spice}
puts "WIRING EXTRACTED"
quit -noprompt
"""


def flatten_leaves(source, target):
    """Write the core with each placed cell flattened, so that Magic sees one level of hierarchy."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("cdac")
    if top is None:
        sys.exit(f"error: {source} holds no cell cdac")
    for instance in top.each_inst():
        instance.cell.flatten(True)
    layout.cleanup()
    layout.write(str(target))


def extract(gds, folder, pdk_root):
    """Magic's hierarchical extraction of the core; returns the text of its netlist."""
    script = folder / "wiring.tcl"
    spice = folder / "cdac_hier.spice"
    script.write_text(EXTRACT.format(gds=gds.name, spice=spice.name))
    rcfile = Path(pdk_root) / "ihp-sg13g2" / MAGICRC
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "wiring.log").write_text(result.stdout + result.stderr)
    if "WIRING EXTRACTED" not in result.stdout or not spice.is_file():
        sys.exit(f"error: Magic did not extract the core's wiring; see {folder / 'wiring.log'}")
    return spice.read_text()


def core_nets(schematic):
    """Net and port names of cdac, lower case to their own spelling."""
    text = schematic.read_text()
    body = text[text.index(".subckt cdac"):text.index(".ends cdac")]
    body = re.sub(r"\n\+", " ", body)
    names = {}
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            nodes = words[2:]
        elif words[0][0].upper() == "X":
            nodes = [word for word in words[1:-1] if "=" not in word]
        else:
            continue
        for node in nodes:
            names.setdefault(node.lower(), node)
    return names


def wiring_caps(text, nets):
    """[(a, b, fF)] of the core's own wiring, each end a cdac net or VSS.

    A cap to the substrate, to a well or to a node inside a placed cell goes to VSS, since those nodes are
    supplies or are held by their cell's own devices."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt cdac"))
    except StopIteration:
        sys.exit("error: the extracted netlist holds no subcircuit cdac")
    caps = {}
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            sys.exit(f"error: cannot read the extracted line {line!r}")
        match = re.fullmatch(r"([0-9.eE+-]+)([fpa]?)", words[3].lower())
        if not match:
            sys.exit(f"error: cannot read the capacitance in {line!r}")
        femto = float(match.group(1)) * {"f": 1.0, "p": 1e3, "a": 1e-3, "": 1e15}[match.group(2)]
        ends = tuple(sorted(nets.get(word.lower(), "VSS") for word in words[1:3]))
        if ends[0] == ends[1]:
            continue
        caps[ends] = caps.get(ends, 0.0) + femto
    return [(a, b, value) for (a, b), value in sorted(caps.items()) if value >= SMALLEST_FF]


def write_core(schematic, caps, target):
    text = schematic.read_text()
    end = text.index(".ends cdac")
    lines = ["* Wiring of the drawn core, extracted by layout/wiring.py from build/gds/cdac.gds; generated, do not edit"]
    lines += [f"CP{index} {a} {b} {value:.3f}f" for index, (a, b, value) in enumerate(caps)]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text[:end] + "\n".join(lines) + "\n\n" + text[end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--pdk-root", default="/opt/pdk")
    args = parser.parse_args()

    folder = args.output.parent / "wiring"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"wiring: flattening the placed cells of {args.gds}", flush=True)
    flatten_leaves(args.gds, folder / "cdac.gds")
    print("wiring: extracting the core's own wiring with Magic", flush=True)
    text = extract(folder / "cdac.gds", folder, args.pdk_root)
    nets = core_nets(args.schematic)
    caps = wiring_caps(text, nets)
    write_core(args.schematic, caps, args.output)
    total = {}
    for a, b, value in caps:
        for net in (a, b):
            total[net] = total.get(net, 0.0) + value
    print(f"wrote {args.output}: {len(caps)} caps; " +
          ", ".join(f"{net} {total[net]:.1f} fF" for net in ("x", "out", "c1a", "c1b", "p2", "pr") if net in total))


if __name__ == "__main__":
    main()
