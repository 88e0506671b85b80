#!/usr/bin/env python3
"""Waveform measurements of the Inistep benches"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

VREFL = 0.4
VREFH = 1.4
LSB = (VREFH - VREFL) / 256


class MeasureError(Exception):
    """A waveform or table that can't give the figure asked for."""


# Tables written by ngspice's wrdata (wr_singlescale, wr_vecnames)

def read_table(path, wanted=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in wanted if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


# Edges and levels

def crossings(time, values, level, direction="both"):
    """Times at which values cross level, linearly interpolated."""
    above = values > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in turns:
        rising = bool(above[index + 1])
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))


def high_intervals(time, signals, level):
    """(start, end) of the spans in which any of the signals is above level."""
    spans = []
    for values in signals:
        rises = crossings(time, values, level, "rise")
        falls = crossings(time, values, level, "fall")
        if values[0] > level:
            rises.insert(0, time[0])
        if values[-1] > level:
            falls.append(time[-1])
        spans += zip(rises, falls)
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    return merged


def latch_margin(edges, intervals):
    """Smallest distance from a latch edge to the spans it must avoid; negative inside a span."""
    if not edges:
        raise MeasureError("the latch output never switched")
    if not intervals:
        raise MeasureError("the phase that the latch must avoid never rose")
    worst = math.inf
    for edge in edges:
        for start, end in intervals:
            if start <= edge <= end:
                margin = -min(edge - start, end - edge)
            else:
                margin = min(abs(edge - start), abs(edge - end))
            worst = min(worst, margin)
    return worst


# Conversions

def ideal_output(code):
    if not 0 <= code <= 255:
        raise MeasureError(f"code {code} is outside 0 to 255")
    return VREFL + code * LSB


def error_lsb(volts, code):
    return (volts - ideal_output(code)) / LSB


def decode(bits):
    """The code of eight logic levels, most significant first."""
    if len(bits) != 8:
        raise MeasureError(f"a code needs 8 bits, not {len(bits)}")
    return sum(int(bit) << (7 - index) for index, bit in enumerate(bits))


def holds(time, p2, trkl, level):
    """The instants at which the output track-and-hold opens: P2 falls while TRKL is high."""
    return [edge for edge in crossings(time, p2, level, "fall") if value_at(time, trkl, edge) > level]


def conversions(table, names, vdd, dvdd, period):
    """(hold time, code, held output) of each conversion in the run."""
    time = table["time"]
    found = []
    for hold in holds(time, table[names["p2"]], table[names["trkl"]], vdd / 2):
        captured = hold - 8.75 * period
        if captured < time[0]:
            continue
        bits = [value_at(time, table[name], captured) > dvdd / 2 for name in names["din"]]
        sampled = hold + 0.4 * period
        if sampled > time[-1]:
            raise MeasureError(f"the run ends before the output held at {hold * 1e9:.1f} ns can be read")
        found.append((hold, decode(bits), value_at(time, table[names["vout"]], sampled)))
    return found


def conversion_figures(found, expected):
    codes = [code for _, code, _ in found]
    if codes != list(expected):
        raise MeasureError(f"the run converted {codes}, not {list(expected)}")
    judged = [(code, error_lsb(volts, code)) for _, code, volts in found[1:]]
    main = [abs(error) for code, error in judged if code in (85, 170)]
    if not main:
        raise MeasureError("no conversion of code 85 or 170 after the first")
    figures = {"convert_error_lsb": max(main)}
    for code, error in judged:
        figures.setdefault(f"code{code}_error_lsb", error)
    after = {True: [], False: []}
    for (_, previous, _), (_, code, volts) in zip(found, found[1:]):
        if code == 0:
            after[previous >= 128].append(error_lsb(volts, 0))
    if after[True] and after[False]:
        figures["code0_history_lsb"] = float(np.mean(after[True]) - np.mean(after[False]))
    return figures


def timing_margin(table, names, vdd):
    """D1: latched BIT and RST must move while phase 1 is low, latched TRK while P2 is low."""
    time, level = table["time"], vdd / 2
    phase1 = high_intervals(time, [table[name] for name in names["phase1"]], level)
    phase2 = high_intervals(time, [table[name] for name in names["phase2"]], level)
    bit_edges = [edge for name in names["bit_latches"] for edge in crossings(time, table[name], level)]
    track_edges = crossings(time, table[names["trkl"]], level)
    return min(latch_margin(bit_edges, phase1), latch_margin(track_edges, phase2))


# Phase timing of the drive chain

