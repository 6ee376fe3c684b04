# Tests of the model bench's own measurements

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import model_bench  # noqa: E402


RELEASE = 1e-6


# Settling after power-down release

def settling(tau, amplitude, floor=0.0):
    time = np.linspace(0, RELEASE + 3e-6, 3001)
    after = np.clip(time - RELEASE, 0, None)
    return time, amplitude * np.exp(-after / tau) + floor


@pytest.mark.parametrize("tau, amplitude", [(250e-9, 60e-3), (400e-9, -2e-3), (150e-9, 1.0)])
def test_settling_fit_known_exponential(tau, amplitude):
    time, deviation = settling(tau, amplitude)
    fitted_tau, fitted_amplitude = model_bench.settling_fit(time, deviation, RELEASE)
    assert fitted_tau == pytest.approx(tau, rel=1e-3)
    assert fitted_amplitude == pytest.approx(amplitude, rel=1e-3)


def test_settling_fit_below_floor_is_settled():
    time, deviation = settling(50e-9, 1e-3)
    tau, amplitude = model_bench.settling_fit(time, deviation, RELEASE)
    assert amplitude == 0.0
    assert tau > 0


def test_settling_fit_fails_on_sign_change():
    time, deviation = settling(400e-9, 1e-3)
    deviation = deviation * np.cos(2 * np.pi * time / 1e-6)
    with pytest.raises(model_bench.BenchError, match="changes sign"):
        model_bench.settling_fit(time, deviation, RELEASE)


def test_settling_fit_fails_on_growth():
    time, deviation = settling(-400e-9, 1e-6)
    with pytest.raises(model_bench.BenchError, match="grows"):
        model_bench.settling_fit(time, deviation, RELEASE)


def test_settling_fit_fails_without_data_in_window():
    time = np.linspace(0, RELEASE + 0.5e-6, 100)
    with pytest.raises(model_bench.BenchError, match="too few points"):
        model_bench.settling_fit(time, np.ones_like(time), RELEASE)


# Charge on X from the crossings

@pytest.mark.parametrize("ratio, offset", [(1.002, 0.8e-3), (0.995, -1.5e-3)])
def test_charge_fit_known_line(ratio, offset):
    inputs = [0.03, 0.15, 0.3]
    swings = [ratio * value + offset for value in inputs]
    fitted_ratio, fitted_offset, residual = model_bench.charge_fit(inputs, swings)
    assert fitted_ratio == pytest.approx(ratio, rel=1e-9)
    assert fitted_offset == pytest.approx(offset, abs=1e-12)
    assert residual < 1e-12


def test_charge_fit_reports_bow():
    inputs = [0.03, 0.15, 0.3]
    swings = [value + 40e-6 * (index == 1) for index, value in enumerate(inputs)]
    _, _, residual = model_bench.charge_fit(inputs, swings)
    assert 15e-6 < residual < 40e-6


@pytest.mark.parametrize("inputs, swings", [([0.03, 0.15], [0.03, 0.15]), ([0.03, 0.15, 0.3], [0.3, 0.15, 0.03])])
def test_charge_fit_fails_on_bad_data(inputs, swings):
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_fit(inputs, swings)


def test_crossing_time_interpolates_upward_crossing():
    time = np.linspace(0, 1e-6, 1001)
    difference = 1e4 * (time - 0.6123e-6) * (time > 0.3e-6) - 1e-3 * (time <= 0.3e-6)
    assert model_bench.crossing_time(time, difference, 0.4e-6) == pytest.approx(0.6123e-6, abs=1e-12)


def test_crossing_time_ignores_falling_and_earlier_crossings():
    time = np.linspace(0, 1e-6, 1001)
    difference = np.where(time < 0.2e-6, 1e-3, np.where(time < 0.5e-6, -1e-3, 1e-3))
    assert model_bench.crossing_time(time, difference, 0.1e-6) == pytest.approx(0.5e-6, abs=1e-9)


