#!/usr/bin/env python3
"""Inistep production trim"""

import argparse
import math
import sys
from pathlib import Path

VREFL = 0.4
VREFH = 1.4
VCM = 0.9
LSB = (VREFH - VREFL) / 256
OFFSET_CODES = range(-16, 16)
RATIO_CODES = range(-8, 8)
# Ratio trim units on C2, in parts of C1, for switch bits 0 to 3
NOMINAL_UNITS = (0.001, 0.002, 0.004, 0.008)
# C2 at each ratio code, from the extracted array
STEP_TABLE = Path(__file__).with_name("ratio_steps.csv")
HEADER = "code,offset_code,volts"
# Readings that the program needs, as (code, offset code)
NEEDED = ((0, 0), (64, 0), (128, 0))
# Optional reading just below the major carry
CARRY = (127, 0)
# Second offset code of the procedure's code-0 reading, which gives the part's offset step
MOVED_OFFSET = 8
# Readings that each method infers the ratio from
METHOD_KEYS = {"d64": NEEDED, "carry": ((0, 0), (127, 0), (128, 0))}
CODE0_LIMIT_LSB = 1.0
# Noise of one reading, the largest corner of the datasheet's estimate. The spread of the readings is
# floored here, because a tester that quantises can repeat a reading exactly.
READING_NOISE = 0.33e-3
MARGIN_SIGMA = 2.0
# DNL that the chosen ratio code may leave beyond the best code, within MARGIN_SIGMA of the share
DNL_EXCESS_LIMIT = 0.1
READINGS_CEILING = 64
REFUSED = 2
FAILED = 1
READ_AGAIN = 3


class TrimError(Exception):
    """Readings or settings that give no trim code."""


