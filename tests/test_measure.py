# Tests of the bench measurement script

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"

COUNTS = 1024
PERIOD = 5e-9
START = 1.3e-6
GRID = PERIOD / 4
BITS = [f"v(code{index})" for index in range(10)]
CODE_OPTIONS = ["--bits", ",".join(BITS), "--valid", "v(valid)", "--ovr", "v(ovr)", "--threshold", "0.9"]

# A short frame keeps the files small. Count 0 of frame 2 is at START.
FRAME_CYCLES = 150
SAMPLE_OFF = 30
COUNT_START = 80
FRAME_TABLE = f"""* test frame table
.param frame_cycles={FRAME_CYCLES}
.param cycle_sample_on=140
.PARAM\tcycle_sample_off={SAMPLE_OFF} cycle_track_off=31
.param cycle_count_start = {COUNT_START}
"""
T0 = START - (2 * FRAME_CYCLES + COUNT_START) * PERIOD
BENCH_FRAME_TABLE = SCRIPT.parent / "frame.inc"


@pytest.fixture(autouse=True)
def frame_file(tmp_path):
    path = tmp_path / "frame.inc"
    path.write_text(FRAME_TABLE)
    return path


def window(path, t0=T0, counts=COUNTS, period=PERIOD):
    return ["--frame-table", path, f"--t0={t0}", "--period", period, "--counts", counts]