def test_crossing_time_fails_without_crossing():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(model_bench.BenchError, match="never rises"):
        model_bench.crossing_time(time, -np.ones_like(time), 0.0)


# Printed figures

def test_printed_reads_every_value_in_order():
    log = "offset_v = 1.5e-4\nnoise\n delay = 4.2e-08\ndelay = 3.9e-08\ntext = abc\n"
    values = model_bench.printed(log, "test")
    assert values["offset_v"] == [1.5e-4]
    assert values["delay"] == [4.2e-8, 3.9e-8]
    assert "text" not in values


def test_printed_fails_on_nan():
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.printed("gain = nan\n", "test")


def test_one_fails_on_missing_value():
    with pytest.raises(model_bench.BenchError, match="was not printed"):
        model_bench.one({}, "gain", "test")


# Comparator run

def comparator_prints(**changes):
    values = {"offset_v": [1.2e-4], "gain": [240.0], "band_hz": [4.918e6],
              "delay": [38.4e-9, 37.7e-9, 35.4e-9], "overdrive": [0.81e-3, 1.60e-3, 3.00e-3],
              "latch_delay": [0.909e-9, 0.871e-9, 0.890e-9]}
    values.update(changes)
    return values


def test_comparator_figures_known_run():
    figures = model_bench.comparator_figures(comparator_prints())
    assert figures["noise_tau"] == pytest.approx(1 / (2 * math.pi * 4.918e6), rel=1e-9)
    assert figures["noise_tau"] == pytest.approx(32.36e-9, rel=1e-3)
    assert figures["offset"] == 1.2e-4
    assert figures["delay"] == [(0.81e-3, 38.4e-9), (1.60e-3, 37.7e-9), (3.00e-3, 35.4e-9)]


@pytest.mark.parametrize("latch", [[0.909e-9, 0.871e-9, 0.890e-9], [0.871e-9, 0.890e-9, 0.909e-9]])
def test_comparator_figures_take_slowest_latch_pass(latch):
    assert model_bench.comparator_figures(comparator_prints(latch_delay=latch))["latch_delay"] == 0.909e-9


def test_comparator_figures_sort_delays_by_overdrive():
    figures = model_bench.comparator_figures(comparator_prints(delay=[35.4e-9, 38.4e-9, 37.7e-9],
                                                               overdrive=[3.00e-3, 0.81e-3, 1.60e-3]))
    assert [overdrive for overdrive, _ in figures["delay"]] == [0.81e-3, 1.60e-3, 3.00e-3]
    assert [delay for _, delay in figures["delay"]] == [38.4e-9, 37.7e-9, 35.4e-9]


@pytest.mark.parametrize("changes", [
    {"band_hz": []},
    {"band_hz": [-4.9e6]},
    {"latch_delay": [0.909e-9, 0.871e-9]},
    {"latch_delay": [0.909e-9, 5.2e-9, 0.890e-9]},
    {"latch_delay": [0.909e-9, 0.0, 0.890e-9]},
    {"delay": [38.4e-9, -1e-9, 35.4e-9]},
    {"overdrive": [0.81e-3, 1.60e-3]},
    {"gain": [0.5]},
])
def test_comparator_figures_fail_on_bad_run(changes):
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_figures(comparator_prints(**changes))


# Agreement

@pytest.mark.parametrize("transistor, model, error", [
    ([1023, 8, 42, 75], [1023, 8, 42, 75], 0),
    ([1023, 8, 42, 75], [1023, 9, 42, 73], 2),
    ([1023, 9, 42, 73], [1023, 8, 42, 75], 2),
    ([1023, 10, 40, 75], [1023, 8, 42, 75], 2),
    ([1023, 8, 42, 75], [9, 8, 42, 75], 1014),
])
def test_code_error_takes_largest_difference(transistor, model, error):
    assert model_bench.code_error(transistor, model) == error


