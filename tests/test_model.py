"""Tests of the model's parameter extraction, linearity and Icarus runs"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import caparray_bench  # noqa: E402
import dac  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
IDEAL = ROOT / "model" / "ideal.params"
NS = 1e-9


def ideal_volts(code):
    return 0.4 + code / 256


def held_outputs(share):
    """Outputs of the ideal recursion at every code."""
    return caparray_bench.outputs(share)


def carry_dnl(share):
    """DNL of the step from code 127 to 128, from the bit weights."""
    others = sum(share * (1 - share) ** power for power in range(1, 8))
    mean = (1 - (1 - share) ** 8) / 255
    return (share - others) / mean - 1


# Linearity

def test_ideal_staircase_is_linear():
    inl, dnl = model_blocks.linearity([ideal_volts(code) for code in range(256)])
    assert model_blocks.worst(inl) < 1e-9
    assert model_blocks.worst(dnl) < 1e-9
    assert dnl[0] is None


def test_ratio_error_moves_the_major_carry():
    share = 1.004 / 2.004
    inl, dnl = model_blocks.linearity(held_outputs(share))
    print(f"DNL at the major carry: {dnl[128]:.4f} LSB")
    assert dnl[128] == pytest.approx(carry_dnl(share), rel=1e-6)
    assert model_blocks.worst(dnl) == pytest.approx(caparray_bench.dnl_lsb(share), rel=1e-9)
    assert inl[0] == pytest.approx(0, abs=1e-12) and inl[255] == pytest.approx(0, abs=1e-12)
    assert inl[128] - inl[127] == pytest.approx(dnl[128], rel=1e-9)


def test_gain_error_leaves_endpoint_linearity():
    inl, dnl = model_blocks.linearity([0.41 + 0.997 * code / 256 for code in range(256)])
    assert model_blocks.worst(inl) < 1e-9 and model_blocks.worst(dnl) < 1e-9


def test_one_wide_step_gives_its_dnl():
    volts = [ideal_volts(code) + (0.5 / 256 if code >= 100 else 0) for code in range(256)]
    _, dnl = model_blocks.linearity(volts)
    mean = (volts[-1] - volts[0]) / 255
    assert dnl[100] == pytest.approx((1.5 / 256) / mean - 1, rel=1e-9)
    assert dnl[100] > 0.45


@pytest.mark.parametrize("values", [[0.1, -0.3, None, 0.2], [None, -0.1, 0.3, -0.2]])
def test_worst_takes_the_largest_magnitude_in_any_order(values):
    assert model_blocks.worst(values) == pytest.approx(0.3)


@pytest.mark.parametrize("volts", [[0.4, 0.5], [0.4, float("nan"), 0.6], [1.4, 0.9, 0.4]])
def test_linearity_refuses_bad_outputs(volts):
    with pytest.raises(measure.MeasureError):
        model_blocks.linearity(volts)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        model_blocks.worst([None])


# Parameter files

def sample_params():
    params = model_blocks.read_params(IDEAL)
    params["share"] = [0.5 + 0.0001 * index for index in range(16)]
    params["vos"] = [-4e-3 + 1.1e-3 * index for index in range(32)]
    params["cb"] = 0.064
    params["q"] = 1.25e-4
    return params


def test_parameters_survive_a_round_trip(tmp_path):
    params = sample_params()
    model_blocks.write_params(tmp_path / "model.params", params)
    read = model_blocks.read_params(tmp_path / "model.params")
    assert read.pop("share") == pytest.approx(params.pop("share"), rel=1e-12)
    assert read.pop("vos") == pytest.approx(params.pop("vos"), rel=1e-12)
    assert read == pytest.approx(params, rel=1e-12)


def test_ideal_parameters_list_every_name_once():
    params = model_blocks.read_params(IDEAL)
    assert set(params) == set(model_blocks.PARAMETERS)
    assert params["share"] == [0.5] * 16
    assert params["vos"] == [0.0] * 32
    assert len(IDEAL.read_text().splitlines()) == 63


@pytest.mark.parametrize("case", ["garbled.params", "repeated.params", "short.params", "vos_index.params",
                                  "missing.params"])
def test_bad_parameter_files_fail(case):
    with pytest.raises(dac.BenchError):
        model_blocks.read_params(CASES / case)


def test_writing_refuses_missing_or_unknown_parameters(tmp_path):
    params = sample_params()
    del params["r8"]
    with pytest.raises(dac.BenchError):
        model_blocks.write_params(tmp_path / "model.params", params)
    params = sample_params()
    params["vos"] = params["vos"][:31]
    with pytest.raises(dac.BenchError):
        model_blocks.write_params(tmp_path / "model.params", params)
    params = {**sample_params(), "extra": 1.0}
    with pytest.raises(dac.BenchError):
        model_blocks.write_params(tmp_path / "model.params", params)


# Printed figures and the trim program's answer

def test_printed_figures_are_read_once():
    assert model_blocks.printed("vq = 8.956e-01\ngain = 5.1e+03\n", ["vq", "gain"]) == {"vq": 0.8956, "gain": 5100.0}
    for text in ("vq = 1\nvq = 2\n", "gain = 1\n", "vq = nan\n", "vq = fast\n"):
        with pytest.raises(dac.BenchError):
            model_blocks.printed(text, ["vq"])


def test_offset_table_runs_from_code_minus_16_to_15():
    # the OTA deck counts its loops by the code's 5-bit pattern: 0 to 15, then -16 to -1
    printed = {k: float(k) for k in range(32)}
    table = model_blocks.offset_table(printed)
    assert table[0] == 16.0 and table[15] == 31.0
    assert table[16] == 0.0 and table[31] == 15.0
    assert model_blocks.offset_table({k: float(31 - k) for k in range(32)})[16] == 31.0


def staircase(steps):
    """Offsets from code -16 to 15 that start at -20 mV and rise by the given steps."""
    return list(-20e-3 + np.concatenate([[0], np.cumsum(steps)]))


@pytest.mark.parametrize("sign", [1, -1])
def test_even_offset_steps_have_no_error(sign):
    error, smallest, largest = model_blocks.offset_steps(staircase([sign * 1e-3] * 31))
    print(f"even steps, sign {sign}: error {error:.3g}, steps {smallest * 1e3:.6f} to {largest * 1e3:.6f} mV")
    assert error == pytest.approx(0, abs=1e-9)
    assert smallest == pytest.approx(1e-3) and largest == pytest.approx(1e-3)


def test_a_missing_step_is_one_mean_step_off():
    steps = [1e-3] * 31
    steps[15] = 0
    error, smallest, largest = model_blocks.offset_steps(staircase(steps))
    print(f"step from -1 to 0 missing: error {error:.6f}")
    assert error == pytest.approx(1, rel=1e-9)
    assert smallest == pytest.approx(0, abs=1e-12) and largest == pytest.approx(1e-3)


def test_a_backward_step_counts_against_the_mean_direction():
    # the mean step is 29/31 mV, and the step back is 1 mV the wrong way
    steps = [-1e-3] * 31
    steps[7] = 1e-3
    error, smallest, largest = model_blocks.offset_steps(staircase(steps))
    print(f"one step backwards on a falling table: error {error:.6f}, smallest {smallest * 1e3:.6f} mV")
    assert error == pytest.approx(60 / 29, rel=1e-9)
    assert smallest == pytest.approx(-1e-3) and largest == pytest.approx(1e-3)


@pytest.mark.parametrize("table", [
    staircase([1e-3] * 30),
    staircase([1e-3] * 32),
    [],
    staircase([1e-3] * 15 + [math.nan] + [1e-3] * 15),
    staircase([1e-3] * 30 + [math.inf]),
    [None] * 32,
    ["1m"] * 32,
    [5e-3] * 32,
])
def test_offset_steps_refuse_a_bad_table(table):
    with pytest.raises(dac.BenchError) as refused:
        model_blocks.offset_steps(table)
    print(f"refused: {refused.value}")


def test_readings_must_answer_the_conversions(tmp_path):
    path = tmp_path / "readings"
    path.write_text("170 0 0 1.0640625\n85 0 0 0.73203125\n")
    assert model_blocks.read_readings(path, [(170, 0, 0), (85, 0, 0)]) == [1.0640625, 0.73203125]
    for asked in ([(170, 0, 0)], [(85, 0, 0), (170, 0, 0)], [(170, 0, 0), (85, 1, 0)]):
        with pytest.raises(dac.BenchError):
            model_blocks.read_readings(path, asked)
    with pytest.raises(dac.BenchError):
        model_blocks.read_readings(tmp_path / "none", [(0, 0, 0)])


# Waveform measurements on signals with known answers

def exponential_table(ends, starts, targets, residue, held_residue, tau, period=100 * NS):
    """OUT settling in each phase 2 from the previous end to its target, with one slow mode of time constant tau."""
    time = np.arange(0, ends[-1] + 20 * NS, 0.05 * NS)
    out = np.full(len(time), targets[0])
    previous = targets[0]
    for cycle in range(1, len(ends)):
        start, end, target = starts[cycle], ends[cycle], targets[cycle]
        nominal = ends[cycle - 1] + period if cycle == len(ends) - 1 else end
        fraction = held_residue if cycle == len(ends) - 1 else residue
        amplitude = fraction * math.exp((nominal - NS - start) / tau)
        phase = time >= start
        out[phase] = target + (previous - target) * amplitude * np.exp(-(time[phase] - start) / tau)
        previous = float(np.interp(end - NS, time, out))
    return {"time": time, model_blocks.CORE_NAMES["out"]: out}


def test_settling_reads_the_residues_and_the_tail():
    starts = [50 * NS + 100 * NS * cycle for cycle in range(9)]
    ends = [95 * NS + 100 * NS * cycle for cycle in range(8)] + [895 * NS + 200 * NS]
    targets = [0.65, 0.52, 0.96, 0.68, 1.04, 0.72, 1.06, 0.73, 1.065]
    table = exponential_table(ends, starts, targets, residue=3e-4, held_residue=-6e-4, tau=15 * NS)
    found = model_blocks.settling(table, ([0.0] * 9, ends))
    assert found["tau"] == pytest.approx(15 * NS, rel=1e-3)
    assert found["r8"] == pytest.approx(-6e-4, rel=1e-3)
    assert found["r"] == pytest.approx(3e-4, rel=1e-3)


def shares(params, code, q, residue, start=0.4):
    """Phase-2 ends of a conversion that follows the model's recursion: residue in cycles 1 to 7, settled in 8."""
    ends = [start]
    for cycle in range(1, 9):
        settled = model_blocks.settled_share(params, params["share"][8], model_blocks.reference(code, cycle),
                                             ends[-1], params["vos"][16], q)
        ends.append(settled - (0.0 if cycle == 8 else residue) * (settled - ends[-1]))
    return ends