def write_table(path, columns):
    """Write columns as ngspice's wrdata does, scale first."""
    data = np.column_stack(list(columns.values()))
    lines = [" " + " ".join(f"{name:<15}" for name in columns)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            name, value = line.split(" = ")
            self.figures[name] = float(value)


def run_script(script, *args):
    return Result(subprocess.run([sys.executable, str(script), *map(str, args)],
                                 capture_output=True, text=True, timeout=60))


def run(*args):
    return run_script(SCRIPT, *args)


def assert_fails(result, reason):
    assert result.code != 0
    assert result.stdout == ""
    assert reason in result.stderr.strip().splitlines()[-1]


# Ramp with a known bow

def bow(count, quadratic, cubic):
    """Discrete Gram polynomials of degree 2 and 3, orthogonal to any line over the counts."""
    centred = count - (COUNTS - 1) / 2
    return (quadratic * (centred ** 2 - (COUNTS ** 2 - 1) / 12)
            + cubic * (centred ** 3 - centred * (3 * COUNTS ** 2 - 7) / 20))


QUADRATIC_END = (COUNTS - 1) * (COUNTS - 2) / 6
CUBIC_END = bow(COUNTS - 1, 0, 1)


def ramp_file(path, slope, quadratic=0.0, cubic=0.0, step=GRID, flat=True, edges=(0.0, 0.0), period=PERIOD):
    """Flat reset level, a ramp from count 0 of frame 2 at START, then flat at its top. The level
    at the sampling edges of frames 1 and 2 is moved by edges for four counts around each edge."""
    t0 = START - (2 * FRAME_CYCLES + COUNT_START) * period
    sampling = [t0 + (frame * FRAME_CYCLES + SAMPLE_OFF) * period for frame in (1, 2)]
    time = np.arange(min(0, sampling[0] - 10 * period), START + (COUNTS + 40) * period, step)
    count = (time - START) / period
    if flat:
        count = np.clip(count, 0, COUNTS - 1)
    voltage = 0.45 + slope * count + bow(count, quadratic, cubic)
    for edge, shift in zip(sampling, edges):
        voltage[np.abs(time - edge) < 4 * period] += shift
    return write_table(path, {"time": time, "v(ramp)": voltage, "v(other)": 1.8 - voltage})


def run_ramp(path, period=PERIOD, frame=2, t0=None):
    t0 = START - (2 * FRAME_CYCLES + COUNT_START) * period if t0 is None else t0
    return run("ramp", path, "--column", "v(ramp)", "--frame", frame,
               *window(path.parent / "frame.inc", t0=t0, period=period))


@pytest.mark.parametrize("quadratic_mv, cubic_mv, expected_mv", [
    (0.2, 0.0, 0.2),      # equal ends
    (0.2, 0.05, 0.25),    # worst at the end
    (0.2, -0.05, 0.25),   # worst at the start
    (-0.2, 0.05, 0.25),   # worst at the start, below the line
    (-0.2, -0.05, 0.25),  # worst at the end, below the line
])
def test_ramp_deviation(tmp_path, quadratic_mv, cubic_mv, expected_mv):
    path = ramp_file(tmp_path / "ramp.dat", 0.68e-3,
                     quadratic_mv * 1e-3 / QUADRATIC_END, cubic_mv * 1e-3 / CUBIC_END)
    result = run_ramp(path)
    assert result.code == 0, result.stderr
    assert result.figures["deviation_mv"] == pytest.approx(expected_mv, rel=1e-3)
    assert result.figures["slope_mv_per_count"] == pytest.approx(0.68, rel=1e-6)
    assert result.figures["span_v"] == pytest.approx(0.68e-3 * COUNTS, rel=1e-6)


@pytest.mark.parametrize("slope", [0.0, -0.5e-3])
def test_ramp_flat_or_falling(tmp_path, slope):
    assert_fails(run_ramp(ramp_file(tmp_path / "ramp.dat", slope)), "does not rise")


@pytest.mark.parametrize("span, passes", [
    (0.330, False),
    (0.340, True),     # fs_hot_highrc reads 0.350
    (0.710, True),     # ss_cold reads 0.645
    (0.725, False),
    (0.944, False),    # twice tt
])
def test_ramp_span_range(tmp_path, span, passes):
    result = run_ramp(ramp_file(tmp_path / "ramp.dat", span / COUNTS))
    if passes:
        assert result.code == 0, result.stderr
        assert result.figures["span_v"] == pytest.approx(span, rel=1e-6)
    else:
        assert_fails(result, "outside 0.336 to 0.717 V")


def test_ramp_span_range_follows_period(tmp_path):
    # a count of 10 ns doubles the range to 0.671 to 1.434 V
    assert run_ramp(ramp_file(tmp_path / "ramp.dat", 0.8 / COUNTS, period=2 * PERIOD), period=2 * PERIOD).code == 0
    assert_fails(run_ramp(ramp_file(tmp_path / "ramp.dat", 0.6 / COUNTS, period=2 * PERIOD), period=2 * PERIOD),
                 "outside 0.671 to 1.434 V")


@pytest.mark.parametrize("edges, expected_lsb", [
    ((0.0, 0.1e-3), 0.2),     # this frame higher
    ((0.1e-3, 0.0), 0.2),     # and lower
    ((0.2e-3, -0.05e-3), 0.5),
    ((0.0, 0.0), 0.0),
])
def test_ramp_sample_shift(tmp_path, edges, expected_lsb):
    result = run_ramp(ramp_file(tmp_path / "ramp.dat", 0.5e-3, edges=edges))
    assert result.code == 0, result.stderr
    assert result.figures["sample_shift_lsb"] == pytest.approx(expected_lsb, abs=1e-6)
    assert result.figures["sample_shift_mv"] == pytest.approx(expected_lsb * 0.5, abs=1e-6)


def test_ramp_needs_frame_before(tmp_path):
    assert_fails(run_ramp(ramp_file(tmp_path / "ramp.dat", 0.5e-3), frame=0), "frame before")


def test_ramp_bench_frame_table(tmp_path):
    # count 0 of frame 2 falls on START with the benches' own table too
    cycles = {}
    for line in BENCH_FRAME_TABLE.read_text().splitlines():
        if line.startswith(".param"):
            name, value = line.split()[1].split("=")
            cycles[name] = int(value)
    t0 = START - (2 * cycles["frame_cycles"] + cycles["cycle_count_start"]) * PERIOD
    time = np.arange(t0, START + (COUNTS + 40) * PERIOD, GRID)
    count = np.clip((time - START) / PERIOD, -300, COUNTS - 1)
    path = write_table(tmp_path / "ramp.dat", {"time": time, "v(ramp)": 0.45 + 0.5e-3 * count})
    result = run("ramp", path, "--column", "v(ramp)", "--frame", 2, *window(BENCH_FRAME_TABLE, t0=t0))
    assert result.code == 0, result.stderr
    assert result.figures["slope_mv_per_count"] == pytest.approx(0.5, rel=1e-6)
    assert result.figures["deviation_mv"] < 1e-4


def test_ramp_interpolates_between_rows(tmp_path):
    result = run_ramp(ramp_file(tmp_path / "ramp.dat", 0.68e-3, step=3.7 * PERIOD, flat=False))
    assert result.code == 0, result.stderr
    assert result.figures["slope_mv_per_count"] == pytest.approx(0.68, rel=1e-6)
    assert result.figures["deviation_mv"] < 1e-4


@pytest.mark.parametrize("shift", [-(2 * FRAME_CYCLES + COUNT_START + 5) * PERIOD, 60 * PERIOD])
def test_ramp_window_outside_data(tmp_path, shift):
    assert_fails(run_ramp(ramp_file(tmp_path / "ramp.dat", 0.68e-3), t0=T0 + shift), "outside the data")


# Frame table

@pytest.mark.parametrize("text, reason", [
    (None, "cannot read"),
    ("", "no cycles"),
    ("* only a comment\n", "no cycles"),
    (FRAME_TABLE.replace(".param cycle_count_start", "*.param cycle_count_start"), "has no cycle_count_start"),
    (FRAME_TABLE.replace(".param frame_cycles=150", ".param frame_cycles=0"), "must be positive"),
    (FRAME_TABLE.replace("=140", "=14o"), "not a whole number"),
    (FRAME_TABLE.replace("=140", "={frame_cycles-10}"), "not a whole number"),
    (FRAME_TABLE.replace("=140", "=140.5"), "not a whole number"),
    (FRAME_TABLE.replace("=140", "="), "line 3 is not a list"),
    (FRAME_TABLE.replace("cycle_track_off=31", "cycle_track_off 31"), "line 4 is not a list"),
    (FRAME_TABLE.replace(".param cycle_sample_on", ".parm cycle_sample_on"), "line 3 is neither"),
    (FRAME_TABLE.replace(".param cycle_sample_on=140", "cycle_sample_on=140"), "line 3 is neither"),
    (FRAME_TABLE.replace(".param cycle_sample_on=140", ".param"), "line 3 is neither"),
    (FRAME_TABLE + ".param cycle_sample_off=31\n", "given twice"),
    (FRAME_TABLE + "+ cycle_end=1104\n", "line 6 is neither"),
])
def test_frame_table_rejects(tmp_path, frame_file, text, reason):
    if text is None:
        frame_file.unlink()
    else:
        frame_file.write_text(text)
    assert_fails(run_ramp(ramp_file(tmp_path / "ramp.dat", 0.5e-3)), reason)


def test_frame_table_cycles_move_the_window(tmp_path, frame_file):
    # count 0 ten cycles later puts the bow's ends elsewhere, so the fit sees a step in the data
    frame_file.write_text(FRAME_TABLE.replace(f"= {COUNT_START}", f"= {COUNT_START + 10}"))
    result = run_ramp(ramp_file(tmp_path / "ramp.dat", 0.5e-3))
    assert result.code == 0, result.stderr
    assert result.figures["deviation_mv"] > 1


# Code strobes

def code_columns(strobes, end, ramp_slope=None, lead_in=24):
    """Valid pulses of one cycle. Bits and ovr hold the frame's values only inside the
    pulse, one row in from each edge, and their complements elsewhere."""
    rows = round(end / GRID)
    width = round(PERIOD / GRID)
    time = np.arange(rows) * GRID
    valid = np.zeros(rows)
    codes = np.zeros(rows, dtype=int)
    overrange = np.zeros(rows, dtype=int)
    for start, code, over in strobes:
        first = round(start / GRID)
        codes[first:] = ~code & 1023
        overrange[first:] = 1 - over
        codes[first + 1:first + width - 1] = code
        overrange[first + 1:first + width - 1] = over
        valid[first:first + width] = 1.8
    columns = {"time": time, "v(valid)": valid, "v(ovr)": 1.8 * overrange}
    for bit, name in enumerate(BITS):
        columns[name] = 1.8 * ((codes >> bit) & 1)
    if ramp_slope is not None:
        count = np.clip((time - START) / PERIOD, -lead_in, COUNTS - 1)
        columns["v(rampcopy)"] = 0.45 + ramp_slope * count
    return columns


# Count 0 of the settled frame 1 is at START, its sampling edge 50 counts before.
WAKE_T0 = START - (FRAME_CYCLES + COUNT_START) * PERIOD
WAKE_VIN = 38.4e-3
WAKE_COUNTS = 1000


def wakeup_options(frame_path, vin=WAKE_VIN):
    return [*CODE_OPTIONS, "--vin", vin, "--ramp-column", "v(rampcopy)",
            *window(frame_path, t0=WAKE_T0, counts=WAKE_COUNTS)]


def run_wakeup(tmp_path, strobes, slope=0.5e-3, lead_in=24, vin=WAKE_VIN):
    path = write_table(tmp_path / "wakeup.dat", code_columns(strobes, 7e-6, slope, lead_in))
    return run("wakeup", path, *wakeup_options(tmp_path / "frame.inc", vin))


@pytest.mark.parametrize("codes, expected", [
    ((63, 64, 67), 3),      # first conversion above the settled one
    ((63, 67, 64), 3),      # and below it
    ((700, 55, 55), 0),
])
def test_wakeup_known_codes(tmp_path, codes, expected):
    result = run_wakeup(tmp_path, [(1e-6, codes[0], 0), (2e-6, codes[1], 0), (4e-6, codes[2], 0)])
    assert result.code == 0, result.stderr
    assert result.figures["settled_code"] == codes[1]
    assert result.figures["first_code"] == codes[2]
    assert result.figures["code_error_lsb"] == expected
    assert "strobe 2" in result.stderr


def test_wakeup_reads_lsb_first(tmp_path):
    # read MSB first, codes 65 and 66 would be 520 and 264
    result = run_wakeup(tmp_path, [(1e-6, 7, 0), (2e-6, 65, 0), (4e-6, 66, 0)])
    assert result.code == 0, result.stderr
    assert (result.figures["settled_code"], result.figures["first_code"]) == (65, 66)
    assert result.figures["code_error_lsb"] == 1


# 38.4 mV at 0.5 mV per count with 24 counts of lead-in is 52.8 counts. The delay adds 6 to 10
# counts and the quantization 1, and 4 mV of offset 8 counts either way, so 51 to 71 pass.
@pytest.mark.parametrize("settled, passes", [(50, False), (51, True), (71, True), (72, False)])
def test_wakeup_settled_code_edges(tmp_path, settled, passes):
    result = run_wakeup(tmp_path, [(1e-6, 7, 0), (2e-6, settled, 0), (4e-6, settled, 0)])
    if passes:
        assert result.code == 0, result.stderr
        assert result.figures["settled_excess_counts"] == pytest.approx(settled - 52.8, abs=1e-6)
    else:
        assert_fails(result, f"settled code {settled} is outside 50.8 to 71.8")


@pytest.mark.parametrize("codes", [(0, 0), (1, 1), (30, 30), (120, 120)])
def test_wakeup_same_wrong_code(tmp_path, codes):
    # both frames agree, as with TRIP stuck, but not with the input
    result = run_wakeup(tmp_path, [(1e-6, 7, 0), (2e-6, codes[0], 0), (4e-6, codes[1], 0)])
    assert_fails(result, f"settled code {codes[0]} is outside")


@pytest.mark.parametrize("options, reason", [
    ({"slope": 1e-3}, "outside 16.4 to 29.4"),          # twice the slope
    ({"lead_in": 0}, "outside 74.8 to 95.8"),           # no lead-in
    ({"vin": 2 * WAKE_VIN}, "outside 127.6 to 148.6"),
    ({"slope": 0.0}, "does not rise"),
    ({"slope": -0.5e-3}, "does not rise"),
])
def test_wakeup_prediction(tmp_path, options, reason):
    assert_fails(run_wakeup(tmp_path, [(1e-6, 7, 0), (2e-6, 61, 0), (4e-6, 61, 0)], **options), reason)


@pytest.mark.parametrize("strobes, reason", [
    ([(1e-6, 5, 0), (2e-6, 5, 0)], "expected 3 frames"),
    ([(1e-6, 5, 0), (2e-6, 5, 0), (3e-6, 5, 0), (4e-6, 5, 0)], "expected 3 frames"),
    ([(1e-6, 5, 0), (2e-6, 1023, 1), (4e-6, 5, 0)], "frame 1 is an overrange"),
])
def test_wakeup_rejects(tmp_path, strobes, reason):
    assert_fails(run_wakeup(tmp_path, strobes), reason)


def test_codes_valid_high_at_end(tmp_path):
    columns = code_columns([(1e-6, 5, 0), (2e-6, 60, 0), (3e-6, 60, 0)], 7e-6, 0.5e-3)
    columns["v(valid)"][-3:] = 1.8
    path = write_table(tmp_path / "codes.dat", columns)
    assert_fails(run("wakeup", path, *wakeup_options(tmp_path / "frame.inc")), "still high")


def test_codes_no_strobe(tmp_path):
    columns = code_columns([(1e-6, 5, 0)], 7e-6, 0.5e-3)
    columns["v(valid)"][:] = 0
    path = write_table(tmp_path / "codes.dat", columns)
    assert_fails(run("wakeup", path, *wakeup_options(tmp_path / "frame.inc")), "never rises")


# Code steps against the ramp slope

FRAME_TIMES = [1e-6, 2.5e-6, 4e-6, 5.5e-6]


def run_steps(tmp_path, codes, vin="0.03,0.06,0.09", slope=1e-3, first=(1023, 1), overrange=(0, 0, 0)):
    strobes = [(FRAME_TIMES[0], *first)]
    strobes += [(time, code, over) for time, code, over in zip(FRAME_TIMES[1:], codes, overrange)]
    path = write_table(tmp_path / "steps.dat", code_columns(strobes, 7e-6, slope))
    return run("steps", path, *CODE_OPTIONS, "--vin", vin, "--ramp-column", "v(rampcopy)", "--frame", 2,
               *window(tmp_path / "frame.inc"))


@pytest.mark.parametrize("codes, vin, expected", [
    ((20, 53, 82), "0.03,0.06,0.09", 3),    # predicted 30 30 60, errors +3 -1 +2, worst pair first
    ((20, 51, 83), "0.03,0.06,0.09", 3),    # errors +1 +2 +3, worst pair last
    ((20, 46, 78), "0.03,0.06,0.09", 4),    # errors -4 +2 -2, worst below the prediction
    ((80, 22, 53), "0.09,0.03,0.06", 3),    # predicted -60 30 -30, errors +2 +1 +3
])
def test_steps_worst_pair(tmp_path, codes, vin, expected):
    result = run_steps(tmp_path, codes, vin)
    assert result.code == 0, result.stderr
    assert result.figures["step_error_lsb"] == pytest.approx(expected, abs=1e-4)
    assert [result.figures[f"code_{frame}"] for frame in (1, 2, 3)] == list(codes)
    assert result.figures["slope_mv_per_count"] == pytest.approx(1.0, rel=1e-6)


def test_steps_known_slope(tmp_path):
    # 0.47 mV per count predicts 42.553 counts per 20 mV, so codes 10 53 95 miss by +0.447 -0.553 -0.106
    result = run_steps(tmp_path, (10, 53, 95), vin="0.01,0.03,0.05", slope=0.47e-3)
    assert result.code == 0, result.stderr
    assert result.figures["step_error_lsb"] == pytest.approx(0.02 / 0.47e-3 - 42, abs=1e-4)
    assert result.figures["slope_mv_per_count"] == pytest.approx(0.47, rel=1e-6)


@pytest.mark.parametrize("options, reason", [
    ({"first": (1023, 0)}, "frame 0"),
    ({"first": (1000, 1)}, "frame 0"),
    ({"codes": (20, 0, 100)}, "frame 2"),
    ({"codes": (20, 80, 1023), "overrange": (0, 0, 1)}, "frame 3"),
    ({"codes": (128, 80, 100)}, "frame 1"),
    ({"codes": (20, 80)}, "expected 4 frames"),
    ({"slope": -0.5e-3}, "does not rise"),
])
def test_steps_rejects(tmp_path, options, reason):
    arguments = {"codes": (20, 80, 100)}
    arguments.update(options)
    assert_fails(run_steps(tmp_path, **arguments), reason)


# Phase margin

def loop_file(path, gain=1000.0, pole=1e4, delay=5e-9, bump=0.0):
    """One pole and a delay, with an optional real bump at 50 MHz that lifts |T| above 1 again."""
    frequency = np.logspace(1, 9, 801)
    loop = gain / (1 + 1j * frequency / pole) * np.exp(-2j * math.pi * frequency * delay)
    loop *= 1 + bump * np.exp(-((np.log10(frequency) - math.log10(5e7)) / 0.1) ** 2)
    return write_table(path, {"frequency": frequency, "tr": loop.real, "ti": loop.imag})


def one_pole_margin(gain, pole, delay):
    unity = pole * math.sqrt(gain ** 2 - 1)
    return unity, 180 - math.degrees(math.atan(unity / pole)) - 360 * unity * delay


@pytest.mark.parametrize("delay, bump", [
    (5e-9, 0.0),
    (30e-9, 0.0),   # phase passes -180 below the crossing, so it must be unwrapped
    (5e-9, 30.0),   # |T| crosses 1 again near 60 MHz, the first crossing counts
])
def test_margin_one_pole_and_delay(tmp_path, delay, bump):
    result = run("margin", loop_file(tmp_path / "loop.dat", delay=delay, bump=bump), "--real", "tr", "--imag", "ti")
    assert result.code == 0, result.stderr
    unity, margin = one_pole_margin(1000.0, 1e4, delay)
    assert result.figures["ugf_hz"] == pytest.approx(unity, rel=1e-3)
    assert result.figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("gain, reason", [(0.5, "starts below 1"), (-1000.0, "real part")])
def test_margin_rejects_start(tmp_path, gain, reason):
    result = run("margin", loop_file(tmp_path / "loop.dat", gain=gain), "--real", "tr", "--imag", "ti")
    assert_fails(result, reason)


def test_margin_prefix(tmp_path):
    result = run("margin", loop_file(tmp_path / "loop.dat"), "--real", "tr", "--imag", "ti", "--prefix", "reset_")
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"reset_ugf_hz", "reset_phase_margin_deg"}


