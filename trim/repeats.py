#!/usr/bin/env python3
"""Trimmed DNL against the tester's repeat count"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

# Readings of the default flow, as (code, offset code), each read DEFAULT_REPEATS times
PROCEDURE = ((0, 0), (64, 0), (127, 0), (128, 0), (0, trim.MOVED_OFFSET))
DEFAULT_REPEATS = 8
REPEATS = (1, 4, 8, 16, 32)
PARTS = 4000
SEED = 7
DNL_LIMIT = 0.25
# Share of the trimmable parts that the default flow must bring within DNL_LIMIT
AIM_PERCENTILE = 99.9
CODES = np.arange(256)

# Spread of the synthetic parts
RATIO_SIGMA = 0.003
# Offsets that the trim range covers at the smallest offset step
OFFSET_SPAN = 8e-3
STEP_SPAN = (0.86e-3, 1.19e-3)
PEDESTAL_SPAN = 5e-3
SLOPE_SPAN = (-1.8e-3, -1.4e-3)
CURVATURE_SPAN = (0.9e-3, 2.3e-3)


@dataclass(frozen=True)
class Part:
    ratio_error: float
    offset: float
    step: float
    pedestal: float
    slope: float
    curvature: float

    def held(self, offset_code, ratio_code, table):
        """VOUT at every code: the recursion on OUT, then the track-and-hold's pedestal."""
        c2_over_c1 = (1 + table[ratio_code]) / (1 + table[0]) / (1 + self.ratio_error)
        share = 1 / (1 + c2_over_c1)
        offset = self.offset + offset_code * self.step
        volts = np.full(256, share * trim.VREFL + (1 - share) * (trim.VCM + offset) + share * offset)
        for cycle in range(8):
            bits = np.where(CODES >> cycle & 1, trim.VREFH, trim.VREFL)
            volts = share * bits + (1 - share) * volts + share * offset
        moved = volts - trim.VCM
        return volts + self.pedestal + self.slope * moved + self.curvature * moved**2


def largest_dnl(volts):
    mean = (volts[-1] - volts[0]) / 255
    return float(np.max(np.abs(np.diff(volts) / mean - 1)))


def draw_parts(count, seed):
    random = np.random.default_rng(seed)
    return [Part(ratio_error=random.normal(0.0, RATIO_SIGMA),
                 offset=random.uniform(-OFFSET_SPAN, OFFSET_SPAN),
                 step=random.uniform(*STEP_SPAN),
                 pedestal=random.uniform(-PEDESTAL_SPAN, PEDESTAL_SPAN),
                 slope=random.uniform(*SLOPE_SPAN),
                 curvature=random.uniform(*CURVATURE_SPAN)) for _ in range(count)]


def read(levels, counts, random):
    """Tester rows with Gaussian reading noise, counts[key] readings at each (code, offset code)."""
    rows = []
    for key, count in counts.items():
        noisy = levels[key] + random.normal(0.0, trim.READING_NOISE, count)
        rows += [(key[0], key[1], float(volts)) for volts in noisy]
    return rows


def trim_part(part, table, repeats, random, ceiling):
    """Trim one part as a tester would, reading again while the program asks for it.

    Returns the first and the last answer as (offset code, ratio code), whether the first answer asked for
    more, the readings added and whether the part failed at code 0, or None where the program refused the
    readings.
    """
    levels = {key: float(part.held(key[1], 0, table)[key[0]]) for key in PROCEDURE}
    rows = read(levels, {key: repeats for key in PROCEDURE}, random)
    answers, asked, added, failed = [], False, 0, False
    for _ in range(ceiling):
        try:
            found = trim.solve(rows, table, ceiling)
        except trim.TrimError:
            return None
        answers.append((found["offset_code"], found["ratio_code"]))
        asked = asked or bool(found["more_readings"])

        # Stop where the program is done or the part fails at code 0
        failed = abs(found["code0_residue_lsb"]) > trim.CODE0_LIMIT_LSB
        if failed or not found["more_readings"]:
            break
        request = {(code, offset): count for code, offset, count in found["more_readings"]}
        rows += read(levels, request, random)
        added += sum(request.values())
    return answers[0], answers[-1], asked, added, failed


