#!/usr/bin/env python3
# Linearity and spectrum figures from model runs

import argparse
import csv
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BITS = 10
FULL_SCALE = (1 << BITS) - 1
TRANSITIONS = FULL_SCALE
MIN_HITS = 64

END_MARKER = re.compile(r"#\s*done\s+(\d+)")
TRANSITION_LINE = re.compile(r"\s*(\d+)\s+(\S+)\s*")
CODE_LINE = re.compile(r"\s*(\d+)\s*")


class LinearityError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Raise on bad arguments so that they fail on one line like bad data
    def error(self, message):
        raise LinearityError(message)


class StaticLinearity(NamedTuple):
    codes: np.ndarray
    inl: np.ndarray
    dnl: np.ndarray
    inl_max: float
    dnl_max: float
    lsb: float
    offset: float


class Histogram(NamedTuple):
    codes: np.ndarray
    hits: np.ndarray
    dnl: np.ndarray
    dnl_max: float
    hits_min: int


class Spectrum(NamedTuple):
    sfdr_db: float
    spur_bin: int


def note(text):
    print(text, file=sys.stderr, flush=True)


# Data files

def read_records(path):
    """Data lines of a model harness file as (line number, text), after checking its end marker."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LinearityError(f"cannot read {path}: {error}") from None

    # Split comments, the end marker and data
    records = []
    marker = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if marker is not None:
            raise LinearityError(f"{path}: line {number} follows the end marker at line {marker[0]}")
        if text.startswith("#"):
            if re.match(r"#\s*done\b", text):
                found = END_MARKER.fullmatch(text)
                if not found:
                    raise LinearityError(f"{path}: line {number} is a garbled end marker: {text!r}")
                marker = (number, int(found.group(1)))
            continue
        records.append((number, line))

    # Check the end marker against the count
    if marker is None:
        raise LinearityError(f"{path}: no end marker '# done N', the run did not finish")
    if marker[1] != len(records):
        raise LinearityError(f"{path}: end marker gives {marker[1]} lines, the file holds {len(records)}")
    if not records:
        raise LinearityError(f"{path}: no data lines")
    return records


def read_transitions(path):
    """Transition levels in V from 'k level' lines, k counting from 1 without gaps."""
    levels = []
    for number, line in read_records(path):
        found = TRANSITION_LINE.fullmatch(line)
        if not found:
            raise LinearityError(f"{path}: line {number} is not 'k level': {line.strip()!r}")
        code = int(found.group(1))
        if code != len(levels) + 1:
            raise LinearityError(f"{path}: line {number} gives transition {code}, expected {len(levels) + 1}")
        try:
            levels.append(float(found.group(2)))
        except ValueError:
            raise LinearityError(f"{path}: line {number} has a non-numeric level {found.group(2)!r}") from None
    return np.array(levels)


def read_codes(path):
    """Conversion codes, one a line, in the order converted."""
    codes = []
    for number, line in read_records(path):
        found = CODE_LINE.fullmatch(line)
        if not found:
            raise LinearityError(f"{path}: line {number} is not a code: {line.strip()!r}")
        code = int(found.group(1))
        if code > FULL_SCALE:
            raise LinearityError(f"{path}: line {number} holds code {code}, above {FULL_SCALE}")
        codes.append(code)
    return np.array(codes, dtype=int)


def check_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or not codes.size:
        raise LinearityError("no codes")
    if codes.dtype.kind not in "iu":
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise LinearityError("codes must be whole numbers")
        codes = codes.astype(int)
    outside = np.flatnonzero((codes < 0) | (codes > FULL_SCALE))
    if outside.size:
        raise LinearityError(f"conversion {outside[0]} gives code {codes[outside[0]]}, outside 0 to {FULL_SCALE}")
    return codes


# Static linearity from transition levels

def inl_dnl(levels):
    """INL and DNL in LSB against the least-squares line through the transitions T[1] to T[1023]."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size != TRANSITIONS:
        raise LinearityError(f"expected {TRANSITIONS} transitions (codes 1 to {FULL_SCALE}), got {levels.size}")
    codes = np.arange(1, TRANSITIONS + 1)

    # Check for missing and falling transitions
    missing = np.flatnonzero(~np.isfinite(levels))
    if missing.size:
        code = codes[missing[0]]
        raise LinearityError(f"transition {code} is missing ({levels[code - 1]}), it was never found")
    falling = np.flatnonzero(np.diff(levels) < 0)
    if falling.size:
        code = codes[falling[0]]
        raise LinearityError(f"transition {code + 1} ({levels[code] * 1e3:.6g} mV) is below transition "
                             f"{code} ({levels[code - 1] * 1e3:.6g} mV), the converter is not monotonic")

    # Fit the line
    centred = codes - codes.mean()
    lsb = np.dot(centred, levels - levels.mean()) / np.dot(centred, centred)
    if not lsb > 0:
        raise LinearityError(f"fitted LSB is {lsb:.6g} V, not positive")
    offset = levels.mean() - lsb * codes.mean()

    # Measure INL and DNL
    inl = (levels - offset - lsb * codes) / lsb
    dnl = np.diff(levels) / lsb - 1
    return StaticLinearity(codes, inl, dnl, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))),
                           float(lsb), float(offset))