def test_share_steps_recover_the_step_of_every_share():
    params = sample_params()
    params.update(gain=5000.0, vq=0.896, b1=1.1, b2=0.9, r=3e-4)
    params["share"][8] = 0.4998
    ends = shares(params, 213, 0.4e-3, 3e-4)
    assert model_blocks.share_steps(ends, 213, params) == pytest.approx([0.4e-3] * 8, abs=1e-9)
    # each term on its own: twice the step, or the offset of plate B left out, reads as a wrong step
    assert model_blocks.share_steps(shares(params, 213, 0.8e-3, 3e-4), 213, params) == \
        pytest.approx([0.8e-3] * 8, abs=1e-9)
    moved = model_blocks.share_steps(ends, 213, {**params, "cb": 0.0})
    assert moved == pytest.approx([0.4e-3 + 0.064 * params["vos"][16]] * 8, abs=1e-9)


def test_phase1_offset_reads_x_at_the_balanced_output():
    phase1 = [100 * NS * cycle + 45 * NS for cycle in range(9)]
    time = np.arange(0, 1000 * NS, 0.1 * NS)
    out = np.full(len(time), 0.9)
    x = np.full(len(time), 0.9)
    for cycle in range(1, 9):
        inside = (time > phase1[cycle] - 20 * NS) & (time < phase1[cycle] + 5 * NS)
        level = 0.4 + 0.12 * cycle
        out[inside] = level
        x[inside] = 0.9 - 4.38e-3 - (level - 0.8956) / 5000
    table = {"time": time, model_blocks.CORE_NAMES["out"]: out, model_blocks.CORE_NAMES["x"]: x}
    offset, slope = model_blocks.phase1_offset(table, (phase1, []), 0.8956)
    assert offset == pytest.approx(-4.38e-3, abs=1e-9)
    assert slope == pytest.approx(-1 / 5000, rel=1e-6)
    flat = {**table, model_blocks.CORE_NAMES["out"]: np.full(len(time), 0.9)}
    with pytest.raises(measure.MeasureError):
        model_blocks.phase1_offset(flat, (phase1, []), 0.8956)