def reading(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TrimError(f"{name}: {value!r} is not finite")
    return number


def whole(value, name, allowed):
    if isinstance(value, bool) or not isinstance(value, int):
        try:
            text = value.strip()
            value = int(text)
        except (AttributeError, ValueError):
            raise TrimError(f"{name}: {value!r} is not a whole number") from None
    if value not in allowed:
        raise TrimError(f"{name}: {value} is outside {allowed[0]} to {allowed[-1]}")
    return value


def switch_code(ratio_code):
    """RAT carries t in two's complement; the switches take t + 8."""
    if ratio_code not in RATIO_CODES:
        raise TrimError(f"ratio code {ratio_code} is outside -8 to 7")
    return ratio_code + 8


def twos_complement(code, bits):
    if not -(1 << bits - 1) <= code < 1 << bits - 1:
        raise TrimError(f"{code} does not fit {bits} bits")
    return code & ((1 << bits) - 1)


# Step tables

def step_table(units=NOMINAL_UNITS):
    """C2 at each ratio code t, in parts of C1 (replica included), less 1."""
    units = [reading(unit, "trim unit") for unit in units]
    if len(units) != 4:
        raise TrimError("the ratio trim has 4 units")
    replica = units[3]
    table = {}
    for code in RATIO_CODES:
        switches = switch_code(code)
        added = sum(unit for bit, unit in enumerate(units) if switches >> bit & 1)
        table[code] = (1 + added) / (1 + replica) - 1
    return table


def load_step_table(path):
    """The step table that trim/ratio_steps.py wrote from the extracted array, in the form step_table() returns."""
    try:
        with open(path) as file:
            lines = [line.strip() for line in file if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"step table: {error}") from None
    if not lines or lines[0].replace(" ", "") != "ratio_code,switch_code,c2_change":
        raise TrimError(f"{path}: the first row must be ratio_code,switch_code,c2_change")
    table = {}
    for line in lines[1:]:
        words = line.split(",")
        if len(words) != 3:
            raise TrimError(f"{path}: {line!r} does not have three values")
        try:
            code, switches = int(words[0]), int(words[1])
        except ValueError:
            raise TrimError(f"{path}: {line!r} does not start with two codes") from None
        if code in table or switches != switch_code(code):
            raise TrimError(f"{path}: ratio code {code} is repeated or has the wrong switch code")
        table[code] = reading(words[2], f"step of ratio code {code}")
        if table[code] <= -1:
            raise TrimError(f"{path}: ratio code {code} leaves no C2")
    missing = [code for code in RATIO_CODES if code not in table]
    if missing:
        raise TrimError(f"{path}: no step for ratio code {', '.join(map(str, missing))}")
    return table


# Tester readings

def read_readings(path):
    """Rows of (code, offset code, volts) from a CSV file, with its line numbers in any error."""
    try:
        with open(path, encoding="utf-8-sig") as file:
            lines = list(enumerate(file, 1))
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path} is not a text file") from None
    lines = [(number, line.strip()) for number, line in lines if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TrimError(f"{path} is empty")
    number, header = lines[0]
    if header.replace(" ", "") != HEADER:
        raise TrimError(f"{path}, line {number}: the header must be {HEADER}, not {header!r}")
    if len(lines) == 1:
        raise TrimError(f"{path} has a header but no readings")
    rows = []
    for number, line in lines[1:]:
        words = line.split(",")
        if len(words) != 3:
            raise TrimError(f"{path}, line {number}: {line!r} does not have three values")
        try:
            rows.append((whole(words[0], "code", range(256)), whole(words[1], "offset code", OFFSET_CODES),
                         reading(words[2], "volts")))
        except TrimError as error:
            raise TrimError(f"{path}, line {number}: {error}") from None
    return rows


def averages(rows):
    """Mean volts and the number of readings at each (code, offset code)."""
    sums = {}
    for number, row in enumerate(rows, 1):
        try:
            code, offset, volts = row
        except (TypeError, ValueError):
            raise TrimError(f"reading {number}: {row!r} is not a code, an offset code and volts") from None
        try:
            key = (whole(code, "code", range(256)), whole(offset, "offset code", OFFSET_CODES))
            volts = reading(volts, "volts")
        except TrimError as error:
            raise TrimError(f"reading {number}: {error}") from None
        total, count = sums.get(key, (0.0, 0))
        sums[key] = (total + volts, count + 1)
    means = {key: total / count for key, (total, count) in sums.items()}
    counts = {key: count for key, (_, count) in sums.items()}
    return means, counts


# Ideal recursion

def outputs(share, offset=0.0):
    """Held output at every code, LSB first after a reset cycle that leaves VREFL on C1 and VCM + offset on OUT."""
    if not 0 < share < 1:
        raise TrimError(f"C1/(C1+C2) = {share} is not between 0 and 1")
    held = [share * VREFL + (1 - share) * (VCM + offset) + share * offset]

    # Codes that share their low bits share the cycles so far, so each cycle doubles the list
    for _ in range(8):
        held = [share * bit + (1 - share) * volts + share * offset for bit in (VREFL, VREFH) for volts in held]
    return held


def largest_dnl(held):
    """Largest |DNL| in LSB, against the mean step from code 0 to 255."""
    mean = (held[-1] - held[0]) / (len(held) - 1)
    return max(abs((high - low) / mean - 1) for low, high in zip(held, held[1:]))


def recursion_dnl(share):
    """largest_dnl(outputs(share)) from the bit weights, without the 256 outputs.

    Bit k weighs share·(1 - share)^(7 - k), and the step into a code with j trailing zeros is the weight
    of bit j less the weights below it, so only eight steps differ.
    """
    if not 0 < share < 1:
        raise TrimError(f"C1/(C1+C2) = {share} is not between 0 and 1")
    weights = [share * (1 - share) ** (7 - bit) for bit in range(8)]
    mean = sum(weights) / 255
    worst, below = 0.0, 0.0
    for weight in weights:
        worst = max(worst, abs((weight - below) / mean - 1))
        below += weight
    return worst


# Offset trim from the code-0 readings

def offset_step(means):
    """Output change per offset code, fitted through the code-0 means at every offset code read."""
    if (0, 0) not in means:
        raise TrimError("no reading of code 0 at offset code 0")
    points = sorted((offset, volts) for (code, offset), volts in means.items() if code == 0)
    if len(points) < 2:
        raise TrimError("no reading of code 0 at a second offset code, so the offset step cannot be measured")
    centre = sum(offset for offset, _ in points) / len(points)
    level = sum(volts for _, volts in points) / len(points)
    spread = sum((offset - centre) ** 2 for offset, _ in points)
    step = sum((offset - centre) * (volts - level) for offset, volts in points) / spread
    if not step > 0:
        raise TrimError(f"the offset step of {step * 1e3:.4f} mV a code is not positive")
    return step


def offset_trim(rows, shift=0.0):
    """The offset code nearest to cancelling the code-0 error, where shift is the change that the ratio trim brings."""
    means, _ = averages(rows)
    step = offset_step(means)
    untrimmed = means[0, 0] - VREFL
    error = untrimmed + shift
    code = min(max(round(-error / step), OFFSET_CODES[0]), OFFSET_CODES[-1])
    return {
        "offset_step_mv": step * 1e3,
        "code0_untrimmed_lsb": untrimmed / LSB,
        "offset_code": code,
        "code0_residue_lsb": (error + code * step) / LSB,
    }


# Ratio trim from the readings at codes 0, 64 and 128

def share_ratio(code0_volts, code64_volts, code128_volts):
    """a = C1/(C1+C2) from D64 = a(1-a)(VREFH-VREFL) and D128 = a(VREFH-VREFL)."""
    low = reading(code0_volts, "code-0 reading")
    d64 = reading(code64_volts, "code-64 reading") - low
    d128 = reading(code128_volts, "code-128 reading") - low
    if not 0 < d64 < d128:
        raise TrimError(f"the readings give D64 = {d64 * 1e3:.2f} mV and D128 = {d128 * 1e3:.2f} mV, "
                        "which give no ratio unless 0 < D64 < D128")
    return 1 - d64 / d128


def carry_share(code0_volts, code127_volts, code128_volts):
    """a = C1/(C1+C2) from the major-carry step D = V128 - V127 and D128 = V128 - V0.

    The recursion gives D/D128 = (2a - 1 + (1 - a)^8)/a, which rises from -6 to 1 over 0 < a < 1.
    """
    low = reading(code0_volts, "code-0 reading")
    below = reading(code127_volts, "code-127 reading")
    high = reading(code128_volts, "code-128 reading")
    d128, carry = high - low, high - below
    if not d128 > 0 or not -6 < carry / d128 < 1:
        raise TrimError(f"the readings give D = {carry * 1e3:.2f} mV across the major carry and D128 = "
                        f"{d128 * 1e3:.2f} mV, which give no ratio unless D128 > 0 and -6 < D/D128 < 1")
    ratio = carry / d128

    # Bisect, because the relation has no closed inverse
    low_share, high_share = 0.0, 1.0
    for _ in range(80):
        share = (low_share + high_share) / 2
        if carry_relation(share) < ratio:
            low_share = share
        else:
            high_share = share
    return (low_share + high_share) / 2


def carry_relation(share):
    return (2 * share - 1 + (1 - share) ** 8) / share


def carry_slope(share):
    return (1 - (1 - share) ** 7 * (1 + 7 * share)) / share**2


def share_gradient(means, share, method):
    """Change of the inferred share a per volt at each reading it uses, as {(code, offset code): da/dV}."""
    low, high = means[0, 0], means[128, 0]
    d128 = high - low
    if method == "d64":
        d64 = means[64, 0] - low
        return {(0, 0): 1 / d128 - d64 / d128**2, (64, 0): -1 / d128, (128, 0): d64 / d128**2}
    carry = high - means[CARRY]
    slope = carry_slope(share)
    return {(0, 0): carry / d128**2 / slope, (127, 0): -1 / d128 / slope,
            (128, 0): (1 / d128 - carry / d128**2) / slope}


def trimmed_share(share, ratio_code, table, present_code=0):
    """C1/(C1+C2) at ratio_code, for a part whose share is known at present_code."""
    if not 0 < share < 1:
        raise TrimError(f"C1/(C1+C2) = {share} is not between 0 and 1")
    c2_over_c1 = (1 - share) / share * (1 + table[ratio_code]) / (1 + table[switch_code(present_code) - 8])
    return 1 / (1 + c2_over_c1)


def ratio_code(share, present_code=0, table=None):
    """The ratio code whose C2 brings C1/(C1+C2) nearest one half."""
    table = table or step_table()
    return min(RATIO_CODES, key=lambda code: abs(trimmed_share(share, code, table, present_code) - 0.5))


def table_miss(present_share, share, ratio_code, table=None, present_code=0):
    """How far the C2 change inferred between two ratio codes misses the step table, in parts of C1."""
    table = table or step_table()
    ratios = [(1 - value) / value for value in (present_share, share) if 0 < value < 1]
    if len(ratios) != 2:
        raise TrimError("C1/(C1+C2) must lie between 0 and 1")
    expected = (1 + table[ratio_code]) / (1 + table[present_code]) - 1
    return ratios[1] / ratios[0] - 1 - expected


def ratio_boundaries(ratio_code, table, present_code=0):
    """The present shares at which ratio_code gives way to a neighbouring code, as {neighbour: share}.

    Codes whose trimmed shares lie either side of one half tie where C2/C1 at the present code is
    1/sqrt(k1 k2), with k the factor that each code applies to C2.
    """
    base = 1 + table[switch_code(present_code) - 8]
    order = sorted(RATIO_CODES, key=lambda code: table[code])
    place = order.index(ratio_code)
    found = {}
    for neighbour in order[max(place - 1, 0):place + 2]:
        if neighbour != ratio_code:
            factor = (1 + table[ratio_code]) * (1 + table[neighbour]) / base**2
            found[neighbour] = 1 / (1 + 1 / math.sqrt(factor))
    return found


# DNL left beyond the best ratio code

def dnl_excess(share, ratio_code, table, present_code=0):
    """DNL that ratio_code leaves beyond the best ratio code, in LSB, for a part whose share is known at present_code."""
    dnl = [recursion_dnl(trimmed_share(share, code, table, present_code)) for code in RATIO_CODES]
    return dnl[ratio_code - RATIO_CODES[0]] - min(dnl)


def half_shares(table, present_code=0):
    """The present shares at which each ratio code trims C1/(C1+C2) to exactly one half."""
    base = 1 + table[switch_code(present_code) - 8]
    return [factor / (1 + factor) for factor in ((1 + table[code]) / base for code in RATIO_CODES)]


def dnl_excess_bound(share, sigma, ratio_code, table, present_code=0):
    """Largest dnl_excess over the shares within MARGIN_SIGMA sigma of share.

    The major carry sets the DNL of every code near one half, so each code's DNL falls linearly to zero
    where it trims to one half and rises beyond. The excess is therefore zero up to a boundary, grows
    past it and levels off only where a neighbour trims to one half. Its largest value lies at an end of
    the interval or at one of those shares, and the boundaries themselves are minima, so checking them
    would find nothing.
    """
    low = max(share - MARGIN_SIGMA * sigma, 1e-9)
    high = min(share + MARGIN_SIGMA * sigma, 1 - 1e-9)
    points = [low, high] + [point for point in half_shares(table, present_code) if low < point < high]
    return max(dnl_excess(point, ratio_code, table, present_code) for point in points)


# Reading noise and the read-again request

def pooled_noise(rows, means):
    """Standard deviation of one reading pooled over every (code, offset code) read, and its degrees of freedom."""
    squares, counts = 0.0, {}
    for code, offset, volts in rows:
        key = (int(code), int(offset))
        squares += (float(volts) - means[key]) ** 2
        counts[key] = counts.get(key, 0) + 1
    freedom = sum(count - 1 for count in counts.values())
    return (math.sqrt(squares / freedom) if freedom else math.nan), freedom


def share_sigma(gradient, counts, noise):
    return noise * math.sqrt(sum(slope**2 / counts[key] for key, slope in gradient.items()))


def readings_to_settle(gradient, counts, noise, share, ratio_code, table, ceiling=READINGS_CEILING):
    """Readings to add at each key so that every key used holds the same count, the fewest at which the
    DNL excess bound at this share falls to DNL_EXCESS_LIMIT.

    The count stops at the ceiling, so a part that needs more is never read without end.
    """
    total = 2
    while total < ceiling:
        spread = math.sqrt(sum(slope**2 / max(counts[key], total) for key, slope in gradient.items()))
        if dnl_excess_bound(share, noise * spread, ratio_code, table) <= DNL_EXCESS_LIMIT:
            break
        total += 1
    total = min(total, ceiling)
    return [(code, offset, total - counts[code, offset])
            for code, offset in sorted(gradient) if counts[code, offset] < total]


# Both trims

def solve(rows, table, ceiling=READINGS_CEILING):
    """Both trim codes, the residues they leave and the DNL that another ratio code could save, from
    (code, offset code, volts) rows taken at ratio code 0.

    With code 127 read as well, the ratio comes from the major carry.
    """
    rows = list(rows)
    means, counts = averages(rows)
    missing = [code for code, offset in NEEDED if (code, offset) not in means]
    if missing:
        raise TrimError(f"no reading of code {', '.join(map(str, missing))} at offset code 0")
    method = "carry" if CARRY in means else "d64"
    estimate = carry_share if method == "carry" else share_ratio
    share = estimate(*(means[key] for key in METHOD_KEYS[method]))
    ratio = ratio_code(share, 0, table)
    trimmed = trimmed_share(share, ratio, table)

    # Carry the small move of code 0 under the ratio trim into the offset code
    untrimmed_held, trimmed_held = outputs(share), outputs(trimmed)
    offsets = offset_trim(rows, trimmed_held[0] - untrimmed_held[0])

    # Floor the spread of the readings at the noise estimate
    noise, _ = pooled_noise(rows, means)
    floored = READING_NOISE if math.isnan(noise) else max(noise, READING_NOISE)
    gradient = share_gradient(means, share, method)
    sigma = share_sigma(gradient, counts, math.nan if math.isnan(noise) else floored)
    bound = math.nan if math.isnan(sigma) else dnl_excess_bound(share, sigma, ratio, table)

    # Ask for more readings where another code could do better by the limit, or nothing was read twice
    settled = bound <= DNL_EXCESS_LIMIT
    request = [] if settled else readings_to_settle(gradient, counts, floored, share, ratio, table, ceiling)

    used = sum(count for key, count in counts.items() if key in NEEDED or key == CARRY or key[0] == 0)
    return {
        "readings_averaged": used,
        "offset_step_mv": offsets["offset_step_mv"],
        "code0_untrimmed_lsb": offsets["code0_untrimmed_lsb"],
        "share_ratio": share,
        "offset_code": offsets["offset_code"],
        "ratio_code": ratio,
        "code0_residue_lsb": offsets["code0_residue_lsb"],
        "dnl_untrimmed_lsb": largest_dnl(untrimmed_held),
        "dnl_residue_lsb": largest_dnl(trimmed_held),
        "ratio_method": method,
        "share_sigma": sigma,
        "dnl_excess_bound_lsb": bound,
        "more_readings": request,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Inistep trim codes from tester readings at ratio code 0.",
        epilog=f"READINGS is a CSV file with the header {HEADER}, one reading a row in any order. "
               "It needs codes 0, 64 and 128 at offset code 0 and code 0 at one more offset code, "
               "and repeated readings are averaged. With code 127 at offset code 0 as well, the ratio "
               "comes from the major carry. The default flow is 40 readings: 8 each of codes 0, 64, 127 "
               f"and 128 at offset code 0 and of code 0 at offset code {MOVED_OFFSET}. "
               f"The exit status is 0 for a trimmed part, {FAILED} when the code-0 residue is beyond "
               f"{CODE0_LIMIT_LSB:g} LSB, {REFUSED} when the readings or the step table are refused, and "
               f"{READ_AGAIN} when no code was read twice or when, somewhere within {MARGIN_SIGMA:g} sigma of "
               f"the inferred C1/(C1+C2), another ratio code could leave more than {DNL_EXCESS_LIMIT:g} LSB less "
               f"DNL. Sigma takes the spread of the repeats, but never less than {READING_NOISE * 1e3:g} mV a "
               "reading. The more_readings lines then give the readings to add. "
               f"Status {REFUSED} wins over {FAILED}, and {FAILED} over {READ_AGAIN}.")
    parser.add_argument("readings", help="CSV file of tester readings")
    parser.add_argument("--steps", default=str(STEP_TABLE), help="ratio-trim step table (default: %(default)s)")
    parser.add_argument("--ceiling", type=int, default=READINGS_CEILING,
                        help="readings of a code beyond which no more are asked for (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        if args.ceiling < 2:
            raise TrimError(f"a ceiling of {args.ceiling} readings a code leaves no spread, so give 2 or more")
        table = load_step_table(args.steps)
        rows = read_readings(args.readings)
        result = solve(rows, table, args.ceiling)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return REFUSED

    for name, value in result.items():
        if name == "more_readings":
            for code, offset, count in value:
                print(f"{name} = {code},{offset},{count}")
        else:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # Report codes set at the end of their range
    step_lsb = result["offset_step_mv"] * 1e-3 / LSB
    if result["offset_code"] in (OFFSET_CODES[0], OFFSET_CODES[-1]) and abs(result["code0_residue_lsb"]) > step_lsb / 2:
        print(f"note: the offset lies beyond the trim range, so the end code {result['offset_code']} is set",
              file=sys.stderr)

    # Report a ratio code kept at the ceiling
    bound = result["dnl_excess_bound_lsb"]
    if not result["more_readings"] and not bound <= DNL_EXCESS_LIMIT:
        share, ratio = result["share_ratio"], result["ratio_code"]
        boundaries = ratio_boundaries(ratio, table)
        neighbour = min(boundaries, key=lambda code: abs(share - boundaries[code]))
        print(f"note: the readings reached the ceiling of {args.ceiling} a code, so ratio code {ratio} is kept, "
              f"although within {MARGIN_SIGMA:g} sigma another code could leave up to {bound:.3f} LSB less DNL, "
              f"most likely ratio code {neighbour} across the nearest boundary", file=sys.stderr)

    if abs(result["code0_residue_lsb"]) > CODE0_LIMIT_LSB:
        print(f"error: the code-0 residue of {result['code0_residue_lsb']:+.3f} LSB is beyond "
              f"{CODE0_LIMIT_LSB:g} LSB, so the part fails", file=sys.stderr)
        return FAILED
    if result["more_readings"]:
        if math.isnan(bound):
            reason = "no code was read twice, so the readings show no spread"
        else:
            reason = (f"within {MARGIN_SIGMA:g} sigma another code could leave up to {bound:.3f} LSB less DNL "
                      f"than ratio code {result['ratio_code']}")
        print(f"read again: {reason}. Add the readings that the more_readings lines give (code, offset code, "
              f"count), up to {args.ceiling} a code, and run the program on all of them", file=sys.stderr)
        return READ_AGAIN
    return 0


if __name__ == "__main__":
    sys.exit(main())