# Static linearity from a ramp histogram

def histogram_dnl(codes, min_hits=MIN_HITS, first=1, last=FULL_SCALE - 1):
    """DNL of codes first to last from a ramp that must run past both of them."""
    codes = check_codes(codes)
    if not 1 <= first <= last <= FULL_SCALE - 1:
        raise LinearityError(f"measured codes {first} to {last} must lie within 1 to {FULL_SCALE - 1}")
    if min_hits <= 0:
        raise LinearityError(f"minimum hits per code must be positive, got {min_hits}")

    # Check that the ramp runs past the measured codes
    # The first and last code of the run are only partly crossed, so they are never measured.
    low, high = int(codes.min()), int(codes.max())
    if low >= first or high <= last:
        raise LinearityError(f"the ramp covers codes {low} to {high}, it must run past codes {first} to {last} "
                             "at both ends")

    # Count hits
    hits = np.bincount(codes, minlength=FULL_SCALE + 1)[first:last + 1]
    mean = hits.mean()
    if mean < min_hits:
        raise LinearityError(f"{mean:.4g} hits per code on average, at least {min_hits} are needed")
    dnl = hits / mean - 1
    return Histogram(np.arange(first, last + 1), hits, dnl, float(np.max(np.abs(dnl))), int(hits.min()))


# Spectrum of a coherent sine

def one_sided_power(codes):
    """Power in each bin up to Nyquist, DC removed, no window."""
    # Bins below Nyquist carry both halves of the two-sided spectrum, the Nyquist bin only one.
    codes = np.asarray(codes, dtype=float)
    power = 2 * np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if codes.size % 2 == 0:
        power[-1] /= 2
    return power


def sfdr_db(codes, cycles, conversions):
    """SFDR of a coherently sampled sine, fundamental in bin 'cycles', no window."""
    codes = check_codes(codes)
    if codes.size != conversions:
        raise LinearityError(f"expected {conversions} conversions, got {codes.size}")
    if not 0 < cycles < conversions / 2:
        raise LinearityError(f"{cycles} cycles is not between 0 and Nyquist for {conversions} conversions")
    if math.gcd(cycles, conversions) != 1:
        raise LinearityError(f"{cycles} cycles and {conversions} conversions are not coprime, "
                             "so the record does not exercise every phase")
    clipped = np.flatnonzero((codes == 0) | (codes == FULL_SCALE))
    if clipped.size:
        raise LinearityError(f"the sine clips: conversion {clipped[0]} gives code {codes[clipped[0]]}")

    power = one_sided_power(codes)

    # Compare the fundamental with the largest other bin
    others = power.copy()
    others[[0, cycles]] = 0
    spur = int(np.argmax(others))
    if power[cycles] <= 0:
        raise LinearityError(f"no signal in bin {cycles}")
    if power[spur] <= 0:
        raise LinearityError("no power outside the fundamental, the record cannot be a converter's")
    if power[spur] >= power[cycles]:
        raise LinearityError(f"bin {spur} is at least as large as the fundamental in bin {cycles}, "
                             "check the cycles")
    return Spectrum(float(10 * math.log10(power[cycles] / power[spur])), spur)


# Plot tables