def test_margin_never_crosses(tmp_path):
    result = run("margin", loop_file(tmp_path / "loop.dat", gain=1e9, pole=1e9), "--real", "tr", "--imag", "ti")
    assert_fails(result, "never falls")


# Missing and garbled input

def good_ramp(tmp_path):
    return ramp_file(tmp_path / "data.dat", 0.68e-3), "v(ramp)", [
        "ramp", "--column", "v(ramp)", "--frame", 2, *window(tmp_path / "frame.inc")]


def good_wakeup(tmp_path):
    columns = code_columns([(1e-6, 60, 0), (2e-6, 64, 0), (3e-6, 65, 0)], 7e-6, 0.5e-3)
    return write_table(tmp_path / "data.dat", columns), "v(valid)", [
        "wakeup", *wakeup_options(tmp_path / "frame.inc")]


def good_steps(tmp_path):
    strobes = [(1e-6, 1023, 1), (2.5e-6, 20, 0), (4e-6, 50, 0), (5.5e-6, 80, 0)]
    path = write_table(tmp_path / "data.dat", code_columns(strobes, 7e-6, 1e-3))
    return path, "v(rampcopy)", [
        "steps", *CODE_OPTIONS, "--vin", "0.03,0.06,0.09", "--ramp-column", "v(rampcopy)", "--frame", 2,
        *window(tmp_path / "frame.inc")]


