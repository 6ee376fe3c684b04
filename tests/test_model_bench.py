# Tests of the model bench's own measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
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


# Agreement

@pytest.mark.parametrize("transistor, model, error", [
    ([8, 42, 75], [8, 42, 75], 0),
    ([8, 42, 75], [9, 42, 73], 2),
    ([9, 42, 73], [8, 42, 75], 2),
    ([10, 40, 75], [8, 42, 75], 2),
])
def test_code_error_takes_largest_difference(transistor, model, error):
    assert model_bench.code_error(transistor, model) == error


def test_code_error_fails_on_count():
    with pytest.raises(model_bench.BenchError):
        model_bench.code_error([8, 42], [8, 42, 75])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_error([], [])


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
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "deck.sp").write_text("* title\n.model c d_cosim sim_args=[\"$ROOT/build/ctrl/kloslope_ctrl.vvp\"]\n.end\n")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(model_bench, "BENCHES", benches)
    monkeypatch.setattr(model_bench, "CTRL_IMAGE", tmp_path / "missing.vvp")
    monkeypatch.setattr(model_bench, "stdcell_text", lambda: "* cells\n")
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.simulate("macro", "deck.sp", {}, tmp_path / "run")