def handovers(table, falling, rising, level):
    """({name: fall}, {name: rise}) of each handover from the falling group of phases to the rising one.

    The falls are the last of each signal in the span of the falling group that ends, the rises the first
    of each signal in the span of the rising group that follows."""
    time = table["time"]
    ending = high_intervals(time, [table[name] for name in falling], level)
    starting = high_intervals(time, [table[name] for name in rising], level)
    found = []
    for index, (start, end) in enumerate(ending):
        if end >= time[-1]:
            continue

        # find the span that takes over before the falling group rises again
        again = ending[index + 1][0] if index + 1 < len(ending) else time[-1]
        following = [span for span in starting if span[0] > start]
        if not following or following[0][0] > again:
            raise MeasureError(f"none of {', '.join(rising)} rose after {end * 1e9:.2f} ns")
        rise_start, rise_end = following[0]

        # collect the edges of each signal
        falls, rises = {}, {}
        for name in falling:
            edges = [t for t in crossings(time, table[name], level, "fall") if start <= t <= end]
            if edges:
                falls[name] = edges[-1]
        for name in rising:
            edges = [t for t in crossings(time, table[name], level, "rise") if rise_start <= t <= rise_end]
            if edges:
                rises[name] = edges[0]
        found.append((falls, rises))
    return found


def missing_edges(found, falling_groups, rising_groups):
    """A line for each handover and group of which no signal switched."""
    lines = []
    for falls, rises in found:
        when = max(falls.values()) * 1e9
        for group in falling_groups:
            if not falls.keys() & set(group):
                lines.append(f"none of {', '.join(group)} fell in the handover at {when:.2f} ns")
        for group in rising_groups:
            if not rises.keys() & set(group):
                lines.append(f"none of {', '.join(group)} rose after {when:.2f} ns")
    return lines


def gap_range(falls, rises):
    """Shortest and longest time from a fall to a rise in one handover; negative when the phases overlap."""
    return min(rises.values()) - max(falls.values()), max(rises.values()) - min(falls.values())


def early_lead(falls, early, main):
    """Time from the last fall of the early phases to the first fall of the main ones."""
    early_edges = [falls[name] for name in early if name in falls]
    main_edges = [falls[name] for name in main if name in falls]
    if not early_edges or not main_edges:
        raise MeasureError(f"a handover lacks a fall of {', '.join(early if not early_edges else main)}")
    return min(main_edges) - max(early_edges)


def pulse_widths(time, values, level):
    """Widths of the whole pulses, leaving out those cut by the start or end of the run."""
    return [end - start for start, end in high_intervals(time, [values], level) if time[0] < start and end < time[-1]]


def edge_pairs(table, first, second, first_level, second_level, inverted):
    """Time from each edge of first to the edge of second that answers it, rises of first before falls."""
    time = table["time"]
    gaps = []
    for direction, opposite in (("rise", "fall"), ("fall", "rise")):
        answer = opposite if inverted else direction
        starts = crossings(time, table[first], first_level, direction)
        ends = crossings(time, table[second], second_level, answer)
        if len(starts) != len(ends):
            raise MeasureError(f"{first} has {len(starts)} {direction}s but {second} has {len(ends)} {answer}s")
        gaps += [end - start for start, end in zip(starts, ends)]
    if not gaps:
        raise MeasureError(f"{first} never switched")
    return gaps


def pair_skews(table, enable, complement, level):
    """Time of each complement edge less that of the enable edge it answers."""
    return edge_pairs(table, enable, complement, level, level, inverted=True)


def shifter_delays(table, low_side, high_side, low_level, high_level):
    """Delay of each edge through a level shifter, rises first."""
    return edge_pairs(table, low_side, high_side, low_level, high_level, inverted=False)


def hold_errors(table, names, vdd, settle=5e-9):
    """VOUT settle seconds after each hold less OUT at the hold."""
    time = table["time"]
    found = holds(time, table[names["p2"]], table[names["trkl"]], vdd / 2)
    if not found:
        raise MeasureError("the output track-and-hold never held")
    return [value_at(time, table[names["vout"]], hold + settle) - value_at(time, table[names["out"]], hold)
            for hold in found]


