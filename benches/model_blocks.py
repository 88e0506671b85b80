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
    **{name: f"v(xdut.{name})" for name in PHASES},
    "din": [f"v(din{bit})" for bit in range(7, -1, -1)],
}
# Every parameter of the model, each with one value but share, which has one for each ratio switch code
PARAMETERS = ("vrefh", "vrefl", "vcm", "share", "vos0", "vos_step", "q", "gain", "vq", "b1", "b2",
              "r", "r8", "p0", "p1", "p2", "vreset")
SHARE_COUNT = 16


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


def wire_loads(nets):
    """The estimated wire loads that cdac puts on the given nets, as deck lines."""
    lines = []
    for line in (ROOT / "cells" / "cdac.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("CW") and words[1].lower() in nets:
            if words[2].upper() != "VSS":
                raise dac.BenchError(f"cdac's wire load {words[0]} does not go to VSS")
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    return lines


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


# Capacitor array in its phase-2 wiring

def network_deck(header, netlist):
    """AC drives of X and of OUT with the switches set as in phase 2 at ratio code 0.

    The open reset switch across C2 adds capacitance from X to OUT that the array alone does not show,
    so C2 is taken from the current into X when OUT is driven. The OTA's output is held apart from OUT:
    driven from OUT, its Miller capacitor would swing the first stage and couple through the input pair
    into X, which never happens while the loop is closed. That leaves out 0.2 fF of its wiring from INN
    to OUT."""
    frequency = caparray_bench.FREQUENCY
    lines = [
        "Inistep X and OUT in phase 2",
        f".include {header}",
        f".include {netlist}",
        "",
        f"VX x 0 dc {VCM} ac 0",
        f"VOUT out 0 dc {VCM} ac 0",
        f"VVCM vcm 0 {VCM}",
        f"VREFH vrefh 0 {trim.VREFH}",
        f"VREFL vrefl 0 {trim.VREFL}",
        "VVDD vdd 0 {vdd}",
        "IBIAS ibias 0 10u",
        "XCAP x out c1a c1b t0 t1 t2 t3 m0 0 caparray",
        "XOTA vcm x outota ibias 0 0 0 0 0 vdd 0 ota",
        f"VOTA outota 0 {VCM}",
        "",
        "* C1 between OUT and X, the sampling and reset switches open",
        "XSO c1a out vdd 0 vdd 0 tgate",
        "XSX c1b x vdd 0 vdd 0 tgate",
        "XSH c1a vrefh 0 vdd vdd 0 tgate",
        "XSL c1a vrefl 0 vdd vdd 0 tgate",
        "XSC c1b vcm 0 vdd vdd 0 tgate",
        "XSR x out 0 vdd vdd 0 tgate",
        "XSM m0 vcm 0 vdd vdd 0 tgate",
        "",
        "* Ratio code 0: T3 on OUT, the others on VCM",
        "XST0C t0 vcm vdd 0 vdd 0 tgate",
        "XST0O t0 out 0 vdd vdd 0 tgate",
        "XST1C t1 vcm vdd 0 vdd 0 tgate",
        "XST1O t1 out 0 vdd vdd 0 tgate",
        "XST2C t2 vcm vdd 0 vdd 0 tgate",
        "XST2O t2 out 0 vdd vdd 0 tgate",
        "XST3O t3 out vdd 0 vdd 0 tgate",
        "XST3C t3 vcm 0 vdd vdd 0 tgate",
        *wire_loads({"x", "out", "c1a", "c1b", "m0"}),
        ".option rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "alter @vx[acmag]=1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cap_x = -imag(i(vx)) / (2 * pi * {frequency:g})",
        "print cap_x",
        "alter @vx[acmag]=0",
        "alter @vout[acmag]=1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cap_share = imag(i(vx)) / (2 * pi * {frequency:g})",
        "print cap_share",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def array_parameters(folder):
    """C1/(C1+C2) at every ratio switch code, Cx and the feedback factors, from AC runs of the extracted cells."""
    folder = Path(folder)
    header, netlist = dac.environment("HEADER"), dac.environment("NETLIST")
    print(f"array: AC in {folder}", file=sys.stderr, flush=True)
    measured = caparray_bench.read_capacitances(dac.simulate(folder, "array.sp", caparray_bench.deck(header, netlist)))
    caps = {"c1": measured["c1a"], "cross": measured["c1a_x"] + measured["out_c1b"],
            **{port: measured[port] for port in ("out", "t0", "t1", "t2", "t3")}}
    network = printed(dac.simulate(folder, "network.sp", network_deck(header, netlist)), ["cap_x", "cap_share"])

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
        "c1a_x": measured["c1a_x"],
        "outside": extra,
        # C2 in phase 1, when plate B and the couplings of C1 are off X
        "c2_phase1": c2 - caps["cross"],
        "b1": (c2 + cx) / (c1 + c2),
        "b2": (c1 + c2) / (c1 + c2 + cx),
    }


# OTA

def ota_deck(header, netlist):
    """Operating point, loop gain at 10 Hz and trim step of the OTA in unity feedback, with the share and hold loads."""
    lines = [
        "Inistep OTA for the model",
        f".include {header}",
        f".include {netlist}",
        "",
        "VVDD vdd 0 {vdd}",
        f"VCM cm 0 {VCM}",
        "RINP cm inp 100",
        "IBIAS ibias 0 10u",
        "RBIAS ibias 0 10meg",
        *[f"VOST{bit} bit{bit} 0 0\nROST{bit} bit{bit} ost{bit} 1k" for bit in range(4, -1, -1)],
        "XDUT inp inn out ibias ost4 ost3 ost2 ost1 ost0 vdd 0 ota",
        "RHOLD out hold 300",
        "CHOLD hold 0 1p",
        "CSHARE out 0 0.55p",
        "CWIRE out 0 50f",
        "CX inn 0 0.25p",
        "CXCOPY out 0 0.25p",
        "LBREAK out inn 1G",
        "CINJECT inject inn 1",
        "VINJECT inject 0 dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "let vq = v(out)",
        "let vos0 = v(inn) - v(inp)",
        "print vq vos0",
        "let supply = v(vdd)",
        "set supply = $&supply",
        "ac lin 1 10 10",
        "let gain = mag(v(out) / v(inn))",
        "print gain",
        "alter VOST3 dc=$supply",
        "alter VOST2 dc=$supply",
        "alter VOST1 dc=$supply",
        "alter VOST0 dc=$supply",
        "op",
        "let vos_high = v(inn) - v(inp)",
        "print vos_high",
        "alter VOST4 dc=$supply",
        "alter VOST3 dc=0",
        "alter VOST2 dc=0",
        "alter VOST1 dc=0",
        "alter VOST0 dc=0",
        "op",
        "let vos_low = v(inn) - v(inp)",
        "print vos_low",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ota_parameters(folder):
    """Offset at offset code 0 and per code, DC gain, and the output at which the OTA is balanced."""
    print(f"ota: operating points and loop gain in {folder}", file=sys.stderr, flush=True)
    text = dac.simulate(folder, "ota.sp", ota_deck(dac.environment("HEADER"), dac.environment("NETLIST")))
    found = printed(text, ["vq", "vos0", "gain", "vos_high", "vos_low"])
    if found["gain"] <= 1:
        raise dac.BenchError(f"the OTA's DC gain reads {found['gain']:.4g}")
    return {"vq": found["vq"], "vos0": found["vos0"], "gain": found["gain"],
            "vos_step": (found["vos_high"] - found["vos_low"]) / 31}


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


def core_deck(codes, hold=HOLD, period=PERIOD):
    """Deck text that converts codes in turn at both trim codes 0 and holds the clock low after the last cycle 8."""
    conversion = 9 * period
    changes = [dac.START + conversion * index + conversion / 2 for index in range(len(codes) - 1)]
    clock, release = clock_pwl(len(codes), hold, period)
    names = measure.flatten(CORE_NAMES)
    lines = dac.head("Inistep conversions with the clock held after the last one", clock, codes, changes)

    # trim inputs at code 0 through the trim register's drive
    lines += [f"R{name.upper()}{bit} {name}{bit} 0 1k" for name, width in (("ost", 5), ("rat", 4)) for bit in range(width)]
    lines += dac.transient_control(names, "1n", ns(release + 12e-9), "core.dat")
    return "\n".join(lines) + "\n"


def run_core(folder, codes, hold=HOLD):
    """Run the held-clock transient in folder and return its table."""
    folder = Path(folder)
    dac.link_sequencer(folder)
    print(f"core: converting {list(codes)} and holding the clock {hold * 1e9:.0f} ns after cycle 8",
          file=sys.stderr, flush=True)
    dac.simulate(folder, "core.sp", core_deck(codes, hold))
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


def opening_steps(table, edges, code, array):
    """Step in OUT from the end of each phase 2 to the end of the next phase 1, less the coupling of C1A into X.

    In phase 1 plate A of C1 moves from OUT to the bit's reference, and its coupling to X moves OUT the
    other way by c1a_x/C2 of that swing, so that part is added back. What is left is the charge that
    the X-side switch leaves on X as it opens. Cycles 0 (reset) to 7."""
    phase1, phase2 = edges
    steps = []
    for cycle in range(8):
        before = phase_end(table, phase2[cycle])
        swing = reference(code, cycle + 1) - before
        steps.append(phase_end(table, phase1[cycle + 1]) - before + array["c1a_x"] / array["c2_phase1"] * swing)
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


def edge_shape(time, values, vdd, near, direction):
    """Start and end of the straight edge through the 10% and 90% points of the edge nearest near, relative to near."""
    points = []
    for fraction in (0.1, 0.9):
        edges = [edge for edge in measure.crossings(time, values, fraction * vdd, direction) if abs(edge - near) < 3e-9]
        if not edges:
            raise measure.MeasureError(f"no {direction} through {fraction:.0%} of VDD near {near * 1e9:.1f} ns")
        points.append(min(edges, key=lambda edge: abs(edge - near)))
    low, high = points
    width = abs(high - low) / 0.8
    middle = (low + high) / 2
    return middle - width / 2 - near, middle + width / 2 - near


# Charge of the X-side switches

SWITCH_NAMES = {"c1b": "v(c1b)", "x": "v(x)"}
SAMPLE_AT = 20e-9
CLOSE_AT = 30e-9
SWITCH_READ = 8e-9


def switch_deck(header, netlist, array, shapes):
    """Plate B's VCM switch opening, then the X-side switch closing, with the edges that the core shows.

    C1 and the X side of phase 2 are loaded as capacitors of their measured values to AC ground, and
    both nodes are biased through 1 GOhm, so that they float for the few ns of the run."""
    def source(name, start, event, shape, end):
        begin, finish = shape
        return (f"V{name.upper()} {name}s 0 pwl(0 {start} {ns(event + begin)} {start} {ns(event + finish)} {end})\n"
                f"R{name.upper()} {name}s {name} 50")

    lines = [
        "Inistep charge of the X-side switches",
        f".include {header}",
        f".include {netlist}",
        "",
        "VVDD vdd 0 {vdd}",
        f"VVCM cm 0 {VCM}",
        "RVCM cm vcm 50",
        "CVCM vcm 0 20p",
        "XSC c1b vcm p1e p1eb vdd 0 tgate",
        "XSX c1b x p2e p2eb vdd 0 tgate",
        f"CC1 c1b 0 {array['c1']:.6e}",
        f"CX x 0 {array['c2'] + array['cx']:.6e}",
        "RC1B c1b vcm 1G",
        "RX x vcm 1G",
        source("p1e", "{vdd}", SAMPLE_AT, shapes["p1e"], "0"),
        source("p1eb", "0", SAMPLE_AT, shapes["p1eb"], "{vdd}"),
        source("p2e", "0", CLOSE_AT, shapes["p2e"], "{vdd}"),
        source("p2eb", "{vdd}", CLOSE_AT, shapes["p2eb"], "0"),
        *wire_loads({"p1e", "p1eb", "p2e", "p2eb"}),
        *dac.transient_control(SWITCH_NAMES.values(), "0.05n", ns(CLOSE_AT + SWITCH_READ + 1e-9), "switch.dat"),
    ]
    return "\n".join(lines) + "\n"


def pair_charge(table, array, start, stop):
    """Charge that enters plate B of C1 and the X side together between start and stop."""
    time = table["time"]
    change = {node: measure.value_at(time, table[name], stop) - measure.value_at(time, table[name], start)
              for node, name in SWITCH_NAMES.items()}
    return array["c1"] * change["c1b"] + (array["c2"] + array["cx"]) * change["x"]


def switch_charges(folder, array, shapes):
    """Charge that the opening of plate B's VCM switch and the closing of the X-side switch put into the share."""
    print(f"switches: plate-B and X-side switch edges in {folder}", file=sys.stderr, flush=True)
    dac.simulate(folder, "switch.sp", switch_deck(dac.environment("HEADER"), dac.environment("NETLIST"), array, shapes))
    table = measure.read_table(Path(folder) / "switch.dat", list(SWITCH_NAMES.values()))
    before = SAMPLE_AT - 2e-9
    between = CLOSE_AT - 2e-9
    return {"sample": pair_charge(table, array, before, between),
            "close": pair_charge(table, array, between, CLOSE_AT + SWITCH_READ)}


# Hold pedestal

HOLD_NAMES = {"out": "v(xdut.out)", "vout": "v(vout)", "p2": "v(p2)", "p2e": "v(p2e)"}
# Output levels of the hold runs are about (VREFL + VCM)/2, so these VREFL levels span the output range
HOLD_REFERENCES = (-0.05, 0.6, 1.25, 1.9)
HOLD_START = 40e-9


def analog_core():
    """cdac without its level shifters and phase generator, the phases brought out as ports."""
    text = (ROOT / "cells" / "cdac.spice").read_text()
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


def hold_deck(header, netlist, template, references, period=PERIOD):
    """Reset cycles of the core with the output tracking in every phase 2, VREFL stepping from cycle to cycle.

    The reset cycle shorts X to OUT and samples VREFL on C1, so phase 2 shares it into OUT and the
    track-and-hold opens at the end of it, as in cycle 8, with every switch and load of the core around it.
    The phases are the core's own from the held-clock run, replayed at the switch gates."""
    lines = [
        "Inistep hold pedestal in the core",
        f".include {header}",
        f".include {netlist}",
        analog_core(),
        "",
        f"VVDD vdd 0 pwl(0 0 {ns(dac.RAMP)} {{vdd}})",
        f"VREFH refh 0 pwl(0 0 {ns(dac.RAMP)} {trim.VREFH})",
        "RREFH refh vrefh 50",
        "CREFH vrefh 0 20p",
        "RREFL refl vrefl 50",
        "CREFL vrefl 0 20p",
        f"VVCM cm 0 pwl(0 0 {ns(dac.RAMP)} {VCM})",
        "RVCM cm vcm 50",
        "CVCM vcm 0 20p",
        f"IBIAS ibias 0 pwl(0 0 {ns(dac.RAMP)} 10u)",
        "RBIAS ibias 0 10Meg",
        f"VTRKL trkls 0 pwl(0 0 {ns(dac.RAMP)} {{vdd}})",
        "RTRKL trkls trkl 10",
    ]

    # VREFL moves in phase 2 of the cycle before, while its switch is open
    points = [f"0 0 {ns(dac.RAMP)} {references[0]}"]
    for index in range(1, len(references)):
        change = HOLD_START + (index - 0.4) * period
        points.append(f"{ns(change)} {references[index - 1]} {ns(change + 1e-9)} {references[index]}")
    lines.append(f"VREFL refl 0 pwl({' '.join(points)})")

    # phases, the core's own cycle once for each level
    for name in PHASES:
        first = template[name][0][1]
        points = ["0 0", f"{ns(dac.RAMP)} {first:.4f}"]
        for index in range(len(references)):
            offset = HOLD_START + index * period
            points += [f"{ns(offset + when)} {volts:.4f}" for when, volts in template[name][1 if index else 0:]]
        lines += [f"V{name.upper()} {name}s 0 pwl({' '.join(points)})", f"R{name.upper()} {name}s {name} 10"]
    lines += [
        "XDUT 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefh vrefl vcm ibias vout 0 vdd 0 " + " ".join(PHASES) + " trkl core_analog",
        "CLOAD vout 0 1p",
        *dac.transient_control(HOLD_NAMES.values(), "1n", ns(HOLD_START + len(references) * period + 2 * HOLD_READ),
                               "hold.dat"),
    ]
    return "\n".join(lines) + "\n"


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


def pedestal_parameters(folder, template):
    """p0, p1 and p2 of the hold pedestal, from reset cycles of the core at several levels."""
    print(f"hold: {len(HOLD_REFERENCES)} levels in {folder}", file=sys.stderr, flush=True)
    dac.simulate(folder, "hold.sp", hold_deck(dac.environment("HEADER"), dac.environment("NETLIST"), template,
                                         HOLD_REFERENCES))
    table = measure.read_table(Path(folder) / "hold.dat", list(HOLD_NAMES.values()))
    steps = hold_steps(table, float(dac.environment("VDD")), len(HOLD_REFERENCES))
    print("hold: " + ", ".join(f"{step * 1e3:+.4f} mV at {level:.3f} V" for level, step in steps), file=sys.stderr)
    p0, p1, p2 = pedestal_fit(steps)
    return {"p0": p0, "p1": p1, "p2": p2}


# All the parameters at the corner and sample in force

def core_figures(table, codes, array):
    """Parameters and outputs that the held-clock run gives, and the edges that the switch and pedestal runs copy."""
    vdd, dvdd = float(dac.environment("VDD")), float(dac.environment("DVDD"))
    edges = conversion_edges(table, vdd, len(codes))[-1]
    time = table["time"]

    # X-side step at each opening
    steps = opening_steps(table, edges, codes[-1], array)
    print("core: X-side steps " + " ".join(f"{step * 1e3:+.3f}" for step in steps) + " mV", file=sys.stderr)

    # residues and the held cycle 8
    found = settling(table, edges)
    print(f"core: tail of {found['tau'] * 1e9:.1f} ns, held cycle 8 moves {found['drift'] * 1e6:+.2f} uV "
          "over its last 50 ns", file=sys.stderr)

    # outputs and the pedestal against the held OUT
    outputs = held_outputs(table, vdd, dvdd, codes)
    hold, held = outputs[-1]

    # edges of the switches in cycle 4
    opening, closing = edges[0][4], edges[1][3] + PERIOD / 2
    closing = min(measure.crossings(time, table[CORE_NAMES["p2e"]], vdd / 2, "rise"), key=lambda edge: abs(edge - closing))
    shapes = {
        "p1e": edge_shape(time, table[CORE_NAMES["p1e"]], vdd, opening, "fall"),
        "p1eb": edge_shape(time, table[CORE_NAMES["p1eb"]], vdd, opening, "rise"),
        "p2e": edge_shape(time, table[CORE_NAMES["p2e"]], vdd, closing, "rise"),
        "p2eb": edge_shape(time, table[CORE_NAMES["p2eb"]], vdd, closing, "fall"),
    }
    reset = measure.crossings(time, table[CORE_NAMES["pr"]], vdd / 2, "rise")[-2]
    return {
        "step": float(np.mean(steps[1:])),
        "vreset": found["ends"][0],
        "r": found["r"],
        "r8": found["r8"],
        "tau": found["tau"],
        "level": found["ends"][8],
        "pedestal": held - found["ends"][8],
        "outputs": [volts for _, volts in outputs],
        "shapes": shapes,
        "template": phase_template(table, reset - 1.5e-9, vdd),
    }


def block_parameters(folder, codes):
    """Run every block simulation in folder and return (model parameters, core figures, other figures).

    Under mismatch each deck draws its own devices from the sample's seed, so the parameters describe
    one sample of each block rather than one die. The array comes first in both of its AC decks, so
    that those two draw the same array."""
    folder = Path(folder)
    array = array_parameters(folder / "array")
    ota = ota_parameters(folder / "ota")
    core = core_figures(run_core(folder / "core", codes), codes, array)
    charges = switch_charges(folder / "switch", array, core["shapes"])
    pedestal = pedestal_parameters(folder / "hold", core["template"])

    # Count the net charge of the X-side switches in each share. The step that OUT shows when the switch
    # opens includes coupling from its enable lines, which the next closing takes back once C1 has joined,
    # so the closing and the opening of plate B's VCM switch come from the switch run.
    total = array["c1"] + array["c2"]
    opening = core["step"] * array["c2_phase1"] / total
    closing = -(charges["sample"] + charges["close"]) / total
    print(f"q: {opening * 1e3:+.4f} mV from the opening, {-charges['sample'] / total * 1e3:+.4f} mV from plate B's "
          f"VCM switch, {-charges['close'] / total * 1e3:+.4f} mV from the closing", file=sys.stderr)

    # pedestal offset at the held level
    x = core["level"] - VCM
    p0 = core["pedestal"] - pedestal["p1"] * x - pedestal["p2"] * x * x
    print(f"hold: pedestal {core['pedestal'] * 1e3:+.4f} mV at {core['level']:.3f} V in the conversion, "
          f"{(pedestal['p0'] - p0) * 1e3:+.4f} mV more in the hold run", file=sys.stderr)

    params = {
        "vrefh": trim.VREFH, "vrefl": trim.VREFL, "vcm": VCM,
        "share": array["share"],
        "vos0": ota["vos0"], "vos_step": ota["vos_step"],
        "q": opening + closing,
        "gain": ota["gain"], "vq": ota["vq"],
        "b1": array["b1"], "b2": array["b2"],
        "r": core["r"], "r8": core["r8"],
        "p0": p0, "p1": pedestal["p1"], "p2": pedestal["p2"],
        "vreset": core["vreset"],
    }
    others = {"cx_ff": array["cx"] * 1e15, "c2_outside_ff": array["outside"] * 1e15,
              "q_opening_mv": opening * 1e3, "q_closing_mv": closing * 1e3, "tail_ns": core["tau"] * 1e9}
    return params, core, others


# Parameter files, lines of 'name index value'

def write_params(path, params):
    missing = [name for name in PARAMETERS if name not in params]
    extra = [name for name in params if name not in PARAMETERS]
    if missing or extra:
        raise dac.BenchError(f"parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(extra) or 'none'}")
    lines = []
    for name in PARAMETERS:
        values = params[name] if name == "share" else [params[name]]
        if name == "share" and len(values) != SHARE_COUNT:
            raise dac.BenchError(f"share has {len(values)} values, not {SHARE_COUNT}")
        for index, value in enumerate(values):
            if not math.isfinite(value):
                raise dac.BenchError(f"{name} {index} is not finite")
            lines.append(f"{name} {index} {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameters of a file written by write_params; every name once, share at all 16 indices."""
    path = Path(path)
    if not path.is_file():
        raise dac.BenchError(f"{path}: no such file")
    params = {"share": [None] * SHARE_COUNT}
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
        if name == "share":
            if not 0 <= index < SHARE_COUNT or params["share"][index] is not None:
                raise dac.BenchError(f"{path}:{number}: share index {index} is outside 0 to 15 or repeated")
            params["share"][index] = value
        elif index != 0 or name in params:
            raise dac.BenchError(f"{path}:{number}: {name} is repeated or has index {index}, not 0")
        else:
            params[name] = value
    missing = [name for name in PARAMETERS if name not in params]
    if missing or None in params["share"]:
        raise dac.BenchError(f"{path}: no value for {', '.join(missing) or 'every share index'}")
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


# Trim program

TRIM_PROGRAM = ROOT / "trim" / "trim.py"
TRIM_LINE = re.compile(r"^(offset_code|ratio_code)\s*=\s*(-?\d+)\s*$", re.M)


def write_readings(path, readings):
    """The tester's CSV: code, offset code and volts of each reading."""
    lines = ["code,offset_code,volts"] + [f"{code},{offset},{volts:.9f}" for code, offset, volts in readings]
    Path(path).write_text("\n".join(lines) + "\n")


def trim_codes(text):
    """(offset code, ratio code) from the trim program's output; each exactly once."""
    found = {}
    for name, value in TRIM_LINE.findall(text):
        if name in found:
            raise dac.BenchError(f"the trim program printed {name} twice")
        found[name] = int(value)
    if set(found) != {"offset_code", "ratio_code"}:
        raise dac.BenchError(f"the trim program printed no {' or '.join(sorted({'offset_code', 'ratio_code'} - set(found)))}")
    if found["offset_code"] not in trim.OFFSET_CODES or found["ratio_code"] not in trim.RATIO_CODES:
        raise dac.BenchError(f"the trim program gave codes {found['offset_code']} and {found['ratio_code']}, out of range")
    return found["offset_code"], found["ratio_code"]


def run_trim(folder, readings):
    """Run the production trim program on the readings and return its offset and ratio codes."""
    path = Path(folder) / "readings.csv"
    write_readings(path, readings)
    done = subprocess.run([sys.executable, str(TRIM_PROGRAM), str(path)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "trim.log").write_text(done.stdout + done.stderr)
    print("trim program: " + "; ".join(done.stdout.strip().splitlines()), file=sys.stderr)

    # A part that the program rejects still gets the codes it printed, so that its linearity shows why.
    try:
        codes = trim_codes(done.stdout)
    except dac.BenchError:
        if done.returncode:
            raise dac.BenchError(f"the trim program exited with {done.returncode}: {done.stderr.strip()[-300:]}") from None
        raise
    if done.returncode:
        print(f"trim program: rejected the part (exit {done.returncode}): {done.stderr.strip()[-300:]}", file=sys.stderr)
    return codes


def decibels(gain):
    return 20 * math.log10(gain)
