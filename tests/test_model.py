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
    params["q"] = 1.25e-4
    return params


def test_parameters_survive_a_round_trip(tmp_path):
    params = sample_params()
    model_blocks.write_params(tmp_path / "model.params", params)
    read = model_blocks.read_params(tmp_path / "model.params")
    assert read.pop("share") == pytest.approx(params.pop("share"), rel=1e-12)
    assert read == pytest.approx(params, rel=1e-12)


def test_ideal_parameters_list_every_name_once():
    params = model_blocks.read_params(IDEAL)
    assert set(params) == set(model_blocks.PARAMETERS)
    assert params["share"] == [0.5] * 16
    assert len(IDEAL.read_text().splitlines()) == 32


@pytest.mark.parametrize("case", ["garbled.params", "repeated.params", "short.params", "missing.params"])
def test_bad_parameter_files_fail(case):
    with pytest.raises(dac.BenchError):
        model_blocks.read_params(CASES / case)


def test_writing_refuses_missing_or_unknown_parameters(tmp_path):
    params = sample_params()
    del params["r8"]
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


def test_trim_codes_come_from_the_program_output():
    text = (CASES / "trim_output.txt").read_text()
    assert model_blocks.trim_codes(text) == (-3, 5)


@pytest.mark.parametrize("text", ["offset_code = 2\n", "offset_code = 2\nratio_code = 9\n",
                                  "offset_code = 2\noffset_code = 3\nratio_code = 0\n", ""])
def test_trim_output_without_both_codes_fails(text):
    with pytest.raises(dac.BenchError):
        model_blocks.trim_codes(text)


def test_readings_file_has_the_tester_header(tmp_path):
    model_blocks.write_readings(tmp_path / "readings.csv", [(0, 0, 0.4), (0, 8, 0.408)])
    assert (tmp_path / "readings.csv").read_text().splitlines() == ["code,offset_code,volts", "0,0,0.400000000",
                                                                   "0,8,0.408000000"]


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


def test_opening_steps_add_back_the_coupling_of_plate_a():
    array = {"c1a_x": 4e-15, "c2_phase1": 1e-12}
    phase2 = [100 * NS * cycle + 95 * NS for cycle in range(9)]
    phase1 = [100 * NS * cycle + 45 * NS for cycle in range(9)]
    time = np.arange(0, 1000 * NS, 0.1 * NS)
    out = np.zeros(len(time))
    code, step = 170, -0.8e-3
    for cycle in range(8):
        level = 0.5 + 0.05 * cycle
        swing = model_blocks.reference(code, cycle + 1) - level
        out[(time >= phase1[cycle]) & (time < phase2[cycle])] = level
        out[(time >= phase2[cycle]) & (time < phase1[cycle + 1])] = level + step - 4e-3 * swing
    table = {"time": time, model_blocks.CORE_NAMES["out"]: out}
    assert model_blocks.opening_steps(table, (phase1, phase2), code, array) == pytest.approx([step] * 8, abs=1e-9)


def test_reference_follows_the_bits_least_significant_first():
    assert [model_blocks.reference(170, cycle) for cycle in range(1, 9)] == [0.4, 1.4] * 4
    assert model_blocks.reference(1, 1) == 1.4 and model_blocks.reference(1, 8) == 0.4


def test_edge_shape_extends_the_10_to_90_slope():
    time = np.arange(0, 20 * NS, 0.01 * NS)
    values = np.clip((time - 10 * NS) / (2 * NS), 0, 1) * 3.3
    start, end = model_blocks.edge_shape(time, values, 3.3, 11 * NS, "rise")
    assert start == pytest.approx(-1 * NS, abs=0.02 * NS)
    assert end == pytest.approx(1 * NS, abs=0.02 * NS)
    with pytest.raises(measure.MeasureError):
        model_blocks.edge_shape(time, values, 3.3, 11 * NS, "fall")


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


def test_pair_charge_counts_both_nodes():
    time = np.array([0.0, 1e-9, 2e-9])
    table = {"time": time, "v(c1b)": np.array([0.9, 0.9, 0.901]), "v(x)": np.array([0.9, 0.9, 0.899])}
    array = {"c1": 1e-12, "c2": 1e-12, "cx": 0.5e-12}
    assert model_blocks.pair_charge(table, array, 0.0, 2e-9) == pytest.approx(1e-12 * 1e-3 - 1.5e-12 * 1e-3)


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
    params.update(vos0=1e-3, vos_step=0.5e-3, q=0.2e-3)
    model_blocks.write_params(tmp_path / "model.params", params)
    volts = run(tmp_path, tmp_path / "model.params", [(85, 0, 0), (85, 4, 0)])
    weight = 1 - 2 ** -8
    expected = ideal_volts(85) + 1e-3 * weight + 2 * 0.2e-3 * weight
    assert volts[0] == pytest.approx(expected, abs=1e-9)
    assert volts[1] - volts[0] == pytest.approx(2e-3, abs=1e-9)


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


# Deck writers

def test_core_deck_holds_the_clock_after_the_last_conversion(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = model_blocks.core_deck([85, 170], hold=100 * NS)
    _, release = model_blocks.clock_pwl(2, 100 * NS)
    assert release == pytest.approx(dac.START + 1800 * NS + 100 * NS)
    assert f"tran 1n {model_blocks.ns(release + 12 * NS)}" in text
    assert "VDIN0 dins0 0 pwl(0 0 20n {dvdd} 600.000n {dvdd} 600.300n 0)" in text


def test_analog_core_drops_the_phase_generator_and_brings_the_phases_out():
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
