# Tests of the linearity and spectrum measurements

import csv
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import assert_fails, run_script  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "linearity.py"
SPEC = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(linearity)

TRANSITIONS = 1023
CODES = np.arange(1, TRANSITIONS + 1)
LSB = 0.47e-3
OFFSET = 2.1e-3
CONVERSIONS = 4096
CYCLES = 127
AMPLITUDE = 505.0


def run(*args):
    return run_script(SCRIPT, *args)


# Harness files

def write_transitions(path, levels):
    lines = ["# transition levels in V"]
    lines += [f"{code} {level:.9e}" for code, level in zip(CODES, levels)]
    lines.append(f"# done {len(levels)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_codes(path, codes):
    lines = ["# codes in conversion order"] + [str(code) for code in codes] + [f"# done {len(codes)}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_levels():
    return OFFSET + LSB * CODES


# Transition levels

def test_ideal_converter():
    result = linearity.inl_dnl(ideal_levels())
    assert result.inl_max < 1e-9
    assert result.dnl_max < 1e-9
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert result.offset == pytest.approx(OFFSET, rel=1e-9)
    assert result.inl.size == TRANSITIONS and result.dnl.size == TRANSITIONS - 1


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_moved_transition(shift):
    levels = ideal_levels()
    levels[CODES == 300] += shift * LSB
    result = linearity.inl_dnl(levels)

    # Code 299 widens and code 300 narrows for a positive shift
    assert result.inl[CODES == 300][0] == pytest.approx(shift, abs=0.005)
    assert result.dnl[CODES[:-1] == 299][0] == pytest.approx(shift, abs=0.005)
    assert result.dnl[CODES[:-1] == 300][0] == pytest.approx(-shift, abs=0.005)
    assert result.inl_max == pytest.approx(0.3, abs=0.005)
    assert result.dnl_max == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("end_inl", [0.8, -0.8])
def test_quadratic_bow(end_inl):
    # A bow centred on code 512 leaves the fitted slope at LSB, and the residual is
    # the second Gram polynomial, (k - 512)^2 - (1023^2 - 1) / 12.
    centred = CODES - 512
    mean_square = (TRANSITIONS ** 2 - 1) / 12
    bow = end_inl / (511 ** 2 - mean_square)
    result = linearity.inl_dnl(ideal_levels() + bow * LSB * centred ** 2)

    assert result.lsb == pytest.approx(LSB, rel=1e-9)
    np.testing.assert_allclose(result.inl, bow * (centred ** 2 - mean_square), atol=1e-9)
    np.testing.assert_allclose(result.dnl, bow * (2 * centred[:-1] + 1), atol=1e-9)
    assert result.inl_max == pytest.approx(abs(end_inl), abs=1e-9)
    assert result.inl[0] == pytest.approx(end_inl, abs=1e-9)


@pytest.mark.parametrize("big_code, small_code", [(1, 1023), (1023, 1), (100, 900), (900, 100)])
def test_worst_either_order(big_code, small_code):
    levels = ideal_levels()
    levels[CODES == big_code] += 0.45 * LSB
    levels[CODES == small_code] -= 0.25 * LSB
    result = linearity.inl_dnl(levels)
    assert result.inl_max == pytest.approx(0.45, abs=0.01)
    assert result.codes[np.argmax(np.abs(result.inl))] == big_code
    assert result.dnl_max == pytest.approx(0.45, abs=0.01)


def test_missing_code():
    levels = ideal_levels()
    levels[CODES == 501] = levels[CODES == 500]
    result = linearity.inl_dnl(levels)
    assert result.dnl[CODES[:-1] == 500][0] == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl[CODES[:-1] == 501][0] == pytest.approx(1.0, abs=0.01)
    assert result.dnl_max == pytest.approx(1.0, abs=0.01)


def broken(kind):
    levels = ideal_levels()
    if kind == "nan":
        levels[CODES == 700] = np.nan
    elif kind == "falling":
        levels[CODES == 700] = levels[CODES == 698]
    elif kind == "short":
        levels = levels[:-1]
    elif kind == "long":
        levels = np.append(levels, levels[-1] + LSB)
    elif kind == "flat":
        levels[:] = OFFSET
    return levels


@pytest.mark.parametrize("kind, reason", [
    ("nan", "transition 700 is missing"),
    ("falling", "transition 700 .* below transition 699"),
    ("short", "expected 1023 transitions"),
    ("long", "expected 1023 transitions"),
    ("flat", "not positive"),
])
def test_inl_dnl_rejects(kind, reason):
    with pytest.raises(linearity.LinearityError, match=reason):
        linearity.inl_dnl(broken(kind))


def test_transitions_command_and_table(tmp_path):
    levels = ideal_levels()
    levels[CODES == 300] += 0.3 * LSB
    table = tmp_path / "inl.csv"
    result = run("transitions", write_transitions(tmp_path / "transitions.txt", levels), "--table", table)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"inl_lsb", "dnl_lsb", "lsb_mv"}
    assert result.figures["inl_lsb"] == pytest.approx(0.3, abs=0.005)
    assert result.figures["dnl_lsb"] == pytest.approx(0.3, abs=0.005)
    assert result.figures["lsb_mv"] == pytest.approx(0.47, rel=1e-3)
    assert "transitions: 1023 levels" in result.stderr

    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == TRANSITIONS
    assert float(rows[299]["inl_lsb"]) == pytest.approx(0.3, abs=0.005)
    assert float(rows[298]["dnl_lsb"]) == pytest.approx(0.3, abs=0.005)
    assert rows[-1]["code"] == "1023" and rows[-1]["dnl_lsb"] == ""


# Ramp histogram

def ramp_codes(levels, start, stop, per_lsb=64.37):
    """Codes of an ideal quantiser with the given transitions for a ramp from start to stop in LSB."""
    volts = OFFSET + LSB * np.arange(start, stop, 1 / per_lsb)
    return np.searchsorted(levels, volts, side="right")


def test_histogram_ideal_ramp():
    # Long runs at codes 0 and 1023 would dominate the mean if they were counted
    result = linearity.histogram_dnl(ramp_codes(ideal_levels(), -20, 1045))
    assert result.dnl_max < 0.02
    assert result.hits_min in (64, 65)
    assert result.codes[0] == 1 and result.codes[-1] == 1022


def test_histogram_double_width():
    levels = ideal_levels()
    levels[CODES > 400] += LSB
    result = linearity.histogram_dnl(ramp_codes(levels, -3, 1027))
    assert result.dnl[result.codes == 400][0] == pytest.approx(1.0, abs=0.03)
    assert result.dnl_max == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("wide, narrow", [(200, 800), (800, 200)])
def test_histogram_worst_either_order(wide, narrow):
    levels = ideal_levels()
    levels[CODES > wide] += 0.5 * LSB
    levels[CODES > narrow] -= 0.8 * LSB
    result = linearity.histogram_dnl(ramp_codes(levels, -3, 1027))
    assert result.dnl[result.codes == wide][0] == pytest.approx(0.5, abs=0.03)
    assert result.dnl[result.codes == narrow][0] == pytest.approx(-0.8, abs=0.03)
    assert result.dnl_max == pytest.approx(0.8, abs=0.03)
    assert result.hits_min == pytest.approx(0.2 * 64.37, abs=1.5)


def test_histogram_partial_run():
    # The ramp starts inside code 99, which is only partly crossed
    codes = ramp_codes(ideal_levels(), 99.4, 905.4)
    result = linearity.histogram_dnl(codes, first=100, last=900)
    assert result.dnl_max < 0.02
    with pytest.raises(linearity.LinearityError, match="must run past"):
        linearity.histogram_dnl(codes, first=99, last=900)
    with pytest.raises(linearity.LinearityError, match="must run past"):
        linearity.histogram_dnl(codes)


@pytest.mark.parametrize("start, stop, per_lsb, reason", [
    (5, 1027, 64.37, "must run past"),
    (-3, 1015, 64.37, "must run past"),
    (-3, 1027, 40.0, "at least 64"),
])
def test_histogram_rejects(start, stop, per_lsb, reason):
    with pytest.raises(linearity.LinearityError, match=reason):
        linearity.histogram_dnl(ramp_codes(ideal_levels(), start, stop, per_lsb))


def test_histogram_command(tmp_path):
    levels = ideal_levels()
    levels[CODES > 400] += LSB
    path = write_codes(tmp_path / "ramp.txt", ramp_codes(levels, -3, 1027))
    table = tmp_path / "dnl.csv"
    result = run("histogram", path, "--min-hits", 64, "--table", table)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"histogram_dnl_lsb", "hits_min"}
    assert result.figures["histogram_dnl_lsb"] == pytest.approx(1.0, abs=0.03)
    assert result.figures["hits_min"] in (64, 65)

    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 1022
    assert float(rows[399]["dnl_lsb"]) == pytest.approx(1.0, abs=0.03)

    # The same ramp has too few hits for a higher minimum
    assert_fails(run("histogram", path, "--min-hits", 100), "at least 100")