def good_margin(tmp_path):
    return loop_file(tmp_path / "data.dat"), "ti", ["margin", "--real", "tr", "--imag", "ti"]


GOOD = [good_ramp, good_wakeup, good_steps, good_margin]


def edit_row(text, row, change):
    lines = text.splitlines()
    fields = lines[row].split()
    lines[row] = " ".join(change(fields))
    return "\n".join(lines) + "\n"


def swap_scale(text):
    lines = text.splitlines()
    middle = len(lines) // 2
    first, second = lines[middle].split(), lines[middle + 1].split()
    first[0], second[0] = second[0], first[0]
    lines[middle], lines[middle + 1] = " ".join(first), " ".join(second)
    return "\n".join(lines) + "\n"


GARBLE = {
    "non-numeric field": lambda text: edit_row(text, 5, lambda fields: fields[:1] + ["1.2e-0x"] + fields[2:]),
    "truncated last row": lambda text: edit_row(text, -1, lambda fields: fields[:-1]),
    "truncated middle row": lambda text: edit_row(text, 7, lambda fields: fields[:-1]),
    "nan": lambda text: edit_row(text, 3, lambda fields: fields[:1] + ["nan"] + fields[2:]),
    "scale not increasing": swap_scale,
    "no rows": lambda text: text.splitlines()[0] + "\n",
    "empty": lambda text: "",
}


