"""Tests of the bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

NS = 1e-9


def pulses(time, spans, high=3.3, edge=0.2 * NS):
    """A logic waveform that is high within each (start, end), with linear edges."""
    values = np.zeros_like(time)
    for start, end in spans:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((end - time) / edge, 0, 1)
        values = np.maximum(values, high * np.minimum(rise, fall))
    return values


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Edges

def test_crossing_of_a_ramp_is_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.crossings(time, values, 0.5) == [pytest.approx(1.25)]
    assert measure.crossings(time, values, 0.5, "fall") == []
    assert measure.crossings(time, values[::-1], 1.5, "fall") == [pytest.approx(1.25)]


def test_union_of_phases():
    time = np.linspace(0, 100 * NS, 5001)
    first = pulses(time, [(10 * NS, 30 * NS)])
    second = pulses(time, [(25 * NS, 40 * NS), (60 * NS, 70 * NS)])
    spans = measure.high_intervals(time, [first, second], 1.65)
    assert len(spans) == 2
    assert spans[0][0] == pytest.approx(10.1 * NS, abs=0.02 * NS)
    assert spans[0][1] == pytest.approx(39.9 * NS, abs=0.02 * NS)
    assert spans[1][1] - spans[1][0] == pytest.approx(9.8 * NS, abs=0.02 * NS)


def test_latch_margin_picks_the_nearest_edge_in_either_order():
    spans = [(0.0, 5.0), (50.0, 95.0)]
    assert measure.latch_margin([10.0, 47.0], spans) == pytest.approx(3.0)
    assert measure.latch_margin([47.0, 10.0], spans) == pytest.approx(3.0)
    assert measure.latch_margin([8.0, 30.0], spans) == pytest.approx(3.0)


def test_latch_edge_inside_a_phase_is_negative():
    assert measure.latch_margin([52.0], [(50.0, 95.0)]) == pytest.approx(-2.0)


def test_latch_margin_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.latch_margin([], [(0.0, 1.0)])
    with pytest.raises(measure.MeasureError):
        measure.latch_margin([1.0], [])


# Errors in LSB

def test_ideal_outputs_of_the_specification():
    assert measure.ideal_output(85) == pytest.approx(0.7320, abs=1e-4)
    assert measure.ideal_output(170) == pytest.approx(1.0641, abs=1e-4)
    assert measure.LSB == pytest.approx(3.90625e-3)


def test_error_sign_and_scale():
    assert measure.error_lsb(measure.ideal_output(85) + 2 * 3.90625e-3, 85) == pytest.approx(2.0)
    assert measure.error_lsb(measure.ideal_output(170) - 0.5 * 3.90625e-3, 170) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        measure.error_lsb(0.5, 256)


def test_decode_is_msb_first():
    assert measure.decode([0, 1, 0, 1, 0, 1, 0, 1]) == 85
    assert measure.decode([1, 0, 0, 0, 0, 0, 0, 0]) == 128
    with pytest.raises(measure.MeasureError):
        measure.decode([1, 0])


# Whole conversions

PERIOD = 100 * NS


def conversion_table(codes, outputs, start=150 * NS):
    """A run in which conversion n starts at start + 900 ns * n and holds outputs[n] at its end."""
    end = start + 9 * PERIOD * len(codes) + 2 * PERIOD
    time = np.linspace(0, end, int(end / (0.1 * NS)) + 1)
    p2_spans, trkl_spans = [], []
    vout = np.full_like(time, 0.65)
    for index, volts in enumerate(outputs):
        first = start + 9 * PERIOD * index
        for cycle in range(9):
            p2_spans.append((first + cycle * PERIOD + 52 * NS, first + cycle * PERIOD + 98 * NS))
        trkl_spans.append((first + 8 * PERIOD + 2 * NS, first + 9 * PERIOD + 2 * NS))
        vout[time >= first + 8 * PERIOD + 60 * NS] = volts
    table = {"time": time, "v(vout)": vout, "v(xdut.p2)": pulses(time, p2_spans), "v(xdut.trkl)": pulses(time, trkl_spans)}
    for bit in range(8):
        spans = []
        for index, code in enumerate(codes):
            if code >> bit & 1:
                first = start + 9 * PERIOD * index
                spans.append((first - 450 * NS, first + 450 * NS))
        table[f"v(din{bit})"] = pulses(time, spans, high=1.2)
    return table


def test_conversions_are_decoded_and_judged():
    codes = [255, 85, 0, 170, 0]
    lsb = measure.LSB
    outputs = [measure.ideal_output(255), measure.ideal_output(85) + 1.5 * lsb, measure.ideal_output(0) + 0.2 * lsb,
               measure.ideal_output(170) - 0.7 * lsb, measure.ideal_output(0) + 0.9 * lsb]
    table = conversion_table(codes, outputs)
    found = measure.conversions(table, measure.CONV_NAMES, 3.3, 1.2, PERIOD)
    assert [code for _, code, _ in found] == codes
    figures = measure.conversion_figures(found, codes)
    assert figures["convert_error_lsb"] == pytest.approx(1.5, abs=1e-6)
    assert figures["code170_error_lsb"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["code0_history_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_worst_of_85_and_170_in_either_order():
    lsb = measure.LSB
    for first, second in ((0.4, -1.2), (-1.2, 0.4)):
        codes = [0, 85, 170]
        outputs = [0.4, measure.ideal_output(85) + first * lsb, measure.ideal_output(170) + second * lsb]
        found = measure.conversions(conversion_table(codes, outputs), measure.CONV_NAMES, 3.3, 1.2, PERIOD)
        assert measure.conversion_figures(found, codes)["convert_error_lsb"] == pytest.approx(1.2, abs=1e-6)


def test_wrong_code_sequence_fails():
    table = conversion_table([255, 85, 0], [1.39, 0.732, 0.4])
    found = measure.conversions(table, measure.CONV_NAMES, 3.3, 1.2, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.conversion_figures(found, [255, 170, 0])


def test_first_conversion_is_not_judged():
    table = conversion_table([85, 0], [0.9, 0.4])
    found = measure.conversions(table, measure.CONV_NAMES, 3.3, 1.2, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.conversion_figures(found, [85, 0])


# Timing margin

def margin_table(bit_edge_ns, trk_fall_ns):
    time = np.linspace(0, 400 * NS, 40001)
    phase1 = [(cycle * 100 * NS + 2 * NS, cycle * 100 * NS + 48 * NS) for cycle in range(4)]
    phase2 = [(cycle * 100 * NS + 52 * NS, cycle * 100 * NS + 98 * NS) for cycle in range(4)]
    table = {"time": time}
    for name in measure.CONV_NAMES["phase1"]:
        table[name] = pulses(time, phase1)
    for name in measure.CONV_NAMES["phase2"]:
        table[name] = pulses(time, phase2)
    table["v(xdut.xnov.bitl)"] = pulses(time, [(bit_edge_ns * NS, 390 * NS)], edge=0.01 * NS)
    table["v(xdut.xnov.rstl)"] = pulses(time, [(155 * NS, 256 * NS)], edge=0.01 * NS)
    table["v(xdut.trkl)"] = pulses(time, [(10 * NS, trk_fall_ns * NS)], edge=0.01 * NS)
    return table


def test_timing_margin_of_known_edges():
    # Phase 1 falls at 47.9 ns and P2 at 297.9 ns, at half the swing.
    margin = measure.timing_margin(margin_table(52, 303), measure.CONV_NAMES, 3.3)
    assert margin == pytest.approx(4.1 * NS, abs=0.02 * NS)
    margin = measure.timing_margin(margin_table(60, 300), measure.CONV_NAMES, 3.3)
    assert margin == pytest.approx(2.1 * NS, abs=0.02 * NS)


def test_latched_edge_inside_phase_one_is_caught():
    margin = measure.timing_margin(margin_table(20, 303), measure.CONV_NAMES, 3.3)
    assert margin < 0


# Settling

def settle_table(codes, residue_of, periods=(100 * NS, 200 * NS), start=300 * NS, reference_codes=None):
    """A fast section converting codes, then a reference one converting all but the first;
    OUT takes a new level in every phase, plus residue_of(section, conversion, cycle, phase)."""
    plan, first = [], start
    for section, period in enumerate(periods):
        for index, code in enumerate((reference_codes or codes[1:]) if section else codes):
            plan.append((section, index, code, first, period))
            first += 9 * period
    end = first + 50 * NS
    time = np.linspace(0, end, int(end / (0.05 * NS)) + 1)
    p1, p2, pr = [], [], []
    out = np.full_like(time, 0.9)
    din = {bit: [] for bit in range(8)}
    for section, index, code, begin, period in plan:
        half = period / 2
        for bit in range(8):
            if code >> bit & 1:
                din[bit].append((begin - 4 * period, begin + 4 * period))
        for cycle in range(9):
            cycle_start = begin + cycle * period
            p1.append((cycle_start + 2 * NS, cycle_start + half - 2 * NS))
            p2.append((cycle_start + half + 2 * NS, cycle_start + period - 2 * NS))
            if cycle == 0:
                pr.append(p1[-1])
            for phase, (span_start, span_end) in enumerate((p1[-1], p2[-1])):
                level = 0.5 + 0.05 * cycle + 0.02 * phase + 0.001 * code
                inside = (time >= span_start) & (time < span_end + half / 2)
                out[inside] = level + residue_of(section, index, cycle, phase)
    table = {"time": time, "v(xdut.out)": out, "v(xdut.pr)": pulses(time, pr),
             "v(xdut.p1e)": pulses(time, p1), "v(xdut.p2e)": pulses(time, p2)}
    for bit in range(8):
        table[f"v(din{bit})"] = pulses(time, din[bit], high=1.2)
    return table


CODES = [0, 255, 0, 170]


def judge(table):
    return measure.settle_figures(measure.residues(table, measure.SETTLE_NAMES, 3.3, 1.2, 100 * NS, 200 * NS))


def test_settling_residue_and_cycle_eight():
    lsb = measure.LSB

    def residue(section, index, cycle, phase):
        if section == 1:
            return 0.0
        if cycle == 8 and phase == 1:
            return 0.3 * lsb
        return 0.1 * lsb if phase == 1 else 0.0

    grouped = measure.residues(settle_table(CODES, residue), measure.SETTLE_NAMES, 3.3, 1.2, 100 * NS, 200 * NS)
    assert len(grouped) == 3
    figures = measure.settle_figures(grouped)
    assert figures["settle_error_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["cycle8_diff_mv"] == pytest.approx(0.2 * lsb * 1e3, abs=1e-6)


def test_settling_of_the_reference_counts_with_its_sign():
    lsb = measure.LSB
    table = settle_table(CODES, lambda section, index, cycle, phase: 0.45 * lsb if (section, index, cycle) == (1, 1, 3) else 0.0)
    figures = judge(table)
    assert figures["settle_error_lsb"] == pytest.approx(0.45, abs=1e-6)
    table = settle_table(CODES, lambda section, index, cycle, phase: -0.25 * lsb if (section, index, cycle, phase) == (0, 3, 8, 1) else 0.0)
    assert judge(table)["cycle8_diff_mv"] == pytest.approx(-0.25 * lsb * 1e3, abs=1e-6)


def test_first_conversion_of_the_run_is_skipped():
    lsb = measure.LSB
    table = settle_table(CODES, lambda section, index, *_: 2 * lsb if (section, index) == (0, 0) else 0.0)
    assert judge(table)["settle_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    table = settle_table(CODES, lambda section, index, *_: 2 * lsb if (section, index) == (1, 0) else 0.0)
    assert judge(table)["settle_error_lsb"] == pytest.approx(2.0, abs=1e-6)


def test_a_reference_that_repeats_the_first_conversion_fails():
    table = settle_table(CODES, lambda *_: 0.0, reference_codes=CODES)
    with pytest.raises(measure.MeasureError, match="conversions after the first"):
        judge(table)


def test_unlike_sections_fail():
    table = settle_table(CODES, lambda *_: 0.0, reference_codes=[255, 170, 0])
    with pytest.raises(measure.MeasureError, match="lines up"):
        judge(table)


def test_a_missing_phase_fails():
    table = settle_table(CODES, lambda *_: 0.0)
    table["v(xdut.p2e)"] = np.where((table["time"] > 1000 * NS) & (table["time"] < 1100 * NS), 0.0, table["v(xdut.p2e)"])
    with pytest.raises(measure.MeasureError):
        judge(table)


# Bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.0, 1.0])})
    assert measure.read_table(path, ["v(a)"])["v(a)"][1] == 1.0
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(b)"])


def test_command_line_fails_on_a_broken_run(tmp_path, capsys):
    (tmp_path / "conv.dat").write_text("time v(vout)\n0 nan\n1 0\n")
    assert measure.main(["conv", str(tmp_path), "--codes", "85", "--vdd", "3.3", "--dvdd", "1.2"]) == 1
    assert "error:" in capsys.readouterr().err


def test_command_line_prints_figures(tmp_path, capsys):
    codes = [255, 85, 0, 170, 0]
    outputs = [1.39, measure.ideal_output(85) + 0.5 * measure.LSB, 0.4, measure.ideal_output(170), 0.4]
    table = conversion_table(codes, outputs)
    margins = margin_table(52, 303)
    for name in ("v(xdut.p1e)", "v(xdut.p1h)", "v(xdut.p1l)", "v(xdut.pr)", "v(xdut.p2e)", "v(xdut.xnov.bitl)", "v(xdut.xnov.rstl)"):
        table[name] = np.interp(table["time"], margins["time"], margins[name])
    write_table(tmp_path / "conv.dat", {name: values[::10] for name, values in table.items()})
    assert measure.main(["conv", str(tmp_path), "--codes", "255,85,0,170,0", "--vdd", "3.3", "--dvdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "convert_error_lsb = 0.5" in printed
    assert "timing_margin_ns" in printed


# Phase timing

def edges(pairs):
    """Spans for pulses() from (rise, fall) crossings at half the swing, in ns."""
    return [((rise - 0.1) * NS, (fall + 0.1) * NS) for rise, fall in pairs]


def timing_plan():
    """(rise, fall) crossings in ns of the phases, latches and level-shifter inputs of a clean run."""
    return {
        "v(p2e)": [[-10, 51], [106, 151], [206, 251], [306, 351]],
        "v(p2)": [[-10, 53], [106.5, 153], [206.5, 253], [306.5, 353]],
        "v(p1e)": [[55.5, 101], [155.5, 201], [255.5, 301], [355.5, 410]],
        "v(pr)": [[155.5, 201]],
        "v(p1l)": [[56, 102.5], [156, 202.5], [256, 302.5]],
        "v(p1h)": [[356, 410]],
        "v(xth.en)": [[106.6, 153.2]],
        "v(xnov.bitl)": [[105.2, 205.1], [305.3, 410]],
        "v(xnov.rstl)": [[105.4, 205.9]],
        "v(trkl)": [[55.8, 155.7]],
        "v(clkin)": [[50, 100], [150, 200], [250, 300], [350, 410]],
        "v(bitin)": [[100.5, 200.5], [300.5, 410]],
        "v(rstin)": [[100.5, 200.5]],
        "v(trkin)": [[50.5, 150.5]],
    }


def timing_table(plan, skews=None, delays=None, pedestals=None):
    """A run of plan, with each complement answering its enable after skews[enable] ns (0.1 unless given),
    each level-shifter output following after delays[input] = (rise, fall) ns ((0.5, 0.8) unless given),
    and VOUT held pedestals[hold] volts above OUT 5 ns after each hold in ns ({153: 1.5e-3} unless given)."""
    names = measure.TIMING_NAMES
    time = np.linspace(0, 400 * NS, 40001)
    table = {"time": time}
    for name, pairs in plan.items():
        table[name] = pulses(time, edges(pairs), high=1.2 if name in names["shifter_inputs"] else 3.3)

    # answer each enable
    for enable, complement in zip(names["enables"], names["complements"]):
        skew = (skews or {}).get(enable, 0.1)
        table[complement] = 3.3 - pulses(time, edges([(rise + skew, fall + skew) for rise, fall in plan[enable]]))

    # shift the levels
    for low_side, high_side in zip(names["shifter_inputs"], names["shifter_outputs"]):
        rise_delay, fall_delay = (delays or {}).get(low_side, (0.5, 0.8))
        shifted = [(rise + rise_delay, fall + fall_delay) for rise, fall in plan[low_side]]
        table[high_side] = pulses(time, edges(shifted))

    # hold OUT, then let VOUT droop by 0.1 mV/ns
    table["v(out)"] = 0.5 + 2e6 * time
    table["v(vout)"] = table["v(out)"].copy()
    for hold, pedestal in sorted((pedestals or {153: 1.5e-3}).items()):
        after = time >= hold * NS
        table["v(vout)"][after] = 0.5 + 2e6 * hold * NS + pedestal + 1e5 * (time[after] - (hold + 5) * NS)
    return table


def timing_of(plan, **changes):
    return measure.timing_figures(timing_table(plan, **changes), measure.TIMING_NAMES, 3.3, 1.2)


def test_figures_of_a_clean_run():
    figures = timing_of(timing_plan())
    assert figures["missing_edges"] == 0
    assert figures["gap_min_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["gap_max_ns"] == pytest.approx(5.5, abs=1e-3)
    assert figures["early_min_ns"] == pytest.approx(1.5, abs=1e-3)
    assert figures["phase_min_ns"] == pytest.approx(45.0, abs=1e-3)
    assert figures["skew_max_ns"] == pytest.approx(0.1, abs=1e-3)
    assert figures["ls_delay_max_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["latch_margin_ns"] == pytest.approx(2.6, abs=1e-3)
    assert figures["hold_error_mv"] == pytest.approx(1.5, abs=1e-3)


def test_handover_edges_and_gaps():
    table = timing_table(timing_plan())
    names = measure.TIMING_NAMES
    forward = measure.handovers(table, names["phase1"], names["phase2"], 1.65)
    backward = measure.handovers(table, names["phase2"], names["phase1"], 1.65)
    assert len(forward) == 3 and len(backward) == 4
    falls, rises = forward[1]
    assert sorted(falls) == ["v(p1e)", "v(p1l)", "v(pr)"]
    assert falls["v(p1l)"] == pytest.approx(202.5 * NS, abs=1e-3 * NS)
    assert rises["v(p2)"] == pytest.approx(206.5 * NS, abs=1e-3 * NS)
    shortest, longest = measure.gap_range(falls, rises)
    assert shortest == pytest.approx(3.5 * NS, abs=1e-3 * NS)
    assert longest == pytest.approx(5.5 * NS, abs=1e-3 * NS)
    falls, rises = backward[3]
    assert sorted(rises) == ["v(p1e)", "v(p1h)"]
    assert measure.gap_range(falls, rises)[0] == pytest.approx(2.5 * NS, abs=1e-3 * NS)


@pytest.mark.parametrize("signal, cycle, side, moved, figure, expected", [
    ("v(p1e)", 0, 0, 54.3, "gap_min_ns", 1.3),
    ("v(p1e)", 3, 0, 354.6, "gap_min_ns", 1.6),
    ("v(p2e)", 1, 0, 104.1, "gap_min_ns", 1.6),
    ("v(p2)", 3, 0, 303.8, "gap_min_ns", 1.3),
    ("v(p1l)", 0, 0, 57.2, "gap_max_ns", 6.2),
    ("v(p2)", 3, 0, 307.9, "gap_max_ns", 6.9),
    ("v(p2e)", 2, 0, 202.0, "gap_min_ns", -0.5),
])
def test_gaps_take_the_worst_handover(signal, cycle, side, moved, figure, expected):
    plan = timing_plan()
    plan[signal][cycle][side] = moved
    assert timing_of(plan)[figure] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("signal, cycle, moved, expected", [
    ("v(p1l)", 0, 101.7, 0.7),
    ("v(p1l)", 2, 302.1, 1.1),
    ("v(p2)", 0, 52.2, 1.2),
    ("v(p2)", 2, 251.9, 0.9),
    ("v(p1l)", 1, 200.6, -0.4),
])
def test_early_leads_of_both_phases(signal, cycle, moved, expected):
    plan = timing_plan()
    plan[signal][cycle][1] = moved
    assert timing_of(plan)["early_min_ns"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("early, main, expected", [
    ({"v(p1e)": 1.0, "v(pr)": 1.4}, {"v(p1l)": 2.2}, 0.8),
    ({"v(p1e)": 1.4, "v(pr)": 1.0}, {"v(p1h)": 3.0, "v(p1l)": 2.2}, 0.8),
    ({"v(p1e)": 1.0}, {"v(p1h)": 2.2, "v(p1l)": 3.0}, 1.2),
])
def test_early_lead_runs_from_the_last_early_fall_to_the_first_main_fall(early, main, expected):
    names = measure.TIMING_NAMES
    assert measure.early_lead({**early, **main}, names["early1"], names["main1"]) == pytest.approx(expected)
    with pytest.raises(measure.MeasureError):
        measure.early_lead(early, names["early1"], names["main1"])


def test_dropout_inside_a_phase_is_not_a_handover():
    plan = timing_plan()
    plan["v(p1e)"][1:2] = [[155.5, 180], [181, 201]]
    plan["v(p2)"][2:3] = [[206.5, 220], [221, 253]]
    figures = timing_of(plan)
    assert figures["gap_min_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["gap_max_ns"] == pytest.approx(5.5, abs=1e-3)
    assert figures["phase_min_ns"] == pytest.approx(13.5, abs=1e-3)


def test_shortest_phase_in_either_order():
    plan = timing_plan()
    plan["v(pr)"][0][1] = 190
    plan["v(p2)"][2][1] = 245
    assert timing_of(plan)["phase_min_ns"] == pytest.approx(34.5, abs=1e-3)
    plan["v(p2)"][2][1] = 236
    assert timing_of(plan)["phase_min_ns"] == pytest.approx(29.5, abs=1e-3)


def test_skew_is_the_largest_magnitude():
    plan = timing_plan()
    assert timing_of(plan, skews={"v(p1e)": -0.3, "v(xth.en)": 0.2})["skew_max_ns"] == pytest.approx(0.3, abs=1e-3)
    assert timing_of(plan, skews={"v(p1e)": 0.2, "v(xth.en)": -0.35})["skew_max_ns"] == pytest.approx(0.35, abs=1e-3)
    skews = measure.pair_skews(timing_table(plan, skews={"v(p2)": -0.25}), "v(p2)", "v(p2b)", 1.65)
    assert skews == [pytest.approx(-0.25 * NS, abs=1e-3 * NS)] * 7


def test_level_shifter_delays_of_both_edges():
    table = timing_table(timing_plan(), delays={"v(trkin)": (0.4, 1.1)})
    delays = measure.shifter_delays(table, "v(trkin)", "v(trkhv)", 0.6, 1.65)
    assert delays == [pytest.approx(0.4 * NS, abs=1e-3 * NS), pytest.approx(1.1 * NS, abs=1e-3 * NS)]
    figures = timing_of(timing_plan(), delays={"v(clkin)": (1.3, 0.6), "v(rstin)": (0.5, 0.9)})
    assert figures["ls_delay_max_ns"] == pytest.approx(1.3, abs=1e-3)
    figures = timing_of(timing_plan(), delays={"v(clkin)": (0.6, 0.9), "v(rstin)": (0.5, 1.2)})
    assert figures["ls_delay_max_ns"] == pytest.approx(1.2, abs=1e-3)


def test_latch_margin_of_the_phase_bench():
    plan = timing_plan()
    plan["v(trkl)"][0][1] = 154.1
    assert timing_of(plan)["latch_margin_ns"] == pytest.approx(1.1, abs=1e-3)
    plan["v(xnov.bitl)"][0][0] = 101.5
    assert timing_of(plan)["latch_margin_ns"] == pytest.approx(-1.0, abs=1e-3)


def test_hold_error_keeps_its_sign():
    assert timing_of(timing_plan(), pedestals={153: -2.5e-3})["hold_error_mv"] == pytest.approx(-2.5, abs=1e-3)


@pytest.mark.parametrize("pedestals, expected", [
    ({153: 1.0e-3, 253: -2.0e-3}, -2.0),
    ({153: -2.0e-3, 253: 1.0e-3}, -2.0),
    ({153: 2.0e-3, 253: -1.0e-3}, 2.0),
])
def test_hold_error_of_the_worst_hold(pedestals, expected):
    plan = timing_plan()
    plan["v(trkl)"] = [[55.8, 255.7]]
    assert timing_of(plan, pedestals=pedestals)["hold_error_mv"] == pytest.approx(expected, abs=1e-3)


def test_missing_phase_two_fails():
    plan = timing_plan()
    del plan["v(p2)"][2]
    with pytest.raises(measure.MeasureError, match="v\\(p2\\)"):
        timing_of(plan)


def test_skipped_phase_fails():
    plan = timing_plan()
    del plan["v(p2)"][2]
    del plan["v(p2e)"][2]
    with pytest.raises(measure.MeasureError, match="rose after"):
        timing_of(plan)


def test_missing_early_phase_one_fails():
    plan = timing_plan()
    plan["v(p1e)"][2] = [255.5, 302.5]
    del plan["v(p1e)"][3]
    del plan["v(p1h)"][0]
    with pytest.raises(measure.MeasureError):
        timing_of(plan)


def test_missing_complement_or_shifter_edge_fails():
    table = timing_table(timing_plan())
    table["v(p1lb)"] = np.full_like(table["time"], 3.3)
    with pytest.raises(measure.MeasureError, match="v\\(p1lb\\)"):
        measure.timing_figures(table, measure.TIMING_NAMES, 3.3, 1.2)
    table = timing_table(timing_plan())
    table["v(bithv)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="v\\(bithv\\)"):
        measure.timing_figures(table, measure.TIMING_NAMES, 3.3, 1.2)


def test_run_without_a_hold_fails():
    plan = timing_plan()
    plan["v(trkl)"] = [[55.8, 150]]
    with pytest.raises(measure.MeasureError, match="never held"):
        timing_of(plan)


def test_timing_command_line(tmp_path, capsys):
    table = timing_table(timing_plan())
    write_table(tmp_path / "timing.dat", table)
    assert measure.main(["timing", str(tmp_path), "--vdd", "3.3", "--dvdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "gap_min_ns = 2.5\n" in printed
    assert "ls_delay_max_ns = 0.8\n" in printed

    # drop a column
    del table["v(xth.enb)"]
    write_table(tmp_path / "timing.dat", table)
    assert measure.main(["timing", str(tmp_path), "--vdd", "3.3", "--dvdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "error:" in captured.err and "v(xth.enb)" in captured.err
    assert captured.out == ""
    assert measure.main(["timing", str(tmp_path / "absent"), "--vdd", "3.3", "--dvdd", "1.2"]) == 1


# Ratio-trim bits

def phase_ends(share, offset, references, start=0.9):
    """Phase ends of an ideal charge share from start, one for each reference."""
    ends = [start]
    for reference in references:
        ends.append(share * reference + (1 - share) * ends[-1] + offset)
    return ends


def test_share_fit_recovers_a_known_share_and_offset():
    share, offset, spread = measure.share_fit(phase_ends(0.5017, -2.1e-3, [1.4, 0.4, 1.4]), [1.4, 0.4, 1.4])
    assert share == pytest.approx(0.5017, abs=1e-12)
    assert offset == pytest.approx(-2.1e-3, abs=1e-12)
    assert spread == pytest.approx(0, abs=1e-12)


def test_share_fit_of_two_shares_is_exact_and_has_no_residual():
    share, offset, spread = measure.share_fit(phase_ends(0.4983, 1.5e-3, [1.4, 0.4]), [1.4, 0.4])
    assert (share, offset) == pytest.approx((0.4983, 1.5e-3), abs=1e-12)
    assert spread is None


def test_share_fit_reports_the_residual_of_a_disturbed_end():
    ends = phase_ends(0.5, 0.0, [1.4, 0.4, 1.4, 0.4])
    ends[2] += 10e-6
    assert measure.share_fit(ends, [1.4, 0.4, 1.4, 0.4])[2] > 1e-6


@pytest.mark.parametrize("ends, references", [
    ([0.9, 1.15], [1.4]),
    ([0.9, 1.15, 0.775], [1.4, 0.4, 1.4]),
    ([0.9, 1.15, 1.275], [1.4, 1.4]),
])
def test_share_fit_refuses_too_few_shares_or_one_reference(ends, references):
    with pytest.raises(measure.MeasureError):
        measure.share_fit(ends, references)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_share_fit_refuses_a_value_that_is_not_finite(bad):
    ends = phase_ends(0.5, 0.0, [1.4, 0.4, 1.4])
    ends[1] = bad
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.share_fit(ends, [1.4, 0.4, 1.4])


def group(share, code, references=(1.4, 0.4, 1.4), offset=0.0):
    """Readings of one reset cycle and its share cycles at one switch code."""
    ends = phase_ends(share, offset, references)
    return [(True, 0.4, code, ends[0])] + [(False, reference, code, end)
                                            for reference, end in zip(references, ends[1:])]


def test_bit_shares_fit_each_reset_cycle_in_run_order():
    readings = group(0.5, 8) + group(0.502, 1, offset=-1e-3) + group(0.5, 8)
    found = measure.bit_shares(readings)
    assert [code for code, *_ in found] == [8, 1, 8]
    assert [share for _, share, _, _ in found] == pytest.approx([0.5, 0.502, 0.5], abs=1e-12)
    assert found[1][2] == pytest.approx(-1e-3, abs=1e-12)


def test_bit_shares_refuse_a_code_that_moves_outside_a_reset_cycle():
    readings = group(0.5, 8)
    readings[2] = (False, readings[2][1], 1, readings[2][3])
    with pytest.raises(measure.MeasureError, match="outside a reset cycle"):
        measure.bit_shares(readings)


def test_bit_shares_refuse_a_run_that_does_not_begin_with_a_reset():
    with pytest.raises(measure.MeasureError, match="not a reset cycle"):
        measure.bit_shares(group(0.5, 8)[1:])


STEPS = {8: -0.000840, 1: -0.007781, 2: -0.006726, 4: -0.004792}


def test_c2_changes_against_the_mean_base():
    # C2/C1 is 1.001 and 0.999 at the two base readings and 0.994 at code 0001
    shares = [(8, 1 / 2.001), (1, 1 / 1.994), (8, 1 / 1.999)]
    changes = measure.c2_changes(shares, STEPS, 8)
    assert [code for code, _, _ in changes] == [8, 1, 8]
    assert [measured for _, measured, _ in changes] == pytest.approx([0.001, -0.006, -0.001], abs=1e-12)
    assert [table for _, _, table in changes] == pytest.approx([0, -0.006941, 0], abs=1e-12)


def test_c2_changes_refuse_a_code_missing_from_the_table():
    with pytest.raises(measure.MeasureError, match="0011"):
        measure.c2_changes([(8, 0.5), (3, 0.501)], STEPS, 8)
    with pytest.raises(measure.MeasureError, match="1000"):
        measure.c2_changes([(8, 0.5), (1, 0.501)], {1: -0.007781}, 8)


def test_c2_changes_refuse_a_run_without_the_base_code():
    with pytest.raises(measure.MeasureError, match="was not read"):
        measure.c2_changes([(1, 0.501)], STEPS, 8)


def test_ratio_bit_figures_of_known_changes():
    changes = [(8, 0.0001, 0.0), (1, -0.0069, -0.006941), (2, -0.0060, -0.005886), (8, -0.0001, 0.0)]
    figures = measure.ratio_bit_figures(changes, 8)
    assert figures["ratio_bit_error_pct"] == pytest.approx(0.0114, abs=1e-9)
    assert figures["base_repeat_pct"] == pytest.approx(0.02, abs=1e-9)


def test_ratio_bit_figures_refuse_an_empty_or_broken_run():
    with pytest.raises(measure.MeasureError):
        measure.ratio_bit_figures([], 8)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.ratio_bit_figures([(8, 0.0, 0.0), (1, float("nan"), -0.006941)], 8)