def timing_figures(table, names, vdd, dvdd):
    time, level = table["time"], vdd / 2

    # check the handovers
    forward = handovers(table, names["phase1"], names["phase2"], level)
    backward = handovers(table, names["phase2"], names["phase1"], level)
    if not forward or not backward:
        raise MeasureError(f"{len(forward)} handovers to phase 2 and {len(backward)} to phase 1")
    phase1_groups = [names["early1"], names["main1"]]
    phase2_groups = [names["early2"], names["main2"]]
    missing = missing_edges(forward, phase1_groups, phase2_groups) + missing_edges(backward, phase2_groups, phase1_groups)
    if missing:
        raise MeasureError("; ".join(missing))

    # measure gaps and leads
    gaps = [gap_range(falls, rises) for falls, rises in forward + backward]
    leads = [early_lead(falls, names["early1"], names["main1"]) for falls, _ in forward]
    leads += [early_lead(falls, names["early2"], names["main2"]) for falls, _ in backward]

    # measure widths, skews and delays
    widths = [width for name in names["phase1"] + names["phase2"] for width in pulse_widths(time, table[name], level)]
    if not widths:
        raise MeasureError("no whole phase in the run")
    skews = [skew for enable, complement in zip(names["enables"], names["complements"])
             for skew in pair_skews(table, enable, complement, level)]
    delays = [delay for low_side, high_side in zip(names["shifter_inputs"], names["shifter_outputs"])
              for delay in shifter_delays(table, low_side, high_side, dvdd / 2, level)]

    return {
        "missing_edges": len(missing),
        "gap_min_ns": min(shortest for shortest, _ in gaps) * 1e9,
        "gap_max_ns": max(longest for _, longest in gaps) * 1e9,
        "early_min_ns": min(leads) * 1e9,
        "phase_min_ns": min(widths) * 1e9,
        "skew_max_ns": max(abs(skew) for skew in skews) * 1e9,
        "ls_delay_max_ns": max(delays) * 1e9,
        "latch_margin_ns": timing_margin(table, names, vdd) * 1e9,
        "hold_error_mv": max(hold_errors(table, names, vdd), key=abs) * 1e3,
    }


# Settling against a slower reference run

def conversion_phases(table, names, vdd, dvdd):
    """(code, start, [(end of phase, kind)] * 18) of each whole conversion, from its reset cycle on."""
    time, level = table["time"], vdd / 2
    resets = crossings(time, table[names["pr"]], level, "rise")
    if not resets:
        raise MeasureError("no reset cycle in the run")
    ends = [(t, 1) for t in crossings(time, table[names["p1e"]], level, "fall")]
    ends += [(t, 2) for t in crossings(time, table[names["p2e"]], level, "fall")]
    ends.sort()
    found = []
    for index, start in enumerate(resets):
        stop = resets[index + 1] if index + 1 < len(resets) else time[-1]
        mine = [end for end in ends if start < end[0] <= stop]
        if len(mine) < 18 and index + 1 == len(resets):
            break
        if len(mine) != 18 or [kind for _, kind in mine] != [1, 2] * 9:
            raise MeasureError(f"the conversion from {start * 1e9:.1f} ns has {len(mine)} phase ends, not 9 of each phase in turn")
        bits = [value_at(time, table[name], start) > dvdd / 2 for name in names["din"]]
        found.append((decode(bits), start, mine))
    return found


def residues(table, names, vdd, dvdd, period, reference_period):
    """OUT of each fast conversion less that of the same conversion in the reference section, at every phase end.

    The first conversion of the run follows power-up and only sets the held output for the next one,
    so it is not judged and has no counterpart in the other section."""
    sections = {period: [], reference_period: []}
    for code, start, ends in conversion_phases(table, names, vdd, dvdd)[1:]:
        length = (ends[-1][0] - start) / 9
        nearest = min(sections, key=lambda candidate: abs(candidate - length))
        if abs(nearest - length) > 0.2 * nearest:
            raise MeasureError(f"the conversion from {start * 1e9:.1f} ns runs at neither clock period")
        levels = [value_at(table["time"], table[names["out"]], t) for t, _ in ends]
        sections[nearest].append((code, levels))
    fast, reference = sections[period], sections[reference_period]
    if not fast or len(fast) != len(reference):
        raise MeasureError(f"{len(fast)} fast and {len(reference)} reference conversions after the first of the run")
    grouped = []
    for (code, levels), (reference_code, reference_levels) in zip(fast, reference):
        if code != reference_code:
            raise MeasureError(f"a fast conversion of code {code} lines up with a reference of code {reference_code}")
        differences = [a - b for a, b in zip(levels, reference_levels)]
        grouped.append([differences[cycle * 2:cycle * 2 + 2] for cycle in range(9)])
    return grouped


def settle_figures(grouped):
    worst = max(abs(value) for conversion in grouped for cycle in conversion for value in cycle)
    cycle8 = []
    for conversion in grouped:
        others = [conversion[cycle][1] for cycle in range(1, 8)]
        cycle8.append(conversion[8][1] - float(np.mean(others)))
    return {"settle_error_lsb": worst / LSB, "cycle8_diff_mv": max(cycle8, key=abs) * 1e3}


