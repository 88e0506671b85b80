#!/usr/bin/env python3
"""Capacitor array netlist writer"""

from pathlib import Path

UNIT = "w=6.61u l=6.61u"
OUTPUT = Path(__file__).with_name("caparray.spice")


def units(prefix, plus, minus, count, note):
    rows = []
    for index in range(count):
        comment = f" $ {note}" if index == 0 else ""
        rows.append(f"X{prefix}{index:02d} {plus} {minus} cap_cmim {UNIT}{comment}")
    return rows


def netlist():
    rows = [
        "* Inistep capacitor array",
        "* Written by cells/caparray.py from its unit list; edit the script, not this file.",
        "",
        ".subckt caparray X OUT C1A C1B T0 T1 T2 T3 M0 VSS",
        "",
        "* C1, top plates on the X side",
        *units("C1U", "C1B", "C1A", 16, "66.6 fF, so C1 = C2 = 1.066 pF and one 2.13 fF cap is 0.2%"),
        "",
        "* C2 in feedback",
        *units("C2U", "X", "OUT", 16, "same unit as C1, interleaved in common centroid"),
        "",
        "* Ratio trim on C2",
        "* Sides are whole multiples of 10 nm, so the PCell's centred Vmim stays on the 5 nm grid.",
        "XCT0A X M0 cap_cmim w=1.77u l=1.77u $ 5.0 fF pair is 0.1% with the 12.4 fF of the open reset switch on M0",
        "XCT0B M0 T0 cap_cmim w=1.77u l=1.77u $ second half of the 0.1% pair",
        "XCT1 X T1 cap_cmim w=1.14u l=1.15u $ 0.2%, the smallest cap that MIM.f (1.30 um2) allows",
        "XCT2 X T2 cap_cmim w=1.63u l=1.63u $ 0.4%",
        "XCT3 X T3 cap_cmim w=2.33u l=2.33u $ 0.8%, switched on at trim code 0",
        "",
        "* Replica of the 0.8% step on C1",
        "* The couplings from C1A to X and from C1B to OUT weigh like C2 in the charge share, so the replica also carries their 7.5 fF.",
        "XCR C1B C1A cap_cmim w=3.3u l=3.3u $ XCT3 plus 7.5 fF, so code 0 keeps C1 equal to C2 in the charge share",
        "",
        "* Dummy ring around the 4 by 8 array",
        *units("CD", "VSS", "VSS", 28, "edge units for etch uniformity, both plates grounded"),
        "",
        ".ends caparray",
        "",
    ]
    return "\n".join(rows)


if __name__ == "__main__":
    OUTPUT.write_text(netlist())
    print(f"wrote {OUTPUT}")