@pytest.mark.parametrize("good", GOOD)
def test_good_input_passes(tmp_path, good):
    path, _, arguments = good(tmp_path)
    result = run(arguments[0], path, *arguments[1:])
    assert result.code == 0, result.stderr
    assert result.figures


@pytest.mark.parametrize("good", GOOD)
def test_repeated_time_passes(tmp_path, good):
    # ngspice can print two time points that differ only below its printed digits
    path, _, arguments = good(tmp_path)
    lines = path.read_text().splitlines()
    lines.insert(9, lines[9])
    path.write_text("\n".join(lines) + "\n")
    result = run(arguments[0], path, *arguments[1:])
    assert result.code == 0, result.stderr


@pytest.mark.parametrize("good", GOOD)
def test_missing_file(tmp_path, good):
    path, _, arguments = good(tmp_path)
    path.unlink()
    assert_fails(run(arguments[0], path, *arguments[1:]), "cannot read")


@pytest.mark.parametrize("good", GOOD)
def test_missing_column(tmp_path, good):
    path, column, arguments = good(tmp_path)
    text = path.read_text()
    header, rest = text.split("\n", 1)
    path.write_text(header.replace(column, "v(unused)") + "\n" + rest)
    assert_fails(run(arguments[0], path, *arguments[1:]), f"no column {column}")


