#!/usr/bin/env python3
# Bench figures from ngspice data files

import argparse
import math
import re
import sys

import numpy as np

LOW_CODES = 128

# Ramp span
# The span is VREF counts period / (R Cint), with 0.45 V, 461 kOhm and 10 pF by design, moved by the
# kit's corners (res_high_po sheet -14.8% to +13.8%, MIM -11.5% to +12.1%) and by the resistor's
# temperature coefficient (-2.9% at -40 C, +6.1% at 125 C, against 27 C). The range is widened by 10%
# below for the wiring across Cint (0.45 pF in the extracted core) and the OTA's finite gain, and by 5%
# above, so that it holds 0.336 to 0.717 V over 1024 counts of 5 ns.
RAMP_VREF = 0.45
RAMP_RESISTOR = 461e3
RAMP_CINT = 10e-12
RC_FASTEST = (1 - 0.148) * (1 - 0.115) * 0.971
RC_SLOWEST = (1 + 0.138) * (1 + 0.121) * 1.061
SPAN_WIDENING = (1.10, 1.05)

# Settled code
# A code is (VIN - lead-in) / slope, plus the preamp's delay (32.9 to 48.2 ns at the four corners)
# and the comparator and sampling offset (-0.48 to -1.06 mV at the corners, sigma 1.34 mV in mismatch
# at tt). The settled code must lie within the delay from 30 to 50 ns, one count of quantization and
# an offset of 4 mV either way.
PREAMP_DELAY = (30e-9, 50e-9)
CODE_OFFSET = 4e-3


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Raise on bad arguments so that they fail on one line like bad data
    def error(self, message):
        raise MeasureError(message)


class Table:
    """A wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path):
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
        self.path = path

        # Read the header and the rows
        numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
        if not numbered:
            raise MeasureError(f"{path}: empty file")
        self.names = numbered[0][1]
        rows = []
        for number, fields in numbered[1:]:
            if len(fields) != len(self.names):
                raise MeasureError(
                    f"{path}: line {number} has {len(fields)} fields, the header names {len(self.names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}: line {number} has a non-numeric field") from None
        if not rows:
            raise MeasureError(f"{path}: no data rows")
        self.values = np.array(rows)

        # Check values and scale
        # ngspice can print two time points that differ below its printed digits, so equal
        # neighbours are kept and only a scale that goes back is refused.
        bad = np.flatnonzero(~np.isfinite(self.values).all(axis=1))
        if bad.size:
            raise MeasureError(f"{path}: line {numbered[bad[0] + 1][0]} holds NaN or infinity")
        self.scale = self.values[:, 0]
        step = np.flatnonzero(np.diff(self.scale) < 0)
        if step.size:
            raise MeasureError(
                f"{path}: {self.names[0]} goes back at line {numbered[step[0] + 2][0]}")
        if self.scale[-1] <= self.scale[0]:
            raise MeasureError(f"{path}: {self.names[0]} does not increase")

    def column(self, name):
        matches = [index for index, known in enumerate(self.names) if known == name]
        if not matches:
            raise MeasureError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")
        if len(matches) > 1:
            raise MeasureError(f"{self.path}: column {name} appears {len(matches)} times")
        return self.values[:, matches[0]]


def note(text):
    print(text, file=sys.stderr, flush=True)


def name_list(text):
    # Split only at commas outside parentheses, because v(a,b) is one vector
    names = [name.strip() for name in re.split(r",(?![^()]*\))", text)]
    if not all(names):
        raise MeasureError(f"empty name in list {text!r}")
    return names


def number_list(text):
    try:
        numbers = [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasureError(f"not a list of numbers: {text!r}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"not a list of finite numbers: {text!r}")
    return numbers


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def positive(text):
    value = finite(text)
    if value <= 0:
        raise ValueError(text)
    return value


# Frame table

PARAM_ITEM = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def frame_table(path):
    """Cycles of a frame table of '.param name=cycles' lines and '*' comments."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    cycles = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        keyword, rest = (text.split(None, 1) + [""])[:2]
        if keyword.lower() != ".param" or not rest.strip():
            raise MeasureError(f"{path}: line {number} is neither a comment nor a .param line")

        # Read every name=cycles on the line, and nothing else
        position = 0
        for match in PARAM_ITEM.finditer(rest):
            if match.start() != position:
                break
            position = match.end()
            name, value = match[1].lower(), match[2]
            if not value.isdigit():
                raise MeasureError(f"{path}: line {number}: {name} is {value!r}, not a whole number of cycles")
            if name in cycles:
                raise MeasureError(f"{path}: line {number}: {name} is given twice")
            cycles[name] = int(value)
        if position == 0 or rest[position:].strip():
            raise MeasureError(f"{path}: line {number} is not a list of name=cycles")
    if not cycles:
        raise MeasureError(f"{path}: no cycles")
    return cycles