# Ratio-trim bits

# Read each phase end this long before its early switch crosses mid-supply
PHASE_END_LEAD = 1e-9


def cycle_readings(table, names, vdd, starts, period):
    """(reset, reference, switch code, OUT at the end of phase 2) of the cycle from each rising CLK edge in starts.

    The reference is the level that C1 samples in phase 1 (VREFL in a reset cycle), and the switch code
    is the ratio code t + 8, from the RAT inputs in two's complement."""
    time, level = table["time"], vdd / 2
    ends = crossings(time, table[names["p2e"]], level, "fall")
    found = []
    for start in starts:
        when = f"the cycle from {start * 1e9:.1f} ns"

        # identify the cycle in phase 1
        sampling = start + period / 4
        reset = value_at(time, table[names["pr"]], sampling) > level
        high = value_at(time, table[names["p1h"]], sampling) > level
        low = value_at(time, table[names["p1l"]], sampling) > level
        if high == low:
            raise MeasureError(f"{when} samples {'both references' if high else 'neither reference'}")
        if reset and high:
            raise MeasureError(f"{when} resets while C1 samples VREFH")
        code = sum(int(value_at(time, table[name], start + period / 2) > level) << bit
                   for bit, name in enumerate(names["rat"]))
        ratio = code - 16 if code & 8 else code

        # read the end of its phase 2
        mine = [end for end in ends if start + period / 2 < end < start + 1.5 * period]
        if len(mine) != 1:
            raise MeasureError(f"{when} ends {len(mine)} phases 2, not one")
        volts = value_at(time, table[names["out"]], mine[0] - PHASE_END_LEAD)
        found.append((reset, VREFH if high else VREFL, ratio + 8, volts))
    return found


def share_fit(ends, references):
    """(a, e, rms residual) of V[k] = a*reference[k] + (1 - a)*V[k-1] + e, fitted by least squares.

    ends holds V[0] and then one phase end for each reference, and a is C1/(C1+C2). Two shares fit
    exactly and leave no residual, so the residual is then None."""
    ends, references = np.asarray(ends, dtype=float), np.asarray(references, dtype=float)
    if len(references) < 2 or len(ends) != len(references) + 1:
        raise MeasureError(f"{len(ends)} phase ends for {len(references)} shares; a fit needs two shares or more and one end more")
    if not np.all(np.isfinite(ends)) or not np.all(np.isfinite(references)):
        raise MeasureError("a phase end or reference is not finite")
    if len(set(references.tolist())) < 2:
        raise MeasureError("the shares sample only one reference")
    towards = references - ends[:-1]
    steps = ends[1:] - ends[:-1]
    matrix = np.column_stack([towards, np.ones_like(towards)])
    (share, offset), *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    if not 0 < share < 1:
        raise MeasureError(f"C1/(C1+C2) = {share:.6g} is not between 0 and 1")
    residual = steps - matrix @ np.array([share, offset])
    spread = math.sqrt(float(residual @ residual) / (len(steps) - 2)) if len(steps) > 2 else None
    return float(share), float(offset), spread


def bit_shares(readings):
    """[(switch code, a, e, rms residual)] of each reset cycle with the share cycles after it, in run order."""
    groups = []
    for reset, reference, code, volts in readings:
        if reset:
            groups.append((code, [volts], []))
            continue
        if not groups:
            raise MeasureError("the first cycle read is not a reset cycle")
        if code != groups[-1][0]:
            raise MeasureError(f"the switch code moved from {groups[-1][0]:04b} to {code:04b} outside a reset cycle")
        groups[-1][1].append(volts)
        groups[-1][2].append(reference)
    return [(code, *share_fit(ends, references)) for code, ends, references in groups]


def c2_changes(shares, steps, base_code):
    """[(switch code, measured change, table's change)] of C2 in parts of C1 at each reading, against base_code.

    shares holds (switch code, a) in run order and steps C2/C1 - 1 at each switch code. The base is the
    mean C2 of every reading at base_code, so that a repeated base reading shows its own spread."""
    ratios = [(code, (1 - share) / share) for code, share in shares]
    base = [ratio for code, ratio in ratios if code == base_code]
    if not base:
        raise MeasureError(f"switch code {base_code:04b} was not read")
    missing = sorted(({code for code, _ in ratios} | {base_code}) - set(steps))
    if missing:
        raise MeasureError(f"the step table has no switch code {', '.join(f'{code:04b}' for code in missing)}")
    mean = float(np.mean(base))
    return [(code, ratio - mean, steps[code] - steps[base_code]) for code, ratio in ratios]