# Sine spectrum

def sine_codes(tones=(), amplitude=AMPLITUDE, cycles=CYCLES, conversions=CONVERSIONS):
    """Ideal 10-bit quantised sine with extra tones given as (frequency in bins, level in dBc)."""
    sample = np.arange(conversions)
    signal = 511.5 + amplitude * np.cos(2 * math.pi * cycles * sample / conversions + 0.3)
    for frequency, level in tones:
        signal += amplitude * 10 ** (level / 20) * np.cos(2 * math.pi * frequency * sample / conversions + 1.1)
    return np.clip(np.floor(signal + 0.5), 0, 1023).astype(int)


def test_sfdr_ideal_quantiser():
    result = linearity.sfdr_db(sine_codes(), CYCLES, CONVERSIONS)
    assert result.sfdr_db > 78


@pytest.mark.parametrize("harmonic", [2, 3])
def test_sfdr_known_harmonic(harmonic):
    result = linearity.sfdr_db(sine_codes([(harmonic * CYCLES, -70)]), CYCLES, CONVERSIONS)
    assert result.sfdr_db == pytest.approx(70, abs=1)
    assert result.spur_bin == harmonic * CYCLES


@pytest.mark.parametrize("second, third", [(-70, -76), (-76, -70)])
def test_sfdr_worst_either_order(second, third):
    result = linearity.sfdr_db(sine_codes([(2 * CYCLES, second), (3 * CYCLES, third)]), CYCLES, CONVERSIONS)
    assert result.sfdr_db == pytest.approx(70, abs=1)
    assert result.spur_bin == (2 if second > third else 3) * CYCLES