def study(parts, table, ceiling=trim.READINGS_CEILING, seed=SEED, repeat_counts=REPEATS):
    """Trimmed DNL of every part at every repeat count, at the first answer and after reading again,
    with the brute-force best as a floor."""
    best = np.array([min(largest_dnl(part.held(0, code, table)) for code in trim.RATIO_CODES) for part in parts])
    results = {}
    for repeats in repeat_counts:
        first, last, asked, added, refused, failed = [], [], [], [], 0, 0
        for index, part in enumerate(parts):
            random = np.random.default_rng([seed, index, repeats])
            outcome = trim_part(part, table, repeats, random, ceiling)
            if outcome is None:
                refused += 1
                first.append(np.inf)
                last.append(np.inf)
                asked.append(False)
                added.append(0)
                continue
            first.append(largest_dnl(part.held(*outcome[0], table)))
            last.append(largest_dnl(part.held(*outcome[1], table)))
            asked.append(outcome[2])
            added.append(outcome[3])
            failed += outcome[4]
        results[repeats] = {"first": np.array(first), "last": np.array(last), "asked": np.array(asked),
                            "added": np.array(added), "refused": refused, "failed": failed}
        print(f"repeats: {repeats} readings a code, {len(parts)} parts done", file=sys.stderr, flush=True)
    return best, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trimmed DNL of synthetic parts against the tester's repeat count.")
    parser.add_argument("--parts", type=int, default=PARTS, help="number of parts (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the parts and the noise (default: %(default)s)")
    args = parser.parse_args(argv)
    if args.parts < 1:
        parser.error("--parts must be 1 or more")

    table = trim.load_step_table(trim.STEP_TABLE)
    parts = draw_parts(args.parts, args.seed)
    print(f"repeats: {len(parts)} parts, seed {args.seed}, {trim.READING_NOISE * 1e3:g} mV rms a reading",
          file=sys.stderr, flush=True)
    best, results = study(parts, table, seed=args.seed)

    # Leave out parts that no ratio code brings within the limit
    trimmable = best <= DNL_LIMIT
    if not trimmable.any():
        print(f"error: no part of the {len(parts)} can be trimmed within {DNL_LIMIT} LSB", file=sys.stderr)
        return 1
    print(f"parts = {len(parts)}")
    print(f"parts_beyond_trim_range = {int(np.sum(~trimmable))}")
    print(f"best_code_largest_dnl = {np.max(best[trimmable]):.3f}")
    print(f"reading_noise_mv = {trim.READING_NOISE * 1e3:g}")
    print(f"ceiling = {trim.READINGS_CEILING}")
    print()
    print(f"| Readings a code | Read again | Readings a part | Largest DNL | {AIM_PERCENTILE:g}th percentile DNL "
          "| Parts asked to read again | Readings added a part |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for repeats, result in results.items():
        asked = np.mean(result["asked"]) * 100
        for again, dnl, added in (("no", result["first"], np.zeros(len(parts))), ("yes", result["last"], result["added"])):
            dnl = dnl[trimmable]
            print(f"| {repeats} | {again} | {len(PROCEDURE) * repeats + np.mean(added):.1f} | {np.max(dnl):.3f} LSB "
                  f"| {np.percentile(dnl, AIM_PERCENTILE):.3f} LSB | {asked:.1f}% | {np.mean(added):.1f} |")
    print()

    # Hold the default flow's first answer against the aim
    default = results[DEFAULT_REPEATS]["first"][trimmable]
    within = np.mean(default <= DNL_LIMIT) * 100
    print(f"default_flow_readings = {len(PROCEDURE) * DEFAULT_REPEATS}")
    print(f"default_flow_within_limit_pct = {within:.2f}")
    print(f"default_flow_percentile_dnl = {np.percentile(default, AIM_PERCENTILE):.3f}")
    print(f"default_flow_aim = {'met' if within >= AIM_PERCENTILE else 'missed'}")
    print(f"refused = {sum(result['refused'] for result in results.values())}")
    print(f"failed_at_code0 = {sum(result['failed'] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
