#!/usr/bin/env python3
"""Ratio-trim bits of the core"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = dac.PERIOD
FIRST_EDGE = 50e-9
# BIT and RST follow the falling CLK edge by the sequencer's bridge and cosim delays
LAUNCH = 0.3e-9
# RAT moves this long into phase 1 of a reset cycle, as in the conversion benches
TRIM_MOVE = 10e-9
# Switch codes read in turn, each on its own bit; 1000 comes again last to show the run's repeatability
SWITCH_CODES = (8, 1, 2, 4, 8)
BASE_CODE = 8
# Bits of the share cycles after each reset cycle
# Two shares fit a and e exactly. A third share gives a fit residual (under 9 uV at tt) but costs five more
# cycles, about 30 CPU-seconds, and the repeated 1000 reading already shows the run's precision.
BITS = (1, 0)
# Reset cycles before the first one read, while the bias settles
WARM_UP = 1
NAMES = {
    "out": "v(xdut.out)",
    "p2e": "v(xdut.p2e)",
    "pr": "v(xdut.pr)",
    "p1h": "v(xdut.p1h)",
    "p1l": "v(xdut.p1l)",
    "rat": [f"v(rat{bit})" for bit in range(4)],
}


def plan():
    """(reset, bit, switch code) of every cycle, warm-up included."""
    cycles = [(True, 0, SWITCH_CODES[0])] * WARM_UP
    for switch in SWITCH_CODES:
        cycles.append((True, 0, switch))
        cycles += [(False, bit, switch) for bit in BITS]
    return cycles


def source(name, node, levels, changes, high, resistance):
    """A PWL source that steps only where its level moves, and its series resistor."""
    kept = [(level, at) for level, before, at in zip(levels[1:], levels, changes) if level != before]
    text = dac.pwl([levels[0]] + [level for level, _ in kept], [at for _, at in kept], high)
    return [f"V{name} {node}s 0 {text}", f"R{name} {node}s {node} {resistance}"]


def bench_circuit():
    """The whole-DAC bench circuit without its sequencer, whose place the deck's own sources take."""
    dropped = ("XSEQ", "CDONE")
    lines = (ROOT / "benches" / "dac_bench.inc").read_text().splitlines()
    kept = [line for line in lines if line.split()[:1] not in ([name] for name in dropped)]
    if len(lines) - len(kept) != len(dropped):
        raise dac.BenchError(f"dac_bench.inc does not hold exactly one line each of {', '.join(dropped)}")
    return kept


def deck(cycles, data_file):
    lines = [
        "Inistep ratio-trim bits",
        f".include {dac.environment('HEADER')}",
        f".include {dac.environment('NETLIST')}",
        "",
        *bench_circuit(),
        "",
        "* Clock, and the sequencer's outputs through its 200 Ohm",
        f"VCLK clks 0 pulse(0 {{dvdd}} {FIRST_EDGE * 1e9:g}n 0.3n 0.3n {PERIOD * 5e8 - 0.3:.3f}n {PERIOD * 1e9:g}n)",
        "RCLK clks clk 200",
    ]

    # launch each cycle's BIT and RST on the falling edge before it
    launches = [FIRST_EDGE + (index - 0.5) * PERIOD + LAUNCH for index in range(1, len(cycles))]
    lines += source("RST", "rst", [int(reset) for reset, _, _ in cycles], launches, "{dvdd}", 200)
    lines += source("BIT", "bit", [bit for _, bit, _ in cycles], launches, "{dvdd}", 200)
    lines += ["RTRK trk 0 200"]

    # hold the offset trim at code 0 and move RAT in reset cycles
    lines += ["", "* Trim register through its 1 kOhm"]
    lines += [f"ROST{bit} ost{bit} 0 1k" for bit in range(5)]
    moves = [FIRST_EDGE + index * PERIOD + TRIM_MOVE for index in range(1, len(cycles))]
    for bit in range(4):
        levels = [trim.twos_complement(switch - 8, 4) >> bit & 1 for _, _, switch in cycles]
        lines += source(f"RAT{bit}", f"rat{bit}", levels, moves, "{vdd}", "1k")

    stop = FIRST_EDGE + len(cycles) * PERIOD + 10e-9
    return "\n".join(lines + dac.transient_control(measure.flatten(NAMES), "1n", f"{stop * 1e9:.3f}n", data_file)) + "\n"


def main():
    folder = Path(dac.environment("DIR"))
    vdd = float(dac.environment("VDD"))
    table = trim.load_step_table(trim.STEP_TABLE)
    steps = {trim.switch_code(code): value for code, value in table.items()}

    # Simulate the core through every switch code
    cycles = plan()
    print(f"ratio bits: {len(cycles)} cycles over switch codes {', '.join(f'{code:04b}' for code in SWITCH_CODES)}",
          file=sys.stderr, flush=True)
    dac.simulate(folder, "ratio_bits.sp", deck(cycles, "ratio_bits.dat"))
    waves = measure.read_table(folder / "ratio_bits.dat", measure.flatten(NAMES))

    # Check the cycles against the plan and fit each code's share
    starts = [FIRST_EDGE + index * PERIOD for index in range(WARM_UP, len(cycles))]
    readings = measure.cycle_readings(waves, NAMES, vdd, starts, PERIOD)
    wanted = [(reset, trim.VREFH if bit else trim.VREFL, switch) for reset, bit, switch in cycles[WARM_UP:]]
    got = [reading[:3] for reading in readings]
    if got != wanted:
        raise dac.BenchError(f"the run's cycles (reset, reference, switch code) are {got}, not {wanted}")
    shares = measure.bit_shares(readings)
    for code, share, offset, spread in shares:
        residual = "none, the fit is exact" if spread is None else f"{spread * 1e6:.2f} uV"
        print(f"switch code {code:04b}: C1/(C1+C2) = {share:.7f}, e = {offset * 1e3:+.4f} mV, fit residual {residual}",
              file=sys.stderr)

    # Compare the C2 changes with the step table
    changes = measure.c2_changes([(code, share) for code, share, _, _ in shares], steps, BASE_CODE)
    figures = measure.ratio_bit_figures(changes, BASE_CODE)
    for code, measured, expected in changes:
        if code != BASE_CODE:
            print(f"switch{code:04b}_c2_change_pct = {measured * 100:.6g}")
            print(f"switch{code:04b}_table_change_pct = {expected * 100:.6g}")
    spreads = [spread for _, _, _, spread in shares]
    if None not in spreads:
        print(f"fit_residual_uv = {max(spreads) * 1e6:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