def test_settled_share_of_the_ideal_parameters_averages_its_inputs():
    params = model_blocks.read_params(IDEAL)
    assert model_blocks.settled_share(params, 0.5, 1.4, 0.4, 0.0, 0.0) == pytest.approx(0.9, abs=1e-9)
    assert model_blocks.settled_share(params, 0.5, 1.4, 0.4, 2e-3, 1e-4) == pytest.approx(0.9011, abs=1e-9)


def test_reference_follows_the_bits_least_significant_first():
    assert [model_blocks.reference(170, cycle) for cycle in range(1, 9)] == [0.4, 1.4] * 4
    assert model_blocks.reference(1, 1) == 1.4 and model_blocks.reference(1, 8) == 0.4


def test_hold_steps_read_vout_against_the_end_of_phase_2():
    time = np.arange(0, 300 * NS, 0.1 * NS)
    p2 = np.zeros(len(time))
    p2e = np.zeros(len(time))
    out = np.zeros(len(time))
    vout = np.zeros(len(time))
    for index, (level, pedestal) in enumerate([(0.5, 2e-3), (1.2, 1e-3)]):
        start = 100 * NS * index + 50 * NS
        p2e[(time > start) & (time < start + 45 * NS)] = 3.3
        p2[(time > start) & (time < start + 47 * NS)] = 3.3
        out[time > start] = level
        vout[time > start + 47 * NS] = level + pedestal
    table = dict(zip(["time", *model_blocks.HOLD_NAMES.values()], [time, out, vout, p2, p2e]))
    steps = model_blocks.hold_steps(table, 3.3, 2)
    assert [value for step in steps for value in step] == pytest.approx([0.5, 2e-3, 1.2, 1e-3], abs=1e-9)
    with pytest.raises(measure.MeasureError):
        model_blocks.hold_steps(table, 3.3, 3)