class Frames:
    """Times of frame cycles, from a frame table and a deck's frame 0."""

    def __init__(self, args):
        self.path = args.frame_table
        self.cycles = frame_table(self.path)
        self.t0 = args.t0
        self.period = args.period
        self.length = self.cycle("frame_cycles")
        if self.length <= 0:
            raise MeasureError(f"{self.path}: frame_cycles must be positive")

    def cycle(self, name):
        if name not in self.cycles:
            raise MeasureError(f"{self.path} has no {name}")
        return self.cycles[name]

    def time(self, frame, name):
        return self.t0 + (frame * self.length + self.cycle(name)) * self.period


def value_at(table, column, when):
    time = table.scale
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{column} at {when:.6g} s is outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(when, time, table.column(column)))


# Ramp fit

def ramp_samples(table, column, start, period, counts):
    if period <= 0:
        raise MeasureError("period must be positive")
    if counts < 3:
        raise MeasureError("a line fit needs at least 3 counts")
    time = table.scale
    voltage = table.column(column)
    times = start + period * np.arange(counts)

    # Allow a window end that differs from the data only by the rounding of printed times
    slack = 1e-3 * period
    if times[0] < time[0] - slack or times[-1] > time[-1] + slack:
        raise MeasureError(
            f"ramp window {times[0]:.6g} to {times[-1]:.6g} s is outside the data "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")
    times = np.clip(times, time[0], time[-1])
    return np.interp(times, time, voltage)


def frame_ramp(table, column, frames, frame, counts):
    """The ramp at every count of one frame, from count 0."""
    return ramp_samples(table, column, frames.time(frame, "cycle_count_start"), frames.period, counts)


def fit_line(samples):
    """Least-squares line against the count: slope in V per count and residuals."""
    centred = np.arange(len(samples)) - (len(samples) - 1) / 2
    level = samples - samples.mean()
    slope = np.dot(centred, level) / np.dot(centred, centred)
    return slope, level - slope * centred


def span_range(period, counts):
    nominal = RAMP_VREF * counts * period / (RAMP_RESISTOR * RAMP_CINT)
    return nominal / RC_SLOWEST / SPAN_WIDENING[0], nominal / RC_FASTEST * SPAN_WIDENING[1]


def rising_slope(samples, column):
    slope, residuals = fit_line(samples)
    if not slope > 0:
        raise MeasureError(f"{column} does not rise (slope {slope * 1e3:.6g} mV per count)")
    return slope, residuals


def ramp(args):
    table = Table(args.file)
    frames = Frames(args)
    if args.frame < 1:
        raise MeasureError("the ramp frame needs a frame before it")
    samples = frame_ramp(table, args.column, frames, args.frame, args.counts)
    slope, residuals = rising_slope(samples, args.column)
    note(f"ramp: {args.counts} counts of {args.column} in frame {args.frame}, "
         f"{samples[0]:.6g} V to {samples[-1]:.6g} V")

    # Check the span
    span = slope * args.counts
    low, high = span_range(frames.period, args.counts)
    if not low <= span <= high:
        raise MeasureError(f"{args.column} spans {span:.4g} V in {args.counts} counts, outside {low:.3f} to {high:.3f} V")

    # Compare the sampling edges of this frame and the one before
    levels = [value_at(table, args.column, frames.time(frame, "cycle_sample_off"))
              for frame in (args.frame - 1, args.frame)]
    shift = abs(levels[1] - levels[0])
    note(f"ramp: {levels[0]:.6g} V and {levels[1]:.6g} V at the sampling edges of frames "
         f"{args.frame - 1} and {args.frame}")
    return [
        ("deviation_mv", np.max(np.abs(residuals)) * 1e3),
        ("slope_mv_per_count", slope * 1e3),
        ("span_v", span),
        ("sample_shift_mv", shift * 1e3),
        ("sample_shift_lsb", shift / slope),
    ]


# Code strobes

def crossing(time, values, index, level):
    """Time at which values pass level between rows index - 1 and index."""
    before, after = values[index - 1], values[index]
    return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])