def write_table(path, header, rows):
    try:
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(rows)
    except OSError as error:
        raise LinearityError(f"cannot write {path}: {error}") from None
    note(f"table: {len(rows)} rows written to {path}")


def format_number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


# Commands

def transitions(args):
    levels = read_transitions(args.file)
    note(f"transitions: {levels.size} levels from {args.file}")
    result = inl_dnl(levels)
    worst_inl = int(np.argmax(np.abs(result.inl)))
    worst_dnl = int(np.argmax(np.abs(result.dnl)))
    note(f"transitions: LSB {result.lsb * 1e3:.6g} mV, offset {result.offset * 1e3:.6g} mV, "
         f"INL {result.inl[worst_inl]:+.4f} at code {result.codes[worst_inl]}, "
         f"DNL {result.dnl[worst_dnl]:+.4f} at code {result.codes[worst_dnl]}")

    # Code 1023 has no upper transition, so its DNL field stays empty
    if args.table:
        dnl = list(result.dnl) + [None]
        rows = [(int(code), format_number(level, 9), format_number(inl), format_number(width))
                for code, level, inl, width in zip(result.codes, levels, result.inl, dnl)]
        write_table(args.table, ["code", "transition_v", "inl_lsb", "dnl_lsb"], rows)
    return [("inl_lsb", result.inl_max), ("dnl_lsb", result.dnl_max), ("lsb_mv", result.lsb * 1e3)]


def histogram(args):
    codes = read_codes(args.file)
    note(f"histogram: {codes.size} conversions from {args.file}, codes {codes.min()} to {codes.max()}")
    result = histogram_dnl(codes, args.min_hits, args.first_code, args.last_code)
    worst = int(np.argmax(np.abs(result.dnl)))
    note(f"histogram: codes {args.first_code} to {args.last_code}, {result.hits.mean():.4g} hits a code, "
         f"DNL {result.dnl[worst]:+.4f} at code {result.codes[worst]}")
    if args.table:
        rows = [(int(code), int(hits), format_number(dnl))
                for code, hits, dnl in zip(result.codes, result.hits, result.dnl)]
        write_table(args.table, ["code", "hits", "dnl_lsb"], rows)
    return [("histogram_dnl_lsb", result.dnl_max), ("hits_min", result.hits_min)]


def sine(args):
    codes = read_codes(args.file)
    conversions = codes.size if args.conversions is None else args.conversions
    note(f"sine: {codes.size} conversions from {args.file}, codes {codes.min()} to {codes.max()}")
    result = sfdr_db(codes, args.cycles, conversions)
    note(f"sine: fundamental in bin {args.cycles}, largest spur in bin {result.spur_bin}")
    return [("sfdr_db", result.sfdr_db)]


def build_parser():
    parser = Parser(prog="linearity.py", description="Linearity and spectrum figures from the files of the "
                    "model harness. Each figure is printed as 'name = number'.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("transitions",
                                  help="INL and DNL from transition levels against the best-fit line")
    command.add_argument("file", help="'k level' lines, k from 1 to 1023, level in V")
    command.add_argument("--table", help="write code, transition, INL and DNL to this CSV file")
    command.set_defaults(run=transitions)

    command = commands.add_parser("histogram", help="DNL from the code histogram of a linear ramp")
    command.add_argument("file", help="one code a line")
    command.add_argument("--min-hits", type=int, default=MIN_HITS, help="least mean hits a code")
    command.add_argument("--first-code", type=int, default=1, help="lowest code measured")
    command.add_argument("--last-code", type=int, default=FULL_SCALE - 1, help="highest code measured")
    command.add_argument("--table", help="write code, hits and DNL to this CSV file")
    command.set_defaults(run=histogram)

    command = commands.add_parser("sine", help="SFDR of a coherently sampled sine")
    command.add_argument("file", help="one code a line")
    command.add_argument("--cycles", type=int, required=True, help="sine cycles in the record")
    command.add_argument("--conversions", type=int, help="expected record length (default: the file's)")
    command.set_defaults(run=sine)
    return parser


def main(argv=None):
    return measure.run_commands(build_parser(), LinearityError, "linearity.py", argv)


if __name__ == "__main__":
    sys.exit(main())