@pytest.mark.parametrize("garble", GARBLE)
@pytest.mark.parametrize("good", GOOD)
def test_garbled_input(tmp_path, good, garble):
    path, _, arguments = good(tmp_path)
    path.write_text(GARBLE[garble](path.read_text()))
    result = run(arguments[0], path, *arguments[1:])
    assert result.code != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# Memory of the previous frame

def run_memory(tmp_path, strobes, same="1,3,4"):
    path = write_table(tmp_path / "memory.dat", code_columns(strobes, 7e-6))
    return run("memory", path, *CODE_OPTIONS, "--same", same)


def memory_strobes(codes, first=(1023, 1)):
    frames = [first] + [(code, 0) for code in codes]
    return [(1e-6 + index * 1e-6, code, over) for index, (code, over) in enumerate(frames)]


@pytest.mark.parametrize("codes, expected", [
    ((19, 635, 19, 19), 0),
    ((18, 635, 19, 19), 1),     # first code after the overrange frame low
    ((19, 635, 21, 19), 2),     # code after the high one high
    ((21, 635, 19, 18), 3),     # worst pair in the other order
])
def test_memory_spread(tmp_path, codes, expected):
    result = run_memory(tmp_path, memory_strobes(codes))
    assert result.code == 0, result.stderr
    assert result.figures["memory_lsb"] == expected
    assert result.figures["code_2"] == 635


@pytest.mark.parametrize("strobes, same, reason", [
    (memory_strobes((19, 635, 19, 19), first=(500, 0)), "1,3,4", "not an overrange frame"),
    (memory_strobes((19, 635, 19, 19)), "1,3,9", "--same"),
    (memory_strobes((19, 635, 19, 19)), "1", "--same"),
    (memory_strobes((19, 635, 19, 19)), "1,x", "--same needs frame numbers"),
])
def test_memory_rejects(tmp_path, strobes, same, reason):
    result = run_memory(tmp_path, strobes, same)
    assert_fails(result, reason)