def read_strobes(table, args):
    """Code and overrange read at the middle of every valid pulse."""
    time = table.scale
    bits = [table.column(name) for name in name_list(args.bits)]
    overrange = table.column(args.ovr)
    valid = table.column(args.valid)
    threshold = args.threshold

    # Pair each rising crossing with the falling one after it
    high = valid > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if high[0]:
        note(f"codes: {args.valid} is high at the start, that pulse is not a strobe")
    if rises.size:
        falls = falls[falls > rises[0]]
    if falls.size < rises.size:
        raise MeasureError(f"{args.valid} is still high at the end of the data")
    if not rises.size:
        raise MeasureError(f"{args.valid} never rises through {threshold:g} V")

    # Sample bits and overrange mid-pulse
    strobes = []
    for rise, fall in zip(rises, falls):
        middle = 0.5 * (crossing(time, valid, rise, threshold) + crossing(time, valid, fall, threshold))
        code = sum(1 << index for index, bit in enumerate(bits)
                   if np.interp(middle, time, bit) > threshold)
        over = int(np.interp(middle, time, overrange) > threshold)
        note(f"strobe {len(strobes)} at {middle:.6g} s: code {code}, ovr {over}")
        strobes.append((code, over))
    return strobes


def wakeup(args):
    table = Table(args.file)
    strobes = read_strobes(table, args)
    if len(strobes) != 3:
        raise MeasureError(f"expected 3 frames (first, settled, after wake-up), found {len(strobes)}")
    for frame, (code, over) in enumerate(strobes):
        if over:
            raise MeasureError(f"frame {frame} is an overrange frame (code {code})")
    settled, first = strobes[1][0], strobes[2][0]

    # Predict the settled code from the input and the ramp of its own frame
    frames = Frames(args)
    samples = frame_ramp(table, args.ramp_column, frames, 1, args.counts)
    slope, _ = rising_slope(samples, args.ramp_column)
    lead_in = samples[0] - value_at(table, args.ramp_column, frames.time(1, "cycle_sample_off"))
    ideal = (args.vin - lead_in) / slope
    low = ideal + PREAMP_DELAY[0] / frames.period - CODE_OFFSET / slope
    high = ideal + PREAMP_DELAY[1] / frames.period + 1 + CODE_OFFSET / slope
    note(f"wakeup: lead-in {lead_in * 1e3:.4g} mV, slope {slope * 1e3:.4g} mV per count, "
         f"settled code expected from {low:.1f} to {high:.1f}")
    if not low <= settled <= high:
        raise MeasureError(f"settled code {settled} is outside {low:.1f} to {high:.1f}, "
                           f"from {args.vin * 1e3:.4g} mV and the ramp")
    return [
        ("settled_code", settled),
        ("first_code", first),
        ("settled_excess_counts", settled - ideal),
        ("code_error_lsb", abs(first - settled)),
    ]