def test_pedestal_fit_returns_a_known_quadratic():
    levels = [0.42, 0.75, 1.07, 1.4]
    steps = [(level, 1e-3 - 2e-3 * (level - 0.9) + 1.5e-3 * (level - 0.9) ** 2) for level in levels]
    assert model_blocks.pedestal_fit(steps) == pytest.approx((1e-3, -2e-3, 1.5e-3), abs=1e-12)
    with pytest.raises(measure.MeasureError):
        model_blocks.pedestal_fit(steps[:2])


def test_pedestal_history_compares_the_top_after_the_bottom_and_after_the_top():
    steps = [(0.42, 2e-3), (1.40, 1.3e-3), (1.40, 1.2e-3), (0.75, 1.8e-3), (1.07, 1.5e-3)]
    assert model_blocks.pedestal_history(steps) == pytest.approx(0.1e-3, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        model_blocks.pedestal_history([(0.42, 2e-3), (1.40, 1.3e-3), (1.07, 1.2e-3)])
    with pytest.raises(measure.MeasureError):
        model_blocks.pedestal_history([(1.07, 2e-3), (1.40, 1.3e-3), (1.40, 1.2e-3)])
    with pytest.raises(measure.MeasureError):
        model_blocks.pedestal_history(steps[:2])


def test_clock_is_held_low_after_the_last_cycle_8():
    text, release = model_blocks.clock_pwl(1, 100 * NS)
    assert release == pytest.approx(dac.START + 900 * NS + 100 * NS)
    points = text[4:-1].split()
    times = [float(word.rstrip("n")) for word in points[::2]]
    assert times == sorted(times)
    assert points[-4:] == [f"{model_blocks.ns(release)}", "0", f"{model_blocks.ns(release + 0.3 * NS)}", "{dvdd}"]


# The model in Icarus

def run(tmp_path, params, conversions):
    return model_blocks.run_model(tmp_path, params, conversions)


def test_ideal_model_gives_the_ideal_staircase(tmp_path):
    codes = [0, 1, 64, 85, 127, 128, 170, 255]
    volts = run(tmp_path, IDEAL, [(code, 0, 0) for code in codes])
    assert volts == pytest.approx([ideal_volts(code) for code in codes], abs=1e-9)


def test_ideal_model_ignores_the_trim_codes(tmp_path):
    volts = run(tmp_path, IDEAL, [(85, -16, -8), (170, 15, 7)])
    assert volts == pytest.approx([ideal_volts(85), ideal_volts(170)], abs=1e-9)


def test_offset_and_injection_reach_the_output_with_their_known_weights(tmp_path):
    params = model_blocks.read_params(IDEAL)
    params.update(vos=[1e-3 + 0.5e-3 * (index - 16) for index in range(32)], q=0.2e-3)
    model_blocks.write_params(tmp_path / "model.params", params)
    volts = run(tmp_path, tmp_path / "model.params", [(85, 0, 0), (85, 4, 0)])
    weight = 1 - 2 ** -8
    expected = ideal_volts(85) + 1e-3 * weight + 2 * 0.2e-3 * weight
    assert volts[0] == pytest.approx(expected, abs=1e-9)
    # the offset of code 4 reaches the reset level at weight 1 and each share at 1/2: 2 mV in all
    assert volts[1] - volts[0] == pytest.approx(2e-3, abs=1e-9)


def test_plate_b_adds_its_own_share_of_the_offset(tmp_path):
    params = model_blocks.read_params(IDEAL)
    params.update(vos=[1e-3 + 0.5e-3 * (index - 16) for index in range(32)], cb=0.0625)
    model_blocks.write_params(tmp_path / "model.params", params)
    volts = run(tmp_path, tmp_path / "model.params", [(85, 0, 0), (85, 4, 0), (85, -4, 0)])
    # each share carries (1/2 + cb) of the offset, which adds up to (1 + 2 cb) over eight shares
    weight = (1 - 2 ** -8) * (1 + 2 * 0.0625)
    assert volts[0] == pytest.approx(ideal_volts(85) + 1e-3 * weight, abs=1e-9)
    assert volts[1] - volts[0] == pytest.approx(2e-3 * weight + 2e-3 * 2 ** -8, abs=1e-9)
    assert volts[2] - volts[0] == pytest.approx(-2e-3 * weight - 2e-3 * 2 ** -8, abs=1e-9)


def test_ratio_code_picks_its_share(tmp_path):
    params = model_blocks.read_params(IDEAL)
    params["share"] = [0.5] * 16
    params["share"][8 + 3] = 1.004 / 2.004
    model_blocks.write_params(tmp_path / "model.params", params)
    volts = run(tmp_path, tmp_path / "model.params", [(code, 0, 3) for code in range(256)])
    _, dnl = model_blocks.linearity(volts)
    assert dnl[128] == pytest.approx(carry_dnl(1.004 / 2.004), rel=1e-3)


def test_a_garbled_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(dac.BenchError):
        run(tmp_path, CASES / "garbled.params", [(0, 0, 0)])


# Decks and their generated includes

DECK_INCLUDES = {
    "network": ["run.inc", "wires.inc"],
    "plate": ["run.inc", "wires.inc"],
    "ota": ["run.inc"],
    "core": ["head.inc", "trims.inc"],
    "hold": ["run.inc", "core_analog.inc", "phases.inc"],
}
TIED_TRIMS = ["ROST0 ost0 0 1k", "ROST1 ost1 0 1k", "ROST2 ost2 0 1k", "ROST3 ost3 0 1k", "ROST4 ost4 0 1k",
              "RRAT0 rat0 0 1k", "RRAT1 rat1 0 1k", "RRAT2 rat2 0 1k", "RRAT3 rat3 0 1k"]


def deck_path(name):
    return ROOT / "benches" / f"model_{name}.sp"


def written_vectors(text, command):
    """The vectors of the first control line that starts with command, continuation lines joined."""
    joined = text.replace("\n+", " ")
    line = next(line for line in joined.splitlines() if line.startswith(command + " "))
    return line.split()[1:]


@pytest.mark.parametrize("name", sorted(DECK_INCLUDES))
def test_each_deck_includes_exactly_its_generated_files(name):
    files = DECK_INCLUDES[name]
    text = model_blocks.deck_text(deck_path(name), dict.fromkeys(files))
    print(f"{name}: {text.splitlines()[0]!r} includes {', '.join(files)}")
    assert text.splitlines()[0].startswith("Inistep ")
    with pytest.raises(dac.BenchError):
        model_blocks.deck_text(deck_path(name), dict.fromkeys(files[1:]))
    with pytest.raises(dac.BenchError):
        model_blocks.deck_text(deck_path(name), dict.fromkeys(files + ["extra.inc"]))


def test_a_missing_or_garbled_deck_fails():
    with pytest.raises(dac.BenchError):
        model_blocks.deck_text(ROOT / "benches" / "model_nokit.sp", {"run.inc": None})
    with pytest.raises(dac.BenchError):
        model_blocks.deck_text(CASES / "plate_without_models.sp", dict.fromkeys(DECK_INCLUDES["plate"]))


def test_decks_write_the_columns_that_the_bench_reads():
    for name, data, names in (("core", "core.dat", measure.flatten(model_blocks.CORE_NAMES)),
                              ("hold", "hold.dat", list(model_blocks.HOLD_NAMES.values()))):
        text = deck_path(name).read_text()
        assert written_vectors(text, "save") == names
        assert written_vectors(text, "wrdata") == [data, *names]


def header_with_core(tmp_path, core):
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.lib /kit/models.lib mos_tt\n.include "{core}"\n')
    return header


def test_wire_loads_come_from_the_core_netlist_in_force(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_with_core(tmp_path, CASES / "wired" / "cdac.spice")))
    loads = model_blocks.wire_loads({"x", "c1b", "vcm"})
    print("\n".join(loads))
    assert loads == ["CP0 x 0 2.500f", "CP1 x 0 0.300f", "CP2 c1b x 0.120f", "CP3 vcm 0 1.000f"]
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_with_core(tmp_path, ROOT / "cells" / "cdac.spice")))
    assert model_blocks.wire_loads({"x"}) == ["* no wiring in this core netlist"]


