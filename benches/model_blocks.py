#!/usr/bin/env python3
"""Block runs and parameters of the Inistep model"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import caparray_bench  # noqa: E402
import dac  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VCM = 0.9
PERIOD = dac.PERIOD
# Extra low time of CLK after the last cycle 8, so that its phase 2 settles out
HOLD = 100e-9
# Read a phase end this long before its early switch crosses mid-supply, and VOUT this long after the hold
BEFORE_EDGE = 1e-9
HOLD_READ = 5e-9
PHASES = ("pr", "prb", "p1e", "p1eb", "p1h", "p1hb", "p1l", "p1lb", "p2e", "p2eb", "p2", "p2b")
CORE_NAMES = {
    "vout": "v(vout)",
    "out": "v(xdut.out)",
    "trkl": "v(xdut.trkl)",
    "x": "v(xdut.x)",
    **{name: f"v(xdut.{name})" for name in PHASES},
    "din": [f"v(din{bit})" for bit in range(7, -1, -1)],
}
# Every parameter of the model, each with one value but the tables: share has one for each ratio switch
# code and vos one for each offset code, each indexed from the lowest code
PARAMETERS = ("vrefh", "vrefl", "vcm", "share", "vos", "cb", "q", "gain", "vq", "b1", "b2",
              "r", "r8", "p0", "p1", "p2", "vreset")
TABLES = {"share": len(trim.RATIO_CODES), "vos": len(trim.OFFSET_CODES)}


def printed(text, names):
    """{name: value} of lines 'name = value' in text; every name exactly once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise dac.BenchError(f"{name} is printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise dac.BenchError(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise dac.BenchError(f"{name} = {values[0]} is not finite")
        found[name] = value
    return found


# Nets of the array decks that carry the core's wiring
WIRED_NETS = {"x", "out", "c1a", "c1b", "m0", "t0", "t1", "t2", "t3", "vcm"}


def wire_loads(nets):
    """The drawn core's wiring capacitance on the given nets, as deck lines; a far end on no such net is ground."""
    lines = []
    for line in dac.core_netlist().read_text().splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].upper().startswith("CP"):
            continue
        ends = [word.lower() if word.lower() in nets else "0" for word in words[1:3]]
        if ends != ["0", "0"]:
            lines.append(f"{words[0]} {ends[0]} {ends[1]} {words[3]}")
    return lines or ["* no wiring in this core netlist"]


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


# Decks and their generated includes

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)


def deck_text(path, includes):
    """The text of a deck, which must include exactly the generated files named in includes."""
    path = Path(path)
    if not path.is_file():
        raise dac.BenchError(f"{path}: no such deck")
    text = path.read_text()
    named = INCLUDE.findall(text)
    faults = [f"does not include {name}" for name in includes if name not in named]
    faults += [f"includes {name}, which the bench does not write" for name in named if name not in includes]
    if faults:
        raise dac.BenchError(f"{path.name} " + "; ".join(faults))
    return text