def memory(args):
    try:
        same = [int(text) for text in name_list(args.same)]
    except ValueError:
        raise MeasureError(f"--same needs frame numbers, got {args.same}") from None
    strobes = read_strobes(Table(args.file), args)
    full_scale = (1 << len(name_list(args.bits))) - 1

    # Check the frames
    if strobes[0] != (full_scale, 1):
        raise MeasureError(f"frame 0 is not an overrange frame (code {strobes[0][0]}, ovr {strobes[0][1]})")
    if len(same) < 2 or min(same) < 1 or max(same) >= len(strobes):
        raise MeasureError(f"--same needs two or more of frames 1 to {len(strobes) - 1}, got {args.same}")
    for frame in same:
        if strobes[frame][1]:
            raise MeasureError(f"frame {frame} is an overrange frame")

    # Spread of the codes that must agree
    codes = [strobes[frame][0] for frame in same]
    note(f"memory: frames {args.same} read {', '.join(str(code) for code in codes)}")
    return [(f"code_{frame}", strobes[frame][0]) for frame in range(1, len(strobes))] + [
        ("memory_lsb", max(codes) - min(codes))]


def steps(args):
    vin = number_list(args.vin)
    if len(vin) != 3:
        raise MeasureError(f"--vin needs three inputs, got {len(vin)}")
    table = Table(args.file)
    strobes = read_strobes(table, args)
    full_scale = (1 << len(name_list(args.bits))) - 1

    # Check the frames
    if len(strobes) != 1 + len(vin):
        raise MeasureError(f"expected {1 + len(vin)} frames, found {len(strobes)}")
    if strobes[0] != (full_scale, 1):
        raise MeasureError(f"frame 0 is not an overrange frame (code {strobes[0][0]}, ovr {strobes[0][1]})")
    measured = [code for code, _ in strobes[1:]]
    for frame, (code, over) in enumerate(strobes[1:], 1):
        if over or not 1 <= code < LOW_CODES:
            raise MeasureError(f"frame {frame} reads code {code}, ovr {over}, outside codes 1 to {LOW_CODES - 1}")

    # Fit the ramp
    samples = frame_ramp(table, args.ramp_column, Frames(args), args.frame, args.counts)
    slope, _ = rising_slope(samples, args.ramp_column)

    # Compare code steps with the ramp slope
    worst = 0.0
    for first, second in ((0, 1), (1, 2), (0, 2)):
        predicted = (vin[second] - vin[first]) / slope
        error = measured[second] - measured[first] - predicted
        note(f"frames {first + 1} to {second + 1}: step {measured[second] - measured[first]}, "
             f"predicted {predicted:.4f}, error {error:+.4f} LSB")
        worst = max(worst, abs(error))
    return [
        ("code_1", measured[0]),
        ("code_2", measured[1]),
        ("code_3", measured[2]),
        ("slope_mv_per_count", slope * 1e3),
        ("step_error_lsb", worst),
    ]


# Phase margin

def margin(args):
    table = Table(args.file)
    frequency = table.scale
    loop = table.column(args.real) + 1j * table.column(args.imag)
    if frequency[0] <= 0:
        raise MeasureError(f"{table.names[0]} must be positive")
    magnitude = np.abs(loop)

    # Check the loop gain at the lowest frequency
    if loop[0].real <= 0:
        raise MeasureError(
            f"T at {frequency[0]:.6g} Hz has a non-positive real part, expected +A for negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| starts below 1 at {frequency[0]:.6g} Hz")
    below = np.flatnonzero(magnitude <= 1)
    if not below.size:
        raise MeasureError(f"|T| never falls through 1 up to {frequency[-1]:.6g} Hz")
    index = below[0]

    # Interpolate the crossing in log frequency
    log_frequency = np.log(frequency[index - 1:index + 1])
    log_magnitude = np.log(np.maximum(magnitude[index - 1:index + 1], 1e-300))
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    unity = math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    phase = np.unwrap(np.angle(loop[:index + 1]))
    phase_unity = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    note(f"margin: |T| from {magnitude[0]:.6g} falls through 1 between "
         f"{frequency[index - 1]:.6g} and {frequency[index]:.6g} Hz")
    return [(args.prefix + "ugf_hz", unity), (args.prefix + "phase_margin_deg", 180 + math.degrees(phase_unity))]