def test_code_error_fails_on_count():
    with pytest.raises(model_bench.BenchError):
        model_bench.code_error([1023, 8, 42], [1023, 8, 42, 75])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_error([], [])


@pytest.mark.parametrize("text, value", [("16.0m", 16.0e-3), ("0.75", 0.75), ("10meg", 1e7), ("2.5e-3", 2.5e-3),
                                         ("500", 500.0), ("5n", 5e-9), ("-3u", -3e-6), ("17pF", 17e-12)])
def test_spice_number_scales(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{600*tc}", "fast", "", "1.2.3", "m16"])
def test_spice_number_refuses_other_text(text):
    assert model_bench.spice_number(text) is None


def test_deck_values_read_the_macro_sequence(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param vdd=1.8\n.param rsrc=500 vin_over=0.75 vin1=16.0m vin2=31.539m vin3=47.078m\n"
                    ".param tchange={600*tc}\nVIN a 0 {vin1}\n.end\n")
    values = model_bench.deck_values(deck, model_bench.MACRO_SEQUENCE)
    assert values == pytest.approx([0.75, 16.0e-3, 31.539e-3, 47.078e-3], rel=1e-12)
    assert model_bench.deck_values(deck, ("vin3", "vin_over")) == pytest.approx([47.078e-3, 0.75], rel=1e-12)


@pytest.mark.parametrize("line", [".param vin1=16.0m vin2=31.539m vin3=47.078m",
                                  ".param vin_over={vover} vin1=16.0m vin2=31.539m vin3=47.078m"])
def test_deck_values_fail_on_missing_or_unreadable_value(tmp_path, line):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n{line}\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_values(deck, model_bench.MACRO_SEQUENCE)


def strobe_table(path, codes, overrange):
    """A wrdata table with one valid pulse for each code."""
    names = [f"v(code{index})" for index in range(10)] + ["v(valid)", "v(ovr)"]
    rows = [[0.0] + [0.0] * len(names)]
    for frame, (code, over) in enumerate(zip(codes, overrange)):
        start = (frame + 1) * 1e-6
        bits = [1.8 * ((code >> index) & 1) for index in range(10)]
        rows.append([start] + bits + [0.0, 1.8 * over])
        rows.append([start + 1e-9] + bits + [1.8, 1.8 * over])
        rows.append([start + 5e-9] + bits + [1.8, 1.8 * over])
        rows.append([start + 6e-9] + bits + [0.0, 1.8 * over])
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def fake_agreement(tmp_path, monkeypatch, transistor, model):
    """Run the agreement with the macro and the model replaced by their outputs."""
    calls = {}
    overrange = [int(code == 1023) for code in transistor]

    def simulate(name, deck, params, run_dir):
        calls["deck"], calls["params"] = deck, params
        folder = run_dir / name
        folder.mkdir(parents=True, exist_ok=True)
        strobe_table(folder / "macro.txt", transistor, overrange)
        return folder, {}

    def run_model(run_dir, params, mode, out, options):
        calls["options"] = options
        (run_dir / out).write_text("".join(f"{code}\n" for code in model) + f"# done {len(model)}\n")

    monkeypatch.setattr(model_bench, "simulate", simulate)
    monkeypatch.setattr(model_bench, "run_model", run_model)
    figures = dict(model_bench.agreement(tmp_path, tmp_path / "model.params"))
    return figures, calls


def test_agreement_runs_the_macro_sequence_overrange_first(tmp_path, monkeypatch):
    figures, calls = fake_agreement(tmp_path, monkeypatch, [1023, 31, 78, 123], [1023, 33, 78, 124])
    inputs = model_bench.deck_values(BENCHES / "macro.sp", model_bench.MACRO_SEQUENCE)
    assert calls["deck"] == "macro.sp" and calls["params"] == {}
    assert [float(value) for value in calls["options"]["vins"].split(",")] == pytest.approx(inputs, rel=1e-9)
    assert inputs[0] > 0.5
    assert calls["options"]["kloslope_noise"] == 0
    assert [figures[f"transistor_code_{frame}"] for frame in range(4)] == [1023, 31, 78, 123]
    assert [figures[f"model_code_{frame}"] for frame in range(4)] == [1023, 33, 78, 124]
    assert figures["code_error_lsb"] == 2


def test_agreement_counts_the_overrange_frame(tmp_path, monkeypatch):
    figures, _ = fake_agreement(tmp_path, monkeypatch, [1023, 31, 78, 123], [40, 31, 78, 123])
    assert figures["code_error_lsb"] == 983


@pytest.mark.parametrize("transistor, model", [([31, 78, 123], [1023, 31, 78, 123]),
                                               ([1023, 31, 78, 123], [1023, 31, 78])])
def test_agreement_fails_on_missing_frame(tmp_path, monkeypatch, transistor, model):
    with pytest.raises(model_bench.BenchError):
        fake_agreement(tmp_path, monkeypatch, transistor, model)


# Model runs on Icarus

def icarus_build(tmp_path, top, sources):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path / f"{top}.vvp"
    sources = [ROOT / "model/kloslope_model.sv", ROOT / "rtl/kloslope_ctrl.sv"] + list(sources)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
    command += [str(path) for path in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return image


def noise_params(tmp_path, noise_x=100e-6, noise_tau=32e-9):
    text = (ROOT / "tests/cases/model_ideal.params").read_text()
    text = text.replace("noise_x 0.0\n", f"noise_x {noise_x}\n")
    text = text.replace("noise_tau 3.0e-8\n", f"noise_tau {noise_tau}\n")
    path = tmp_path / "noise.params"
    path.write_text(text)
    return path


def noise_run(tmp_path, params, spacing):
    image = icarus_build(tmp_path, "model_noise_tb", [ROOT / "tests/cases/model_noise_tb.sv"])
    run = subprocess.run(["vvp", "-n", str(image), f"+kloslope_params={params}", f"+spacing={spacing}"],
                         capture_output=True, text=True, timeout=120)
    values = model_bench.printed(run.stdout, "noise")
    return run, values


@pytest.mark.parametrize("noise_tau", [32e-9, 16e-9])
def test_model_noise_keeps_rms_and_correlates_over_its_time_constant(tmp_path, noise_tau):
    run, values = noise_run(tmp_path, noise_params(tmp_path, 100e-6, noise_tau), 5e-9)
    assert run.returncode == 0, run.stdout + run.stderr
    assert values["rms"][0] == pytest.approx(100e-6, rel=0.05)
    assert values["correlation"][0] == pytest.approx(math.exp(-5e-9 / noise_tau), abs=0.02)


def test_model_noise_is_fresh_for_edges_far_apart(tmp_path):
    run, values = noise_run(tmp_path, noise_params(tmp_path), 1e-6)
    assert run.returncode == 0, run.stdout + run.stderr
    assert values["rms"][0] == pytest.approx(100e-6, rel=0.05)
    assert abs(values["correlation"][0]) < 0.03


@pytest.mark.parametrize("change", ["missing", "zero", "garbled"])
def test_model_refuses_bad_noise_time_constant(tmp_path, change):
    params = noise_params(tmp_path)
    text = params.read_text()
    line = next(line for line in text.splitlines() if line.startswith("noise_tau"))
    params.write_text(text.replace(line + "\n", {"missing": "", "zero": "noise_tau 0\n",
                                                 "garbled": "noise_tau slow\n"}[change]))
    run, _ = noise_run(tmp_path, params, 5e-9)
    assert run.returncode != 0
    assert "rms" not in run.stdout


def test_model_frames_convert_the_sequence_in_order(tmp_path):
    image = icarus_build(tmp_path, "kloslope_model_tb", [ROOT / "model/kloslope_model_tb.sv"])
    # With the ideal set, code k covers inputs from (23 + k) to (24 + k) times 0.5 mV
    run = subprocess.run(["vvp", "-n", str(image), f"+kloslope_params={ROOT / 'tests/cases/model_ideal.params'}",
                          "+mode=frames", "+out=frames.txt", "+vins=0.75,0.01625,0.03175,0.01625",
                          "+kloslope_noise=0"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [int(code) for code in model_bench.linearity.read_codes(str(tmp_path / "frames.txt"))] == [1023, 9, 40, 9]


# Deck assembly

def test_inline_drops_leaf_cells_and_copies_levels(tmp_path):
    cells = tmp_path / "cells"
    benches = tmp_path / "benches"
    cells.mkdir()
    benches.mkdir()
    (cells / "kloslope_preamp.spice").write_text(".subckt kloslope_preamp a b\n.ends\n")
    (cells / "kloslope_top.spice").write_text(".subckt kloslope_top a\n.model c d_cosim sim_args=[\"$ROOT/build/ctrl/kloslope_ctrl.vvp\"]\n.ends\n")
    (benches / "rig.inc").write_text("V1 a 0 1\n")
    deck = benches / "deck.sp"
    deck.write_text("* title\n.include ../cells/kloslope_preamp.spice\n.include ../cells/kloslope_top.spice\n"
                    ".include rig.inc\n.end\n")
    lines = model_bench.inline(deck)
    text = "\n".join(lines)
    assert "kloslope_preamp" not in text
    assert ".subckt kloslope_top a" in text
    assert "./cosim.vvp" in text and "$ROOT" not in text
    assert "V1 a 0 1" in text


def test_inline_fails_on_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include nothing.inc\n.end\n")
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.inline(deck)


def test_environment_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_DIR"):
        model_bench.environment("SIGNOFF_DIR")


def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# Parameter file

def test_parameter_file_lists_tables_line_by_line(tmp_path):
    path = tmp_path / "model.params"
    model_bench.write_parameters({"ramp_slope": 9.2e4, "residue": [(0.0, 1e-3), (5e-9, 2e-3)]}, path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines == ["ramp_slope 92000", "residue 0 0.001", "residue 5e-09 0.002"]


def test_missing_controller_image_stops_before_ngspice(tmp_path, monkeypatch):
    run_dir = deck_environment(tmp_path, monkeypatch,
                               "* title\n.model c d_cosim sim_args=[\"$ROOT/build/ctrl/kloslope_ctrl.vvp\"]\n.end\n")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.71")
    monkeypatch.setattr(model_bench, "CTRL_IMAGE", tmp_path / "missing.vvp")
    monkeypatch.setattr(model_bench, "stdcell_text", lambda: "* cells\n")
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.simulate("macro", "deck.sp", {}, run_dir)


def deck_environment(tmp_path, monkeypatch, deck="* title\n.param vdd=1.8 vddd=1.8\nVDDD vddd 0 {vddd}\n.end\n"):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "deck.sp").write_text(deck)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setattr(model_bench, "BENCHES", benches)
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    return tmp_path / "run"


def test_deck_takes_the_controller_supply_of_the_corner(tmp_path, monkeypatch):
    run_dir = deck_environment(tmp_path, monkeypatch)
    run_dir.mkdir()
    monkeypatch.setenv("SIGNOFF_VDDD", "1.71")
    lines = model_bench.write_deck("deck", "deck.sp", {}, run_dir).read_text().splitlines()
    assert lines.index(".param vddd=1.71") > lines.index(".param vdd=1.8 vddd=1.8")
    assert ".param vdd=1.89" in lines


def test_deck_fails_without_the_controller_supply(tmp_path, monkeypatch):
    run_dir = deck_environment(tmp_path, monkeypatch)
    run_dir.mkdir()
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_VDDD"):
        model_bench.write_deck("deck", "deck.sp", {}, run_dir)