def test_core_netlist_must_be_included_exactly_once(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/models.lib mos_tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(dac.BenchError):
        dac.core_netlist()
    core = CASES / "wired" / "cdac.spice"
    header.write_text(f'.include "{core}"\n.include {core}\n')
    with pytest.raises(dac.BenchError):
        dac.core_netlist()
    header.write_text(f".include {tmp_path / 'none' / 'cdac.spice'}\n")
    with pytest.raises(dac.BenchError):
        dac.core_netlist()


def test_array_decks_include_the_wiring():
    for name in ("network", "plate"):
        text = deck_path(name).read_text()
        assert ".include wires.inc" in text
        assert not [line for line in text.splitlines() if line[:2].upper() == "CW"]


def test_run_deck_writes_the_includes_beside_the_committed_deck(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(dac, "simulate", lambda folder, name, text: runs.append((folder, name, text)) or "")
    model_blocks.run_deck(tmp_path, "ota", {"run.inc": [".include /run/header.spice", ".include /run/cells.spice"]})
    assert (tmp_path / "run.inc").read_text() == ".include /run/header.spice\n.include /run/cells.spice\n"
    assert runs == [(tmp_path, "ota.sp", deck_path("ota").read_text())]
    with pytest.raises(dac.BenchError):
        model_blocks.run_deck(tmp_path / "none", "ota", {})
    assert not (tmp_path / "none").exists() and len(runs) == 1


def test_run_include_names_the_header_and_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert model_blocks.run_include() == [".include /run/header.spice", ".include /run/cells.spice"]
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(dac.BenchError):
        model_blocks.run_include()


def test_core_includes_hold_the_clock_after_the_last_conversion(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    includes = model_blocks.core_includes([85, 170], hold=100 * NS)
    head = includes["head.inc"]
    _, release = model_blocks.clock_pwl(2, 100 * NS)
    assert release == pytest.approx(dac.START + 1800 * NS + 100 * NS)
    assert head[0].startswith("* ") and ".include /run/header.spice" in head
    assert head[-1] == ".param release=2050.000n"
    assert "VDIN0 dins0 0 pwl(0 0 20n {dvdd} 600.000n {dvdd} 600.300n 0)" in head
    assert includes["trims.inc"] == TIED_TRIMS
    assert ".tran 1n {release + 12n}" in deck_path("core").read_text()


def test_block_parameters_refuse_a_trimmed_held_conversion(tmp_path):
    for offsets, ratios in (([0, 3], 0), (0, [2, -1]), ([0, 0, 0], 0)):
        with pytest.raises(dac.BenchError):
            model_blocks.block_parameters(tmp_path / "blocks", [85, 170], offsets, ratios)
    assert not (tmp_path / "blocks").exists()


def test_trim_code_0_ties_every_trim_bit_to_ground():
    assert model_blocks.trim_lines(0, 0, 1) == TIED_TRIMS
    assert model_blocks.trim_lines([0, 0, 0], [0, 0, 0], 3) == TIED_TRIMS


def test_trim_codes_of_each_conversion_drive_the_bits_that_rise():
    lines = model_blocks.trim_lines([0, 5], [0, -1], 2)
    print("\n".join(lines))
    driven = "pwl(0 0 20n 0 1060.000n 0 1060.300n {vdd})"
    assert lines[:4] == [f"VOST0 ost0s 0 {driven}", "ROST0 ost0s ost0 1k", "ROST1 ost1 0 1k", f"VOST2 ost2s 0 {driven}"]
    assert lines[5:7] == ["ROST3 ost3 0 1k", "ROST4 ost4 0 1k"]
    assert [line.split()[0] for line in lines[7:]] == ["VRAT0", "RRAT0", "VRAT1", "RRAT1", "VRAT2", "RRAT2",
                                                       "VRAT3", "RRAT3"]
    assert all(line.endswith(driven) for line in lines[7::2])


def test_trim_lines_refuse_a_wrong_count_or_code():
    with pytest.raises(dac.BenchError):
        model_blocks.trim_lines([0, 1], 0, 3)
    with pytest.raises(Exception, match="does not fit"):
        model_blocks.trim_lines(16, 0, 1)


def test_source_levels_read_a_pwl_source():
    assert model_blocks.source_levels("VOST0 ost0s 0 pwl(0 0 20n 0 1060.000n 0 1060.300n {vdd})") == \
        ["0", "0", "0", "{vdd}"]
    for line in ("VOST0 ost0s 0 dc 0", "VOST0 ost0s 0 pwl(0 0 20n)", "VOST0 ost0s 0 pwl()"):
        with pytest.raises(dac.BenchError):
            model_blocks.source_levels(line)


def test_phase_sources_replay_the_template_once_a_cycle():
    template = {name: [(0.0, 0.0), (50 * NS, 3.3)] for name in model_blocks.PHASES}
    lines = model_blocks.phase_sources(template, 2)
    assert len(lines) == 2 * len(model_blocks.PHASES)
    assert lines[:2] == ["VPR prs 0 pwl(0 0 20.000n 0.0000 40.000n 0.0000 90.000n 3.3000 190.000n 3.3000)",
                         "RPR prs pr 10"]
    del template["p2b"]
    with pytest.raises(dac.BenchError):
        model_blocks.phase_sources(template, 2)


def test_phase_sources_replay_the_start_of_one_more_cycle():
    template = {name: [(0.0, 0.0), (5 * NS, 3.3), (50 * NS, 0.0)] for name in model_blocks.PHASES}
    lines = model_blocks.phase_sources(template, 1)
    assert lines[0] == "VPR prs 0 pwl(0 0 20.000n 0.0000 40.000n 0.0000 45.000n 3.3000 90.000n 0.0000 145.000n 3.3000)"


def test_analog_core_drops_the_phase_generator_and_brings_the_phases_out(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_with_core(tmp_path, ROOT / "cells" / "cdac.spice")))
    text = model_blocks.analog_core()
    assert text.startswith(".subckt core_analog CLK BIT RST TRK")
    assert text.rstrip().endswith(".ends core_analog")
    assert "XNOV" not in text and "XLSCLK" not in text
    assert "+ " + " ".join(model_blocks.PHASES) + " trkl" in text
    assert "XTH out VOUT p2 p2b trkl VDD VSS trackhold" in text


def test_phase_template_keeps_the_edges_and_drops_flat_runs():
    time = np.arange(0, 200 * NS, 0.1 * NS)
    square = np.where((time > 50 * NS) & (time < 100 * NS), 3.3, 0.0)
    table = {"time": time, **{model_blocks.CORE_NAMES[name]: square for name in model_blocks.PHASES}}
    template = model_blocks.phase_template(table, 20 * NS, 3.3)
    points = template["p2"]
    assert points[0][0] == pytest.approx(0, abs=1e-15) and points[-1][0] == pytest.approx(100 * NS, abs=0.2 * NS)
    assert len(points) == 6
    assert [volts for _, volts in points] == pytest.approx([0, 0, 3.3, 3.3, 0, 0])