def build_parser():
    parser = Parser(prog="measure.py", description="Figures from ngspice wrdata files "
                    "(set wr_singlescale, set wr_vecnames). Each figure is printed as 'name = number'.")
    commands = parser.add_subparsers(dest="command", required=True)

    def ramp_window(command):
        command.add_argument("--frame-table", required=True, help="frame cycles as .param lines")
        command.add_argument("--t0", type=finite, required=True, help="start of frame 0 in s")
        command.add_argument("--period", type=positive, required=True, help="count period in s")
        command.add_argument("--counts", type=int, required=True, help="number of counts, from count 0")

    def code_columns(command):
        command.add_argument("--bits", required=True, help="bit columns, LSB first, comma-separated")
        command.add_argument("--valid", required=True, help="strobe column")
        command.add_argument("--ovr", required=True, help="overrange column")
        command.add_argument("--threshold", type=finite, required=True, help="logic threshold in V")

    command = commands.add_parser(
        "ramp", help="best-fit deviation, slope and span of a ramp, and its shift at the sampling edge against the frame before")
    command.add_argument("file")
    command.add_argument("--column", required=True)
    command.add_argument("--frame", type=int, required=True, help="frame of the ramp, after one that samples no input")
    ramp_window(command)
    command.set_defaults(run=ramp)

    command = commands.add_parser(
        "wakeup", help="code of the first frame after wake-up against the settled frame 1 before power-down, "
        "which is checked against the input and its ramp")
    command.add_argument("file")
    code_columns(command)
    command.add_argument("--vin", type=finite, required=True, help="input in V")
    command.add_argument("--ramp-column", required=True)
    ramp_window(command)
    command.set_defaults(run=wakeup)

    command = commands.add_parser(
        "steps", help="code steps of three inputs against the ramp slope, after one overrange frame")
    command.add_argument("file")
    code_columns(command)
    command.add_argument("--vin", required=True, help="three inputs in V, in the order applied")
    command.add_argument("--ramp-column", required=True)
    command.add_argument("--frame", type=int, required=True, help="frame whose ramp gives the slope")
    ramp_window(command)
    command.set_defaults(run=steps)

    command = commands.add_parser(
        "memory", help="spread of the codes of one input read after different previous frames")
    command.add_argument("file")
    code_columns(command)
    command.add_argument("--same", required=True, help="frames that convert the same input, comma-separated")
    command.set_defaults(run=memory)

    command = commands.add_parser(
        "margin", help="unity-gain frequency and phase margin of a loop gain",
        description="T is the loop gain as a Middlebrook or Tian probe gives it, +A at DC for a "
        "negative-feedback loop. The phase is unwrapped from the lowest frequency, and the margin "
        "is 180 + phase(T) where |T| first falls through 1.")
    command.add_argument("file")
    command.add_argument("--real", required=True, help="column of Re(T)")
    command.add_argument("--imag", required=True, help="column of Im(T)")
    command.add_argument("--prefix", default="", help="put before the figure names, for a second loop")
    command.set_defaults(run=margin)
    return parser


def run_commands(parser, errors, script, argv=None):
    """Run a subcommand and print its figures, or its error on one line."""
    try:
        args = parser.parse_args(argv)
        figures = args.run(args)
    except errors as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run_commands(build_parser(), MeasureError, "measure.py", argv)


if __name__ == "__main__":
    sys.exit(main())