def test_sfdr_nyquist_tone():
    # A tone at Nyquist in phase with the samples has power a^2, against A^2 / 2 for the sine
    sample = np.arange(CONVERSIONS)
    tone = AMPLITUDE * 10 ** (-70 / 20)
    signal = 511.5 + AMPLITUDE * np.cos(2 * math.pi * CYCLES * sample / CONVERSIONS + 0.3)
    codes = np.floor(signal + tone * np.cos(math.pi * sample) + 0.5).astype(int)
    result = linearity.sfdr_db(codes, CYCLES, CONVERSIONS)
    assert result.spur_bin == CONVERSIONS // 2
    assert result.sfdr_db == pytest.approx(10 * math.log10(0.5 * AMPLITUDE ** 2 / tone ** 2), abs=0.5)


@pytest.mark.parametrize("codes, cycles, conversions, reason", [
    (sine_codes()[:-1], CYCLES, CONVERSIONS, "expected 4096 conversions"),
    (sine_codes(cycles=128), 128, CONVERSIONS, "not coprime"),
    (sine_codes(amplitude=515), CYCLES, CONVERSIONS, "clips"),
    (sine_codes(cycles=2049), 2049, CONVERSIONS, "Nyquist"),
    (sine_codes(), 131, CONVERSIONS, "check the cycles"),
])
def test_sfdr_rejects(codes, cycles, conversions, reason):
    with pytest.raises(linearity.LinearityError, match=reason):
        linearity.sfdr_db(codes, cycles, conversions)