def run_deck(folder, name, includes):
    """Run benches/model_NAME.sp in folder as NAME.sp, beside its generated includes {file name: lines}."""
    path = ROOT / "benches" / f"model_{name}.sp"
    text = deck_text(path, includes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, lines in includes.items():
        (folder / file_name).write_text("\n".join(lines) + "\n")
    return dac.simulate(folder, f"{name}.sp", text)


def run_include():
    """Include lines for the header and the netlist of the corner and sample in force."""
    return [f".include {dac.environment('HEADER')}", f".include {dac.environment('NETLIST')}"]


def array_includes():
    """Includes of the array decks: the corner and sample in force, and the core's wiring on the array's nets."""
    return {"run.inc": run_include(), "wires.inc": wire_loads(WIRED_NETS)}


# Capacitor array in its phase-2 wiring

def array_parameters(folder):
    """C1/(C1+C2) at every ratio switch code, Cx and the feedback factors, from AC runs of the extracted cells."""
    folder = Path(folder)
    header, netlist = dac.environment("HEADER"), dac.environment("NETLIST")
    print(f"array: AC in {folder}", file=sys.stderr, flush=True)
    caps = caparray_bench.grouped(caparray_bench.read_capacitances(
        dac.simulate(folder, "array.sp", caparray_bench.deck(header, netlist))))
    network = printed(run_deck(folder, "network", array_includes()), ["cap_x", "cap_share"])

    # split the phase-2 capacitances
    c1 = caps["c1"]
    c2 = network["cap_share"] - c1
    cx = network["cap_x"] - network["cap_share"]
    extra = c2 - caparray_bench.c2_at(caps, 0)
    if cx <= 0 or c2 <= 0:
        raise dac.BenchError(f"X carries {network['cap_x'] * 1e15:.2f} fF and C1+C2 is "
                             f"{network['cap_share'] * 1e15:.2f} fF, which leave no room for C1 of {c1 * 1e15:.2f} fF")
    print(f"array: C1 {c1 * 1e15:.3f} fF, C2 {c2 * 1e15:.3f} fF with {extra * 1e15:.3f} fF outside the array, "
          f"Cx {cx * 1e15:.2f} fF", file=sys.stderr)
    return {
        "share": [c1 / (c1 + caparray_bench.c2_at(caps, code) + extra) for code in trim.RATIO_CODES],
        "c1": c1,
        "c2": c2,
        "cx": cx,
        "outside": extra,
        "b1": (c2 + cx) / (c1 + c2),
        "b2": (c1 + c2) / (c1 + c2 + cx),
    }


# Plate B of C1

def plate_parameters(folder):
    """Capacitance of plate B to everything but OUT, from AC runs in folder.

    In phase 1 plate B sits on VCM and X at VCM plus the OTA offset; when they join in phase 2, this
    capacitance, with the part that couples plate B to X, carries the offset into the share. So the
    converter moves cb = C_B/(C1+C2) more per volt of offset than the share of C1 alone gives."""
    print(f"plate: AC of plate B in {folder}", file=sys.stderr, flush=True)
    found = printed(run_deck(folder, "plate", array_includes()), ["cap_b", "cap_bo"])
    c_b = found["cap_b"] - found["cap_bo"]
    if not 0 < c_b < found["cap_bo"]:
        raise dac.BenchError(f"plate B reads {found['cap_b'] * 1e15:.2f} fF in all and {found['cap_bo'] * 1e15:.2f} fF "
                             "to OUT, which leave no capacitance of its own")
    print(f"plate: {c_b * 1e15:.2f} fF besides OUT", file=sys.stderr)
    return {"c_b": c_b}


# OTA

def offset_table(printed_offsets):
    """Offsets [code -16 .. 15] from {k: volts}, where k is the code's 5-bit pattern, as the OTA deck counts."""
    return [printed_offsets[code & 31] for code in trim.OFFSET_CODES]


def offset_steps(vos):
    """(largest step error as a fraction of the mean step, smallest step, largest step) of an offset table.

    The table runs from code -16 to 15. The mean step is the span over 31 codes, and a step is read in
    the direction of the mean, so a step that goes backwards is negative."""
    if len(vos) != len(trim.OFFSET_CODES):
        raise dac.BenchError(f"the offset table has {len(vos)} entries, not {len(trim.OFFSET_CODES)}")
    try:
        values = np.array(vos, dtype=float)
    except (TypeError, ValueError):
        raise dac.BenchError(f"the offset table holds a value that is not a number: {vos!r}") from None
    if not np.all(np.isfinite(values)):
        raise dac.BenchError("the offset table holds a value that is not finite")
    mean = (values[-1] - values[0]) / (len(values) - 1)
    if mean == 0:
        raise dac.BenchError("the offset table has no span from code -16 to 15")
    steps = np.diff(values) / np.sign(mean)
    error = np.max(np.abs(steps - abs(mean))) / abs(mean)
    return float(error), float(np.min(steps)), float(np.max(steps))


def ota_parameters(folder):
    """Offset at every offset code, DC gain, and the output at which the OTA is balanced."""
    print(f"ota: operating points, loop gain and offsets in {folder}", file=sys.stderr, flush=True)
    text = run_deck(folder, "ota", {"run.inc": run_include()})
    names = [f"vos_{k}" for k in range(32)]
    found = printed(text, ["vq", "gain", *names])
    if found["gain"] <= 1:
        raise dac.BenchError(f"the OTA's DC gain reads {found['gain']:.4g}")
    vos = offset_table({k: found[name] for k, name in enumerate(names)})
    error, smallest, largest = offset_steps(vos)
    print(f"ota: offset steps from {smallest * 1e3:.4f} to {largest * 1e3:.4f} mV, "
          f"largest step error {error:.4f} of a step", file=sys.stderr)
    return {"vq": found["vq"], "gain": found["gain"], "vos": vos}


# Core transient with the clock held after the last conversion

def clock_pwl(count, hold, period=PERIOD):
    """CLK for count conversions, with the low phase of the last cycle 8 lengthened by hold; also the release time."""
    points = ["0 0"]
    last_fall = dac.START + 9 * period * count - period / 2
    edge = 0.5 * period
    while edge < last_fall:
        fall = edge + period / 2
        points += [f"{ns(edge)} 0 {ns(edge + 0.3e-9)} {{dvdd}}", f"{ns(fall)} {{dvdd}} {ns(fall + 0.3e-9)} 0"]
        edge += period
    release = last_fall + period / 2 + hold
    points.append(f"{ns(release)} 0 {ns(release + 0.3e-9)} {{dvdd}}")
    return "pwl(" + " ".join(points) + ")", release


def source_levels(line):
    """The levels of a PWL source line, as written."""
    match = re.search(r"\bpwl\(([^()]*)\)", line, re.I)
    words = match.group(1).split() if match else []
    if len(words) < 2 or len(words) % 2:
        raise dac.BenchError(f"{line!r} is not a PWL source of time and level pairs")
    return words[1::2]


def trim_lines(offset_code, ratio_code, count, period=PERIOD):
    """Deck lines for the trim inputs of count conversions; a trim code may be one for each conversion.

    A bit that stays low in every conversion keeps its 1 kOhm to ground instead of a source at 0 V.
    The source's extra node and branch move the time steps of the transient, and with them the fitted
    parameters, by about the simulator's tolerance."""
    lines = dac.trim_sources(offset_code, ratio_code, count, period)
    if len(lines) % 2:
        raise dac.BenchError(f"{len(lines)} trim lines do not pair a source with each resistor")
    kept = []
    for source, resistor in zip(lines[::2], lines[1::2]):
        words = resistor.split()
        if len(words) != 4 or source.split()[0] != "V" + words[0][1:]:
            raise dac.BenchError(f"{source!r} and {resistor!r} are not a trim source and its resistor")
        if any(level != "0" for level in source_levels(source)):
            kept += [source, resistor]
        else:
            kept.append(f"{words[0]} {words[2]} 0 {words[3]}")
    return kept


def core_includes(codes, hold=HOLD, offset_code=0, ratio_code=0, period=PERIOD):
    """{file name: lines} of the core deck: its head with the release time of the clock, and the trim inputs.

    The head comes from dac.head, which the conversion benches share, so that the core, the sequencer,
    the bench circuit and the code sources are written in one place."""
    conversion = 9 * period
    changes = [dac.START + conversion * index + conversion / 2 for index in range(len(codes) - 1)]
    clock, release = clock_pwl(len(codes), hold, period)
    head = dac.head("* Held-clock run of the core", clock, codes, changes)
    return {"head.inc": head + [f".param release={ns(release)}"],
            "trims.inc": trim_lines(offset_code, ratio_code, len(codes), period)}


def run_core(folder, codes, hold=HOLD, offset_code=0, ratio_code=0):
    """Run the held-clock transient in folder and return its table; a trim code may be one for each conversion."""
    folder = Path(folder)
    dac.link_sequencer(folder)
    print(f"core: converting {list(codes)} at offset codes {offset_code}, ratio codes {ratio_code}, "
          f"and holding the clock {hold * 1e9:.0f} ns after cycle 8", file=sys.stderr, flush=True)
    run_deck(folder, "core", core_includes(codes, hold, offset_code, ratio_code))
    return measure.read_table(folder / "core.dat", measure.flatten(CORE_NAMES))


def conversion_edges(table, vdd, count):
    """[(ends of phase 1, ends of phase 2)] of each conversion, nine of each from its reset cycle on."""
    time, level = table["time"], vdd / 2
    resets = measure.crossings(time, table[CORE_NAMES["pr"]], level, "rise")
    if len(resets) != count + 1:
        raise measure.MeasureError(f"{len(resets)} reset cycles began, not {count + 1}")
    phase1 = measure.crossings(time, table[CORE_NAMES["p1e"]], level, "fall")
    phase2 = measure.crossings(time, table[CORE_NAMES["p2e"]], level, "fall")
    found = []
    for start, stop in zip(resets, resets[1:]):
        ends = [[edge for edge in edges if start < edge < stop] for edges in (phase1, phase2)]
        if [len(edges) for edges in ends] != [9, 9]:
            raise measure.MeasureError(f"the conversion from {start * 1e9:.1f} ns ends {len(ends[0])} phases 1 "
                                       f"and {len(ends[1])} phases 2, not 9 of each")
        found.append(tuple(ends))
    return found


def reference(code, cycle):
    """The reference that C1 samples in bit cycle 1 to 8, LSB first."""
    return trim.VREFH if code >> (cycle - 1) & 1 else trim.VREFL


def phase_end(table, when):
    return measure.value_at(table["time"], table[CORE_NAMES["out"]], when - BEFORE_EDGE)


def settled_share(params, a, vbit, v, offset, q):
    """OUT that a share settles to from v, as the model computes it: C1 at share a sampled vbit, plate B's
    offset charge, the step q, and the OTA's finite gain."""
    return ((a * vbit + (1 - a) * v + (a + params["cb"]) * offset + q
             + (v - params["vq"]) * params["b1"] / params["gain"] + params["vq"] / (params["gain"] * params["b2"]))
            / (1 + 1 / (params["gain"] * params["b2"])))


def share_steps(ends, code, params):
    """The step q that each share of a conversion at both trim codes 0 holds beyond the model's share, cycles 1 to 8.

    ends are OUT at the end of each phase 2 from the reset cycle on. A share of cycles 1 to 7 settles to
    (end - r*previous end)/(1 - r); the held cycle 8 has settled at its end. What the share holds beyond
    settled_share with q = 0 is the net charge that the switches leave in it, over C1+C2."""
    steps = []
    loop = 1 + 1 / (params["gain"] * params["b2"])
    for cycle in range(1, 9):
        residue = 0.0 if cycle == 8 else params["r"]
        settled = (ends[cycle] - residue * ends[cycle - 1]) / (1 - residue)
        steps.append(loop * (settled - settled_share(params, params["share"][8], reference(code, cycle),
                                                     ends[cycle - 1], params["vos"][16], 0.0)))
    return steps


def settling(table, edges, period=PERIOD):
    """Residues r (cycles 1 to 7) and r8, the tail time constant, and the settled end of the held cycle 8.

    r8 compares OUT at the nominal end of phase 2 in cycle 8 with its value at the end of the held phase.
    Cycles 1 to 7 have no settled value in the run, so each residue comes from the change of OUT over
    the last 4 ns of its phase 2 and the time constant of the tail that cycle 8 shows from its nominal
    end to 20 ns later. This assumes one slow mode in the tail, the same in every cycle."""
    ends = [phase_end(table, end) for end in edges[1]]
    settled = ends[8]
    nominal = edges[1][7] + period
    if edges[1][8] < nominal + 60e-9:
        raise measure.MeasureError("cycle 8 is not held long enough to settle")
    drift = settled - phase_end(table, edges[1][8] - 50e-9)

    # cycle 8 against its held end
    residue = phase_end(table, nominal) - settled
    r8 = residue / (ends[7] - settled)

    # tail time constant of cycle 8
    later = phase_end(table, nominal + 20e-9) - settled
    if residue * later <= 0 or abs(later) >= abs(residue):
        raise measure.MeasureError(f"cycle 8 does not settle monotonically after its nominal end "
                                   f"({residue * 1e6:+.2f} uV, then {later * 1e6:+.2f} uV)")
    tau = 20e-9 / math.log(residue / later)

    # cycles 1 to 7 from the last 4 ns of their tails
    residues, spans = [], []
    for cycle in range(1, 8):
        change = ends[cycle] - phase_end(table, edges[1][cycle] - 4e-9)
        residues.append(change / (1 - math.exp(4e-9 / tau)))
        spans.append(ends[cycle - 1] - (ends[cycle] - residues[-1]))
    residues, spans = np.array(residues), np.array(spans)
    return {"r": float(np.dot(residues, spans) / np.dot(spans, spans)), "r8": r8, "tau": tau,
            "drift": drift, "ends": ends}


def held_outputs(table, vdd, dvdd, codes, period=PERIOD):
    """[(hold time, VOUT after the hold)] of each conversion, with the codes checked against DIN at their capture."""
    time = table["time"]
    holds = [hold for hold in measure.holds(time, table[CORE_NAMES["p2"]], table[CORE_NAMES["trkl"]], vdd / 2)
             if hold > dac.START + 8 * period]
    if len(holds) != len(codes):
        raise measure.MeasureError(f"the output was held {len(holds)} times for {len(codes)} conversions")
    found = []
    for index, (hold, code) in enumerate(zip(holds, codes)):
        captured = dac.START + 9 * period * index + 1e-9
        bits = [measure.value_at(time, table[name], captured) > dvdd / 2 for name in CORE_NAMES["din"]]
        if measure.decode(bits) != code:
            raise measure.MeasureError(f"conversion {index} captured code {measure.decode(bits)}, not {code}")
        found.append((hold, measure.value_at(time, table[CORE_NAMES["vout"]], hold + HOLD_READ)))
    return found


# Hold pedestal

HOLD_NAMES = {"out": "v(xdut.out)", "vout": "v(vout)", "p2": "v(p2)", "p2e": "v(p2e)"}
# Reset cycles of the hold deck from 40 ns on, one for each VREFL level: the bottom of the range, the
# top twice, then two levels between
HOLD_LEVELS = 5
HOLD_START = 40e-9
# Cycles of the hold deck that the pedestal fit takes, one at each level, and the two at the top,
# held after the bottom and after the top, whose difference is the history term
HOLD_FITTED = (0, 2, 3, 4)
HOLD_HISTORY = (1, 2)
# Start of one more cycle replayed after the last, so that the last hold also sees the next reset
# edge couple through the open switch before VOUT is read
HOLD_TAIL = 10e-9


def analog_core():
    """cdac without its level shifters and phase generator, the phases brought out as ports."""
    text = dac.core_netlist().read_text()
    body = text[text.index(".subckt cdac"):text.index(".ends cdac")].splitlines()
    header, lines = [], []
    for line in body:
        if line.startswith(".subckt") or line.startswith("+") and not lines:
            header.append(line.replace(".subckt cdac", ".subckt core_analog"))
        elif not line.startswith(("XLS", "XNOV")):
            lines.append(line)
    header.append("+ " + " ".join(PHASES) + " trkl")
    return "\n".join(header + lines + [".ends core_analog"])


def phase_template(table, start, vdd, period=PERIOD, resolution=0.05):
    """Each phase signal of the core over one cycle from start, as (time from start, volts).

    Every point of a PWL source is a breakpoint, so runs of points that move less than resolution
    volts from one to the next are cut down to their ends."""
    time = table["time"]
    inside = (time >= start) & (time <= start + period)
    template = {}
    for name in PHASES:
        values = table[CORE_NAMES[name]][inside]
        moving = np.abs(np.diff(values)) > resolution
        keep = np.zeros(len(values), dtype=bool)
        keep[[0, -1]] = True
        keep[:-1] |= moving
        keep[1:] |= moving
        template[name] = list(zip(time[inside][keep] - start, values[keep]))
    return template


def phase_sources(template, count=HOLD_LEVELS, period=PERIOD, tail=HOLD_TAIL):
    """PWL sources through 10 Ohm that replay each phase's template once in each of count cycles,
    and its first tail seconds once more."""
    lines = []
    for name in PHASES:
        if not template.get(name):
            raise dac.BenchError(f"the phase template has no points for {name}")
        first = template[name][0][1]
        points = ["0 0", f"{ns(dac.RAMP)} {first:.4f}"]
        for index in range(count + 1):
            offset = HOLD_START + index * period
            cycle = template[name][1 if index else 0:]
            if index == count:
                cycle = [(when, volts) for when, volts in cycle if when <= tail]
            points += [f"{ns(offset + when)} {volts:.4f}" for when, volts in cycle]
        lines += [f"V{name.upper()} {name}s 0 pwl({' '.join(points)})", f"R{name.upper()} {name}s {name} 10"]
    return lines


def hold_steps(table, vdd, count):
    """[(OUT at the end of phase 2, VOUT after the hold less that OUT)] of each hold in a run."""
    time = table["time"]
    holds = measure.crossings(time, table[HOLD_NAMES["p2"]], vdd / 2, "fall")
    ends = measure.crossings(time, table[HOLD_NAMES["p2e"]], vdd / 2, "fall")
    if len(holds) != count:
        raise measure.MeasureError(f"the hold switch opened {len(holds)} times, not {count}")
    found = []
    for hold in holds:
        before = [end for end in ends if hold - 5e-9 < end < hold]
        if not before:
            raise measure.MeasureError(f"the X-side switch did not open before the hold at {hold * 1e9:.1f} ns")
        level = measure.value_at(time, table[HOLD_NAMES["out"]], before[-1] - BEFORE_EDGE)
        found.append((level, measure.value_at(time, table[HOLD_NAMES["vout"]], hold + HOLD_READ) - level))
    return found


def pedestal_fit(steps):
    """p0, p1 and p2 of pedestal = p0 + p1*(V - VCM) + p2*(V - VCM)^2, by least squares over (V, pedestal) pairs."""
    if len(steps) < 3:
        raise measure.MeasureError(f"{len(steps)} pedestal levels cannot give a quadratic")
    levels = np.array([level - VCM for level, _ in steps])
    if np.ptp(levels) < 0.1:
        raise measure.MeasureError("the pedestal levels span less than 0.1 V")
    p2, p1, p0 = np.polyfit(levels, np.array([value for _, value in steps]), 2)
    return float(p0), float(p1), float(p2)


def pedestal_history(steps, cycles=HOLD_HISTORY):
    """Pedestal at the top of the range held after the bottom, less the same held after the top.

    steps are hold_steps' pairs; the cycle before the first of cycles must be held at the bottom."""
    after_bottom, after_top = cycles
    if after_bottom < 1 or max(cycles) >= len(steps):
        raise measure.MeasureError(f"{len(steps)} holds have no cycles {after_bottom - 1} to {max(cycles)}")
    bottom = steps[after_bottom - 1][0]
    top = [steps[cycle][0] for cycle in cycles]
    if abs(top[0] - top[1]) > 0.01 or min(top) - bottom < 0.5:
        raise measure.MeasureError(f"the history holds are at {top[0]:.3f} and {top[1]:.3f} V after {bottom:.3f} V, "
                                   "not twice at the top after the bottom")
    return steps[after_bottom][1] - steps[after_top][1]


def pedestal_parameters(folder, template):
    """p0, p1 and p2 of the hold pedestal, from reset cycles of the core at several levels, and its
    history term."""
    print(f"hold: {HOLD_LEVELS} holds in {folder}", file=sys.stderr, flush=True)
    includes = {"run.inc": run_include(), "core_analog.inc": analog_core().splitlines(),
                "phases.inc": phase_sources(template)}
    run_deck(folder, "hold", includes)
    table = measure.read_table(Path(folder) / "hold.dat", list(HOLD_NAMES.values()))
    steps = hold_steps(table, float(dac.environment("VDD")), HOLD_LEVELS)
    print("hold: " + ", ".join(f"{step * 1e3:+.4f} mV at {level:.3f} V" for level, step in steps), file=sys.stderr)
    p0, p1, p2 = pedestal_fit([steps[cycle] for cycle in HOLD_FITTED])
    history = pedestal_history(steps)
    print(f"hold: the top moves {history * 1e3:+.4f} mV held after the bottom against after the top",
          file=sys.stderr)
    return {"p0": p0, "p1": p1, "p2": p2, "history": history}


# All the parameters at the corner and sample in force

def phase1_offset(table, edges, vq):
    """OTA input offset in the core at OUT = vq, from X and OUT at the end of phase 1 in cycles 1 to 8.

    In phase 1 the OTA holds OUT through C2 alone, so X sits at VCM plus the offset, less OUT's distance
    from vq over the DC gain. A straight line through the eight (OUT, X) pairs gives the offset at vq."""
    time = table["time"]
    ends = [end - BEFORE_EDGE for end in edges[0][1:]]
    outs = np.array([measure.value_at(time, table[CORE_NAMES["out"]], end) for end in ends]) - vq
    offsets = np.array([measure.value_at(time, table[CORE_NAMES["x"]], end) for end in ends]) - VCM
    if np.ptp(outs) < 0.1:
        raise measure.MeasureError("OUT spans less than 0.1 V at the ends of phase 1, too little to fit the offset")
    slope, offset = np.polyfit(outs, offsets, 1)
    return float(offset), float(slope)


def core_figures(table, codes, vq):
    """Parameters and outputs that the held-clock run gives, and the phases that the pedestal run copies."""
    vdd, dvdd = float(dac.environment("VDD")), float(dac.environment("DVDD"))
    edges = conversion_edges(table, vdd, len(codes))[-1]
    time = table["time"]

    # residues and the held cycle 8
    found = settling(table, edges)
    print(f"core: tail of {found['tau'] * 1e9:.1f} ns, held cycle 8 moves {found['drift'] * 1e6:+.2f} uV "
          "over its last 50 ns", file=sys.stderr)

    # outputs and the pedestal against the held OUT
    outputs = held_outputs(table, vdd, dvdd, codes)
    hold, held = outputs[-1]

    reset = measure.crossings(time, table[CORE_NAMES["pr"]], vdd / 2, "rise")[-2]

    # offset of the OTA in the core
    offset, slope = phase1_offset(table, edges, vq)
    print(f"core: X sits {offset * 1e3:+.4f} mV from VCM at OUT = {vq:.4f} V in phase 1, and moves "
          f"{slope * 1e3:+.4f} mV per volt of OUT", file=sys.stderr)
    return {
        "offset": offset,
        "ends": found["ends"],
        "vreset": found["ends"][0],
        "r": found["r"],
        "r8": found["r8"],
        "tau": found["tau"],
        "level": found["ends"][8],
        "pedestal": held - found["ends"][8],
        "outputs": [volts for _, volts in outputs],
        "template": phase_template(table, reset - 1.5e-9, vdd),
    }


def block_parameters(folder, codes, offset_code=0, ratio_code=0):
    """Run every block simulation in folder and return (model parameters, core figures, other figures).

    The core run converts the codes in turn, each trim code one for all or one for each conversion.
    The parameters come from its last conversion, which must be at both trim codes 0, so that a bench
    that judges the other conversions judges none that the model was fitted on. Under mismatch each
    deck draws its own devices from the sample's seed, so the parameters describe one sample of each
    block rather than one die: the shares, b1 and b2 come from the array decks, cb from the plate
    deck, the offsets' change with the offset code, the gain and vq from the OTA deck, p1 and p2 from
    the hold deck, and the offset at code 0, q, r, r8, p0 and vreset from the core run. The array
    comes first in both of its AC decks, so that those two draw the same array."""
    offsets, ratios = dac.per_conversion(offset_code, len(codes)), dac.per_conversion(ratio_code, len(codes))
    if (offsets[-1], ratios[-1]) != (0, 0):
        raise dac.BenchError(f"the held conversion of code {codes[-1]} is at offset code {offsets[-1]} and "
                             f"ratio code {ratios[-1]}, and the parameters need both at 0")
    folder = Path(folder)
    array = array_parameters(folder / "array")
    plate = plate_parameters(folder / "plate")
    ota = ota_parameters(folder / "ota")
    core = core_figures(run_core(folder / "core", codes, HOLD, offset_code, ratio_code), codes, ota["vq"])
    pedestal = pedestal_parameters(folder / "hold", core["template"])

    # pedestal offset at the held level
    x = core["level"] - VCM
    p0 = core["pedestal"] - pedestal["p1"] * x - pedestal["p2"] * x * x
    print(f"hold: pedestal {core['pedestal'] * 1e3:+.4f} mV at {core['level']:.3f} V in the conversion, "
          f"{(pedestal['p0'] - p0) * 1e3:+.4f} mV more in the hold run", file=sys.stderr)

    total = array["c1"] + array["c2"]
    params = {
        "vrefh": trim.VREFH, "vrefl": trim.VREFL, "vcm": VCM,
        "share": array["share"],
        # the core's offset at code 0, moved by the OTA deck's change from code 0 at each code
        "vos": [core["offset"] + vos - ota["vos"][16] for vos in ota["vos"]],
        "cb": plate["c_b"] / total,
        "gain": ota["gain"], "vq": ota["vq"],
        "b1": array["b1"], "b2": array["b2"],
        "r": core["r"], "r8": core["r8"],
        "p0": p0, "p1": pedestal["p1"], "p2": pedestal["p2"],
        "vreset": core["vreset"],
    }

    # The switches' net charge in each share of the fitted conversion, with every other term in place
    steps = share_steps(core["ends"], codes[-1], params)
    params["q"] = float(np.mean(steps))
    print("q: " + " ".join(f"{step * 1e3:+.4f}" for step in steps) + " mV in cycles 1 to 8", file=sys.stderr)

    others = {"cx_ff": array["cx"] * 1e15, "c2_outside_ff": array["outside"] * 1e15,
              "plate_b_ff": plate["c_b"] * 1e15, "q_spread_mv": (max(steps) - min(steps)) * 1e3,
              "tail_ns": core["tau"] * 1e9, "pedestal_history_lsb": abs(pedestal["history"]) / measure.LSB}
    return params, core, others


# Parameter files, lines of 'name index value'

def write_params(path, params):
    """Write every parameter, the tables at each index from 0, the others at index 0."""
    missing = [name for name in PARAMETERS if name not in params]
    extra = [name for name in params if name not in PARAMETERS]
    if missing or extra:
        raise dac.BenchError(f"parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(extra) or 'none'}")
    lines = []
    for name in PARAMETERS:
        values = params[name] if name in TABLES else [params[name]]
        if name in TABLES and len(values) != TABLES[name]:
            raise dac.BenchError(f"{name} has {len(values)} values, not {TABLES[name]}")
        for index, value in enumerate(values):
            if not math.isfinite(value):
                raise dac.BenchError(f"{name} {index} is not finite")
            lines.append(f"{name} {index} {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameters of a file written by write_params; every name once, each table at all its indices."""
    path = Path(path)
    if not path.is_file():
        raise dac.BenchError(f"{path}: no such file")
    params = {name: [None] * count for name, count in TABLES.items()}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 3:
            raise dac.BenchError(f"{path}:{number}: {line!r} is not 'name index value'")
        name, index, value = words
        try:
            index, value = int(index), float(value)
        except ValueError:
            raise dac.BenchError(f"{path}:{number}: {line!r} has no whole index or no number") from None
        if name not in PARAMETERS or not math.isfinite(value):
            raise dac.BenchError(f"{path}:{number}: {line!r} names no parameter or is not finite")
        if name in TABLES:
            if not 0 <= index < TABLES[name] or params[name][index] is not None:
                raise dac.BenchError(f"{path}:{number}: {name} index {index} is outside 0 to "
                                     f"{TABLES[name] - 1} or repeated")
            params[name][index] = value
        elif index != 0 or name in params:
            raise dac.BenchError(f"{path}:{number}: {name} is repeated or has index {index}, not 0")
        else:
            params[name] = value
    missing = [name for name in PARAMETERS if name not in params]
    missing += [f"every {name} index" for name in TABLES if None in params[name]]
    if missing:
        raise dac.BenchError(f"{path}: no value for {', '.join(missing)}")
    return params


# The model in Icarus, driven by the sequencer

TOP = """\
// Inistep model behind its sequencer

`timescale 1ns/1ps

module model_top;

    logic       CLK = 1'b0;
    logic       RSTN = 1'b1;
    logic [7:0] DIN = 8'd0;
    logic [4:0] OST = 5'd0;
    logic [3:0] RAT = 4'd0;
    logic       BIT, RST, TRK, DONE;
    real        VOUT;

    integer codes [0:1023];
    integer offsets [0:1023];
    integer ratios [0:1023];
    integer count, held, stimulus, readings, found;
    string  path;

    sequencer sequencer (.CLK(CLK), .RSTN(RSTN), .DIN(DIN), .BIT(BIT), .RST(RST), .TRK(TRK), .DONE(DONE));
    inistep_model model (.CLK(CLK), .BIT(BIT), .RST(RST), .TRK(TRK), .OST(OST), .RAT(RAT), .VOUT(VOUT));

    always #50 CLK = ~CLK;

    // Read the conversions, one 'code offset_code ratio_code' a line
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "model_top: give +stimulus=PATH");
        stimulus = $fopen(path, "r");
        if (stimulus == 0)
            $fatal(1, "model_top: cannot open %s", path);
        count = 0;
        while (!$feof(stimulus)) begin
            found = $fscanf(stimulus, "%d %d %d\\n", codes[count], offsets[count], ratios[count]);
            if (found != 3)
                $fatal(1, "model_top: line %0d of %s is not 'code offset_code ratio_code'", count + 1, path);
            count = count + 1;
        end
        $fclose(stimulus);
        if (!$value$plusargs("readings=%s", path))
            $fatal(1, "model_top: give +readings=PATH");
        readings = $fopen(path, "w");
        held = 0;
    end

    // Reset, then set each code and its trim codes 25 ns before the edge that captures it
    initial begin
        #1 RSTN = 1'b0;
        #119 RSTN = 1'b1;
        for (int index = 0; index < count; index = index + 1) begin
            #(125 + 900 * index - $time);
            DIN = codes[index];
            OST = offsets[index];
            RAT = ratios[index];
        end
        #(150 + 900 * count + 10 - $time);
        if (held != count)
            $fatal(1, "model_top: %0d outputs held for %0d conversions", held, count);
        $fclose(readings);
        $finish;
    end

    // Read VOUT each time it holds a new code
    always @(posedge DONE) begin
        #1 $fdisplay(readings, "%0d %0d %0d %.12e", codes[held], offsets[held], ratios[held], VOUT);
        held = held + 1;
    end

endmodule
"""


def compile_model(folder):
    """Build the model, the sequencer and the top in folder with Icarus, and return the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_top.sv").write_text(TOP)
    built = folder / "model.vvp"
    sources = [folder / "model_top.sv", ROOT / "model" / "inistep_model.sv", ROOT / "rtl" / "sequencer.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(built), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        raise dac.BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return built


def run_model(folder, params_path, conversions, name="model"):
    """VOUT of the model for each (code, offset code, ratio code), in order."""
    folder = Path(folder)
    built = folder / "model.vvp"
    if not built.is_file():
        built = compile_model(folder)
    stimulus, readings = folder / f"{name}.stimulus", folder / f"{name}.readings"
    stimulus.write_text("".join(f"{code} {offset} {ratio}\n" for code, offset, ratio in conversions))
    readings.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(built.resolve()), f"+params={Path(params_path).resolve()}",
                           f"+stimulus={stimulus.resolve()}", f"+readings={readings.resolve()}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise dac.BenchError(f"the model failed in {folder}: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_readings(readings, conversions)


def read_readings(path, conversions):
    """Volts of a readings file, checked line by line against the conversions asked for."""
    path = Path(path)
    if not path.is_file():
        raise dac.BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != len(conversions):
        raise dac.BenchError(f"{path}: {len(lines)} readings for {len(conversions)} conversions")
    volts = []
    for number, (line, wanted) in enumerate(zip(lines, conversions), start=1):
        words = line.split()
        try:
            got, value = tuple(int(word) for word in words[:3]), float(words[3])
        except (ValueError, IndexError):
            raise dac.BenchError(f"{path}:{number}: {line!r} is not 'code offset ratio volts'") from None
        if len(words) != 4 or got != tuple(wanted) or not math.isfinite(value):
            raise dac.BenchError(f"{path}:{number}: {line!r} does not answer {wanted}")
        volts.append(value)
    return volts


# Linearity

def linearity(volts):
    """(INL, DNL) in LSB of each code: endpoint INL against the line through the first and last codes, and
    DNL of the step into each code against the mean step, with None for the first code."""
    volts = np.asarray(volts, dtype=float)
    if len(volts) < 3 or not np.all(np.isfinite(volts)):
        raise measure.MeasureError(f"{len(volts)} outputs, or one not finite, give no linearity")
    step = (volts[-1] - volts[0]) / (len(volts) - 1)
    if step <= 0:
        raise measure.MeasureError("the outputs do not rise from the first code to the last")
    inl = (volts - (volts[0] + step * np.arange(len(volts)))) / step
    dnl = [None] + list(np.diff(volts) / step - 1)
    return list(inl), dnl


def worst(values):
    """Largest magnitude among the values that are not None."""
    present = [abs(value) for value in values if value is not None]
    if not present:
        raise measure.MeasureError("no value to judge")
    return max(present)


def decibels(gain):
    return 20 * math.log10(gain)