def ratio_bit_figures(changes, base_code):
    """ratio_bit_error_pct, the largest |measured - table| over the readings, and the spread of the base readings."""
    if not changes:
        raise MeasureError("no C2 change to judge")
    if not all(math.isfinite(value) for _, measured, table in changes for value in (measured, table)):
        raise MeasureError("a C2 change is not finite")
    figures = {"ratio_bit_error_pct": max(abs(measured - table) for _, measured, table in changes) * 100}
    base = [measured for code, measured, _ in changes if code == base_code]
    if len(base) > 1:
        figures["base_repeat_pct"] = (max(base) - min(base)) * 100
    return figures


# Command line for the benches' post scripts

CONV_NAMES = {
    "vout": "v(vout)",
    "p2": "v(xdut.p2)",
    "trkl": "v(xdut.trkl)",
    "din": [f"v(din{bit})" for bit in range(7, -1, -1)],
    "phase1": ["v(xdut.p1e)", "v(xdut.p1h)", "v(xdut.p1l)", "v(xdut.pr)"],
    "phase2": ["v(xdut.p2e)", "v(xdut.p2)"],
    "bit_latches": ["v(xdut.xnov.bitl)", "v(xdut.xnov.rstl)"],
}
SETTLE_NAMES = {"out": "v(xdut.out)", "pr": "v(xdut.pr)", "p1e": "v(xdut.p1e)", "p2e": "v(xdut.p2e)",
                "din": CONV_NAMES["din"]}
TIMING_NAMES = {
    "phase1": ["v(p1e)", "v(p1h)", "v(p1l)", "v(pr)"],
    "phase2": ["v(p2e)", "v(p2)"],
    "early1": ["v(p1e)", "v(pr)"],
    "main1": ["v(p1h)", "v(p1l)"],
    "early2": ["v(p2e)"],
    "main2": ["v(p2)"],
    "enables": ["v(p1e)", "v(p1h)", "v(p1l)", "v(pr)", "v(p2e)", "v(p2)", "v(xth.en)"],
    "complements": ["v(p1eb)", "v(p1hb)", "v(p1lb)", "v(prb)", "v(p2eb)", "v(p2b)", "v(xth.enb)"],
    "shifter_inputs": ["v(clkin)", "v(bitin)", "v(rstin)", "v(trkin)"],
    "shifter_outputs": ["v(clkhv)", "v(bithv)", "v(rsthv)", "v(trkhv)"],
    "bit_latches": ["v(xnov.bitl)", "v(xnov.rstl)"],
    "trkl": "v(trkl)",
    "p2": "v(p2)",
    "out": "v(out)",
    "vout": "v(vout)",
}


def corner_value(name, given):
    if given is not None:
        return given
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"give --{name} or set SIGNOFF_{name.upper()}")
    return float(text)


def flatten(names):
    return [name for value in names.values() for name in (value if isinstance(value, list) else [value])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of an Inistep bench run")
    parser.add_argument("kind", choices=["conv", "settle", "timing"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--codes", help="codes converted in turn, with commas")
    parser.add_argument("--period", type=float, default=100e-9, help="clock period of the judged conversions in s")
    parser.add_argument("--reference", type=float, default=200e-9, help="clock period of the reference conversions in s")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dvdd", type=float)
    args = parser.parse_args(argv)
    try:
        vdd = corner_value("vdd", args.vdd)
        dvdd = corner_value("dvdd", args.dvdd)
        folder = Path(args.folder)
        if args.kind == "conv":
            if not args.codes:
                raise MeasureError("conv needs --codes")
            expected = [int(word) for word in args.codes.split(",")]
            table = read_table(folder / "conv.dat", flatten(CONV_NAMES))
            print(f"reading {len(table['time'])} points of {folder / 'conv.dat'}", file=sys.stderr)
            figures = conversion_figures(conversions(table, CONV_NAMES, vdd, dvdd, args.period), expected)
            figures["timing_margin_ns"] = timing_margin(table, CONV_NAMES, vdd) * 1e9
        elif args.kind == "timing":
            table = read_table(folder / "timing.dat", flatten(TIMING_NAMES))
            print(f"reading {len(table['time'])} points of {folder / 'timing.dat'}", file=sys.stderr)
            figures = timing_figures(table, TIMING_NAMES, vdd, dvdd)
        else:
            table = read_table(folder / "settle.dat", flatten(SETTLE_NAMES))
            print(f"reading {len(table['time'])} points of {folder / 'settle.dat'}", file=sys.stderr)
            figures = settle_figures(residues(table, SETTLE_NAMES, vdd, dvdd, args.period, args.reference))
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