def test_sine_command(tmp_path):
    path = write_codes(tmp_path / "sine.txt", sine_codes([(2 * CYCLES, -70)]))
    result = run("sine", path, "--cycles", CYCLES)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"sfdr_db"}
    assert result.figures["sfdr_db"] == pytest.approx(70, abs=1)
    assert f"largest spur in bin {2 * CYCLES}" in result.stderr

    assert_fails(run("sine", path, "--cycles", CYCLES, "--conversions", 4000), "expected 4000 conversions")
    assert_fails(run("sine", path, "--cycles", 128), "not coprime")


# Missing and garbled input

def good_transitions(tmp_path):
    return write_transitions(tmp_path / "data.txt", ideal_levels()), ["transitions"]


def good_histogram(tmp_path):
    return write_codes(tmp_path / "data.txt", ramp_codes(ideal_levels(), -3, 1027)), ["histogram"]


def good_sine(tmp_path):
    return write_codes(tmp_path / "data.txt", sine_codes()), ["sine", "--cycles", CYCLES]


GOOD = [good_transitions, good_histogram, good_sine]


def edit_line(text, index, change):
    lines = text.splitlines()
    lines[index] = change(lines[index])
    return "\n".join(lines) + "\n"


GARBLE = {
    "no end marker": ("end marker", lambda text: "\n".join(text.splitlines()[:-1]) + "\n"),
    "cut short": ("end marker", lambda text: "\n".join(text.splitlines()[:-40]) + "\n"),
    "wrong count": ("end marker gives", lambda text: edit_line(text, -1, lambda line: "# done 17")),
    "garbled marker": ("garbled end marker", lambda text: edit_line(text, -1, lambda line: "# done many")),
    "line after marker": ("follows the end marker", lambda text: text + "12\n"),
    "garbled line": ("line 6", lambda text: edit_line(text, 5, lambda line: line + "x")),
    "extra field": ("line 9", lambda text: edit_line(text, 8, lambda line: line + " 3")),
    "blank line": ("line 4", lambda text: edit_line(text, 3, lambda line: "")),
    "empty": ("end marker", lambda text: ""),
}


@pytest.mark.parametrize("good", GOOD)
def test_good_input_passes(tmp_path, good):
    path, arguments = good(tmp_path)
    result = run(arguments[0], path, *arguments[1:])
    assert result.code == 0, result.stderr
    assert result.figures


@pytest.mark.parametrize("good", GOOD)
def test_missing_file(tmp_path, good):
    path, arguments = good(tmp_path)
    path.unlink()
    assert_fails(run(arguments[0], path, *arguments[1:]), "cannot read")


@pytest.mark.parametrize("garble", GARBLE)
@pytest.mark.parametrize("good", GOOD)
def test_garbled_input(tmp_path, good, garble):
    path, arguments = good(tmp_path)
    reason, change = GARBLE[garble]
    path.write_text(change(path.read_text()))
    result = run(arguments[0], path, *arguments[1:])
    assert_fails(result, reason)
    assert len(result.stderr.strip().splitlines()) == 1


BAD_TRANSITION = {
    "700 nan": "transition 700 is missing",
    "701 0.33": "expected 700",
    "700 0.5.1": "non-numeric level",
}

BAD_CODE = {
    "1024": "above 1023",
    "-3": "not a code",
    "5.5": "not a code",
}


@pytest.mark.parametrize("line", BAD_TRANSITION)
def test_transitions_file_rejects(tmp_path, line):
    path, _ = good_transitions(tmp_path)
    path.write_text(edit_line(path.read_text(), 700, lambda old: line))
    assert_fails(run("transitions", path), BAD_TRANSITION[line])


@pytest.mark.parametrize("line", BAD_CODE)
def test_codes_file_rejects(tmp_path, line):
    path, _ = good_histogram(tmp_path)
    path.write_text(edit_line(path.read_text(), 700, lambda old: line))
    assert_fails(run("histogram", path), BAD_CODE[line])
