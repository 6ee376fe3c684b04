#!/usr/bin/env python3
# kloslope model bench

import argparse
import functools
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
HARNESS = ROOT / "build" / "model" / "kloslope_model_tb"
CTRL_IMAGE = ROOT / "build" / "ctrl" / "kloslope_ctrl.vvp"
CTRL_IMAGE_IN_DECK = "$ROOT/build/ctrl/kloslope_ctrl.vvp"
STDCELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4")

# Leaf cells come from the sign-off netlist, never from the bench's own includes
LEAF_FILES = {
    "kloslope_bias.spice", "kloslope_integrator.spice", "kloslope_ota.spice",
    "kloslope_track_hold.spice", "kloslope_preamp.spice", "kloslope_latch.spice",
    "kloslope_level_shift.spice",
}

# Frame cycles from benches/frame.inc, and the block run's first frame at 1 us
CLOCK = 5e-9
FRAMES_T0 = 1e-6
FRAME = measure.frame_table(ROOT / "benches" / "frame.inc")
FRAME_CYCLES = FRAME["frame_cycles"]
SAMPLE_CYCLE = FRAME["cycle_sample_off"]
RAMP_START_CYCLE = FRAME["cycle_ramp_start"]
COUNT_START_CYCLE = FRAME["cycle_count_start"]
RAMP_END_CYCLE = FRAME["cycle_ramp_end"]
RAMP_CYCLES = RAMP_END_CYCLE - RAMP_START_CYCLE
COUNTS = 1024
FRAME_VIN = (0.03, 0.15, 0.3)
RAMP_FRAME = 2
SAMPLE_LEAD = 0.2e-9

# Residue table: every cycle over the start, then evenly to the ramp end
RESIDUE_START_POINTS = 32
RESIDUE_POINTS = 128

# Track-and-hold runs: input and RAMP step, chosen so X sits near VB and at two levels below it
TRACK_HOLD_RUNS = (("a", 0.0, -0.25), ("b", 0.4, 0.4), ("c", 0.5, 0.0))
CHARGE = 1e-12

# Comparator run: one pass for each ramp rate of the deck
COMPARATOR_PASSES = 3

# Settling fit window after power-down release
SETTLE_FIT = (1.0e-6, 2.5e-6)
SETTLE_FLOOR = 1e-7

# Model runs
HISTOGRAM_HITS = 66
SINE_CONVERSIONS = 4096
SINE_CYCLES = 67
SINE_FILL = 0.95


class BenchError(Exception):
    pass


def note(text):
    print(f"model bench: {text}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# Deck assembly

@functools.lru_cache(maxsize=None)
def stdcell_text():
    library = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the standard cells: {error}") from None
    blocks = []
    for cell in STDCELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise BenchError(f"{cell} is not in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def inline(path, seen=()):
    """Deck text with its includes resolved: leaf cells dropped, levels above copied in."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line.replace(CTRL_IMAGE_IN_DECK, "./cosim.vvp"))
            continue
        target = (path.parent / match.group(1)).resolve()
        if target.name in LEAF_FILES:
            continue
        if target in seen:
            raise BenchError(f"{path} includes {target} twice")
        if not target.exists():
            raise BenchError(f"{path}: include {target} is missing")
        lines.extend(inline(target, seen + (target,)))
    return lines


def write_deck(name, deck, params, run_dir):
    """The bench deck with the sign-off header, netlist and parameter overrides."""
    body = inline(BENCHES / deck)
    if not body or not body[0].startswith("*"):
        raise BenchError(f"{deck} has no title line")
    overrides = dict(params)
    overrides["vdd"] = float(environment("SIGNOFF_VDD"))
    overrides["vddd"] = float(environment("SIGNOFF_VDDD"))
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    text = [body[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            ".include stdcells.spice"]
    text += body[1:end]
    text += [f".param {key}={value:.10g}" for key, value in overrides.items()]
    text += body[end:]
    path = run_dir / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(name, deck, params, run_dir):
    """Run one deck in its own folder and return what it printed."""
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdcells.spice").write_text(stdcell_text())
    path = write_deck(name, deck, params, folder)

    # Copy the controller image for a deck with the controller in d_cosim
    # ngspice waits for ever when ivlng cannot open its image, so a missing one stops here.
    if "./cosim.vvp" in path.read_text():
        if not CTRL_IMAGE.exists():
            raise BenchError(f"{CTRL_IMAGE} is missing; run make build")
        shutil.copyfile(CTRL_IMAGE, folder / "cosim.vvp")
    note(f"{name}: ngspice {deck}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    return folder, printed(log, name)


def printed(log, name):
    """Values printed as 'name = number', in order, a list for each name."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        values.setdefault(match.group(1), []).append(value)
    for key, found in values.items():
        if not all(math.isfinite(value) for value in found):
            raise BenchError(f"{name}: {key} is not finite")
    return values


def one(values, key, name):
    found = values.get(key)
    if not found:
        raise BenchError(f"{name}: {key} was not printed")
    return found[-1]


# Block runs

def crossing_time(time, difference, after):
    """First time after 'after' at which X - Y rises through zero."""
    start = np.searchsorted(time, after)
    above = np.flatnonzero((difference[start:-1] < 0) & (difference[start + 1:] >= 0))
    if not above.size:
        raise BenchError(f"X - Y never rises through zero after {after:.6g} s")
    index = start + above[0]
    return time[index] + (0 - difference[index]) / (difference[index + 1] - difference[index]) * (
        time[index + 1] - time[index])


def charge_fit(inputs, swings):
    """Cs/Cr and the ramp swing at zero input from the ramp swings at which X returned to Y."""
    inputs = np.asarray(inputs, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if inputs.size < 3 or inputs.size != swings.size:
        raise BenchError(f"charge fit: {inputs.size} inputs against {swings.size} swings, at least 3 needed")
    ratio, intercept = np.polyfit(inputs, swings, 1)
    if not ratio > 0:
        raise BenchError(f"charge fit: Cs/Cr of {ratio:.4g} is not positive")
    residual = swings - (ratio * inputs + intercept)
    return ratio, intercept, float(np.max(np.abs(residual)))


def frames_block(run_dir):
    folder, _ = simulate("frames", "model_frames.sp", {f"vin{index}": value
                                                       for index, value in enumerate(FRAME_VIN, 1)}, run_dir)
    table = measure.Table(str(folder / "frames.txt"))
    time = table.scale
    ramp = table.column("v(xdut.ramp)")
    difference = table.column("v(xdut.x)") - table.column("v(xdut.y)")
    frames = [FRAMES_T0 + index * FRAME_CYCLES * CLOCK for index in range(4)]

    # Take the level just before each sampling edge
    # The sampling edge kicks RAMP through Sb and Cr, so the level is read before it.
    resets = [float(np.interp(start + SAMPLE_CYCLE * CLOCK - SAMPLE_LEAD, time, ramp)) for start in frames]

    # Fit the slope over the counts of the ramp frame
    frame = frames[RAMP_FRAME]
    samples = measure.ramp_samples(table, "v(xdut.ramp)", frame + COUNT_START_CYCLE * CLOCK, CLOCK, COUNTS)
    slope_per_count, _ = measure.fit_line(samples)
    slope = slope_per_count / CLOCK
    if slope <= 0:
        raise BenchError(f"frames: the ramp does not rise ({slope:.4g} V/s)")

    # Take the residue from the ramp start
    start = frame + RAMP_START_CYCLE * CLOCK
    offsets = np.concatenate([
        np.arange(RESIDUE_START_POINTS) * CLOCK,
        np.linspace(RESIDUE_START_POINTS, RAMP_CYCLES, RESIDUE_POINTS - RESIDUE_START_POINTS) * CLOCK])
    residue = np.interp(start + offsets, time, ramp) - resets[RAMP_FRAME] - slope * offsets

    # Take Cs/Cr and the offset from the ramp swing at which X returns to Y
    # X returns to its sampled level there, so a nonlinear capacitance on X does not enter.
    swings = []
    for index in (1, 2, 3):
        crossing = crossing_time(time, difference, frames[index] + RAMP_START_CYCLE * CLOCK)
        swings.append(float(np.interp(crossing, time, ramp)) - resets[index])
    input_ratio, swing_offset, residual = charge_fit(FRAME_VIN, swings)

    # Take Cr/Ctotal from X - Y against RAMP within 20 mV of the crossing
    crossing = crossing_time(time, difference, frames[RAMP_FRAME] + RAMP_START_CYCLE * CLOCK)
    near = (np.abs(difference) < 20e-3) & (np.abs(time - crossing) < 200 * CLOCK)
    if near.sum() < 10:
        raise BenchError("frames: too few points near the crossing for Cr/Ctotal")
    ramp_ratio = float(np.polyfit(ramp[near], difference[near], 1)[0])
    if not 0 < ramp_ratio < 1:
        raise BenchError(f"frames: Cr/Ctotal of {ramp_ratio:.4g} out of sense")

    note(f"frames: reset {resets[RAMP_FRAME]:.6f} V, slope {slope * 1e-6:.6f} V/us, residue "
         f"{residue.min() * 1e3:.4f} to {residue.max() * 1e3:.4f} mV, Cs/Cr {input_ratio:.5f}, swing at zero "
         f"input {swing_offset * 1e3:.4f} mV, off the line by {residual * 1e6:.1f} uV, Cr/Ct {ramp_ratio:.5f}")
    return {"ramp_reset": resets[RAMP_FRAME], "ramp_slope": slope, "residue": list(zip(offsets, residue)),
            "ramp_ratio": ramp_ratio, "input_ratio": input_ratio, "swing_offset": swing_offset,
            "charge_residual": residual}


def track_hold_block(run_dir):
    runs = []
    for name, vin, step in TRACK_HOLD_RUNS:
        _, values = simulate(f"track_hold_{name}", "model_track_hold.sp",
                             {"vin_level": vin, "ramp_step": step}, run_dir)
        runs.append({key: one(values, key, name) for key in ("diff_leak2", "diff_charged", "leak_rate")})

    # Ctotal from a known charge on X, less the leakage over the 200 ns between the readings
    first = runs[0]
    charged = first["diff_charged"] - first["diff_leak2"] - first["leak_rate"] * 200e-9
    if charged <= 0:
        raise BenchError(f"track-hold: a charge into X moved X - Y by {charged:.4g} V")
    ctotal = CHARGE / charged

    # Leakage of X against Y, at the three levels of X
    leak = sorted((run["diff_leak2"], run["leak_rate"] * ctotal) for run in runs)
    note(f"track-hold: Ctotal {ctotal * 1e12:.4f} pF, leakage into X {leak[0][1]:.3g} to {leak[-1][1]:.3g} A")
    return {"ctotal": ctotal, "leak": leak}


def comparator_figures(values):
    """Offset, gain, delay table, noise time constant and latch delay from the comparator run's prints."""
    offset = one(values, "offset_v", "comparator")
    gain = one(values, "gain", "comparator")
    band = one(values, "band_hz", "comparator")
    delays = values.get("delay", [])
    overdrives = values.get("overdrive", [])
    latch = values.get("latch_delay", [])
    if not len(delays) == len(overdrives) == len(latch) == COMPARATOR_PASSES:
        raise BenchError(f"comparator: expected {COMPARATOR_PASSES} passes, found {len(delays)} delays, "
                         f"{len(overdrives)} overdrives and {len(latch)} latch delays")
    if not gain > 1 or not band > 0:
        raise BenchError(f"comparator: gain {gain:.4g} or band {band:.4g} Hz out of sense")
    if min(delays) <= 0 or min(overdrives) <= 0:
        raise BenchError(f"comparator: delay {min(delays):.4g} s or overdrive {min(overdrives):.4g} V out of sense")
    if not 0 < min(latch) <= max(latch) < CLOCK:
        raise BenchError(f"comparator: latch delay {min(latch):.4g} to {max(latch):.4g} s, not within one count")

    # Take the slowest latch pass, since the controller samples TRIP one count after the edge
    # The preamp's first stage sets the band, and its noise correlates over one time constant.
    return {"offset": offset, "gain": gain, "delay": sorted(zip(overdrives, delays)),
            "latch_delay": max(latch), "latch_delays": latch, "noise_tau": 1 / (2 * math.pi * band)}


def comparator_block(run_dir, rate):
    _, values = simulate("comparator", "model_comparator.sp", {"rate": rate}, run_dir)
    figures = comparator_figures(values)
    delays = [delay for _, delay in figures["delay"]]
    note(f"comparator: offset {figures['offset'] * 1e6:.3f} uV, gain {figures['gain']:.1f}, "
         f"delay {min(delays) * 1e9:.2f} to {max(delays) * 1e9:.2f} ns, "
         f"latch delay {min(figures['latch_delays']) * 1e9:.3f} to {figures['latch_delay'] * 1e9:.3f} ns, "
         f"noise time constant {figures['noise_tau'] * 1e9:.2f} ns")
    return figures


def noise_block(run_dir):
    _, values = simulate("noise", "noise.sp", {}, run_dir)
    figures = {key: one(values, key, "noise") for key in (
        "ctotal_over_cs", "sampling_uv", "integrator_uv", "comparator_uv", "total_uv")}
    note(f"noise: comparator {figures['comparator_uv']:.2f} uV, sampling {figures['sampling_uv']:.2f} uV, "
         f"integrator {figures['integrator_uv']:.2f} uV at the input (.noise estimates)")
    return figures


def settling_fit(time, deviation, release):
    """Time constant and amplitude at release of an exponential fitted over the fit window."""
    window = (time >= release + SETTLE_FIT[0]) & (time <= release + SETTLE_FIT[1])
    points = deviation[window]
    if points.size < 10:
        raise BenchError("settling: too few points in the fit window")
    if np.max(np.abs(points)) < SETTLE_FLOOR:
        return SETTLE_FIT[0], 0.0
    usable = np.abs(points) >= SETTLE_FLOOR
    signs = np.sign(points[usable])
    if np.any(signs != signs[0]) or usable.sum() < 5:
        raise BenchError("settling: the deviation changes sign in the fit window")
    after = time[window][usable] - release
    slope, intercept = np.polyfit(after, np.log(np.abs(points[usable])), 1)
    if slope >= 0:
        raise BenchError("settling: the deviation grows after release")
    return -1.0 / slope, signs[0] * math.exp(intercept)


def settling_block(run_dir, gain):
    folder, _ = simulate("settling", "model_settling.sp", {}, run_dir)
    table = measure.Table(str(folder / "settling.txt"))
    time = table.scale
    ramp = table.column("v(xdut.ramp)")
    out = table.column("out")
    release = 1e-6
    tau, ramp_amplitude = settling_fit(time, ramp - ramp[-1], release)
    _, out_amplitude = settling_fit(time, out - out[-1], release)
    note(f"settling: tau {tau * 1e9:.1f} ns, ramp level {ramp_amplitude * 1e3:.4f} mV "
         f"and preamp output {out_amplitude * 1e3:.4f} mV at release")
    # The slope follows the inverting node, which the reset loop holds at the ramp level.
    return {"settle_tau": tau, "settle_slope": ramp_amplitude / ramp[-1],
            "settle_offset": -out_amplitude / gain}


def parameters(run_dir):
    frames = frames_block(run_dir)
    hold = track_hold_block(run_dir)
    rate = frames["ramp_slope"] * frames["ramp_ratio"]
    comparator = comparator_block(run_dir, rate)
    noise = noise_block(run_dir)
    settling = settling_block(run_dir, comparator["gain"])
    ctotal = hold["ctotal"]
    cr = frames["ramp_ratio"] * ctotal
    return {
        "vref_bench": 0.45,
        "ramp_reset": frames["ramp_reset"],
        "ramp_slope": frames["ramp_slope"],
        "residue": frames["residue"],
        "cs": frames["input_ratio"] * cr,
        "cr": cr,
        "ctotal": ctotal,
        "leak": hold["leak"],
        # X - Y returns to zero at a ramp swing of swing_offset with no input, and the comparator adds its own.
        "offset_x": comparator["offset"] + frames["swing_offset"] * cr / ctotal,
        "delay": comparator["delay"],
        "latch_delay": comparator["latch_delay"],
        "noise_x": noise["comparator_uv"] * 1e-6 / noise["ctotal_over_cs"],
        "noise_tau": comparator["noise_tau"],
        "noise_sample": math.hypot(noise["sampling_uv"], noise["integrator_uv"]) * 1e-6,
        **settling,
    }


def write_parameters(values, path):
    lines = [f"# written by benches/model_bench.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}"]
    for key, value in values.items():
        if isinstance(value, list):
            lines += [f"{key} {first:.10g} {second:.10g}" for first, second in value]
        else:
            lines.append(f"{key} {value:.10g}")
    path.write_text("\n".join(lines) + "\n")


# Model runs

def run_model(run_dir, params, mode, out, options):
    if not HARNESS.exists():
        raise BenchError(f"{HARNESS} is missing; run make build")
    command = [str(HARNESS), f"+kloslope_params={params}", f"+mode={mode}", f"+out={out}",
               "+kloslope_seed=1"]
    command += [f"+{key}={value:.10g}" if isinstance(value, float) else f"+{key}={value}"
                for key, value in options.items()]
    note(f"model: {mode}")
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise BenchError(f"model {mode} failed ({result.returncode}): {' | '.join(tail)}")


def linearity_runs(run_dir, params, values):
    # Bound the search from the charge equation, with room for offset and delay
    per_count = values["cr"] / values["cs"] * values["ramp_slope"] * CLOCK
    low = -0.05 - 40 * per_count
    high = 0.05 + (COUNTS + 40) * per_count
    run_model(run_dir, params, "transitions", "transitions.txt", {"vlo": low, "vhi": high})
    levels = linearity.read_transitions(str(run_dir / "transitions.txt"))
    static = linearity.inl_dnl(levels)
    linearity.transitions(argparse.Namespace(file=str(run_dir / "transitions.txt"),
                                             table=str(run_dir / "inl_dnl.csv")))
    first, last = float(levels[0]), float(levels[-1])

    # Histogram of a slow ramp over every code
    margin = 2 * static.lsb
    conversions = int(math.ceil(HISTOGRAM_HITS * (last - first + 2 * margin) / static.lsb))
    run_model(run_dir, params, "histogram", "histogram.txt",
              {"vlo": first - margin, "vhi": last + margin, "conversions": conversions})
    histogram = linearity.histogram(argparse.Namespace(
        file=str(run_dir / "histogram.txt"), min_hits=64, first_code=1, last_code=COUNTS - 2,
        table=str(run_dir / "histogram.csv")))

    # Coherent sine just inside the span
    centre = 0.5 * (first + last)
    amplitude = SINE_FILL * 0.5 * (last - first)
    run_model(run_dir, params, "sine", "sine.txt",
              {"center": centre, "amplitude": amplitude, "cycles": SINE_CYCLES,
               "conversions": SINE_CONVERSIONS})
    sine = linearity.sine(argparse.Namespace(file=str(run_dir / "sine.txt"), cycles=SINE_CYCLES,
                                             conversions=SINE_CONVERSIONS))
    return static, dict(histogram), dict(sine)


def main(argv=None):
    parser = argparse.ArgumentParser(description="kloslope model bench")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--agreement", action="store_true",
                      help="run the transistor macro and the model on the macro bench's own sequence instead")
    mode.add_argument("--blocks", action="store_true",
                      help="run the block runs alone and print the model's parameters")
    args = parser.parse_args(argv)
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        values = parameters(run_dir)
        params = run_dir / "model.params"
        write_parameters(values, params)
        note(f"parameters in {params}")
        if args.agreement:
            figures = agreement(run_dir, params)
        elif args.blocks:
            figures = parameter_figures(values)
        else:
            figures = linearity_figures(run_dir, params, values) + parameter_figures(values)
    except (BenchError, measure.MeasureError, linearity.LinearityError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def linearity_figures(run_dir, params, values):
    static, histogram, sine = linearity_runs(run_dir, params, values)
    ideal = 0.5 / COUNTS
    return [
        ("inl_lsb", static.inl_max),
        ("dnl_lsb", static.dnl_max),
        ("histogram_dnl_lsb", histogram["histogram_dnl_lsb"]),
        ("histogram_hits_min", histogram["hits_min"]),
        ("sfdr_db", sine["sfdr_db"]),
        ("lsb_mv", static.lsb * 1e3),
        ("gain_error_pct", (static.lsb / ideal - 1) * 100),
        ("offset_mv", static.offset * 1e3),
    ]


def parameter_figures(values):
    # The offset is referred to the input, as the transfer line sees it
    return [
        ("slope_v_per_us", values["ramp_slope"] * 1e-6),
        ("comparator_offset_mv", values["offset_x"] * values["ctotal"] / values["cs"] * 1e3),
        ("cr_over_cs", values["cr"] / values["cs"]),
        ("delay_ns", values["delay"][len(values["delay"]) // 2][1] * 1e9),
        ("latch_delay_ns", values["latch_delay"] * 1e9),
        ("noise_x_uv", values["noise_x"] * 1e6),
        ("noise_tau_ns", values["noise_tau"] * 1e9),
        ("settle_tau_ns", values["settle_tau"] * 1e9),
    ]


# Agreement with the transistor macro

# The macro bench's inputs in the order of its frames, overrange frame first
MACRO_DECK = "macro.sp"
MACRO_SEQUENCE = ("vin_over", "vin1", "vin2", "vin3")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 16.0m, 10meg or 2.5e-3; None for anything else."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip(), re.I)
    if not match:
        return None
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def deck_values(path, names):
    """Plain numbers given to names on the .param lines of a deck, in the order of names."""
    found = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for line in lines:
        if not re.match(r"^\.param\s", line, re.I):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            found[name.lower()] = value
    values = []
    for name in names:
        if name.lower() not in found:
            raise BenchError(f"{path.name} sets no {name}")
        value = spice_number(found[name.lower()])
        if value is None:
            raise BenchError(f"{path.name}: {name}={found[name.lower()]} is not a number")
        values.append(value)
    return values


def code_error(transistor, model):
    """Largest code difference between two lists of codes of the same inputs."""
    if len(transistor) != len(model) or not transistor:
        raise BenchError(f"agreement: {len(transistor)} transistor codes against {len(model)} model codes")
    return max(abs(int(first) - int(second)) for first, second in zip(transistor, model))


def cpu_minutes():
    """CPU time of this process and its finished children, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def agreement(run_dir, params):
    inputs = deck_values(BENCHES / MACRO_DECK, MACRO_SEQUENCE)
    listed = ", ".join(f"{value * 1e3:g} mV" for value in inputs)

    # Run the macro bench as it is
    note(f"agreement: macro sequence {listed}")
    start = cpu_minutes()
    folder, _ = simulate("macro", MACRO_DECK, {}, run_dir)
    macro_minutes = cpu_minutes() - start
    table = measure.Table(str(folder / "macro.txt"))
    bits = ",".join(f"v(code{index})" for index in range(10))
    strobe_args = argparse.Namespace(bits=bits, valid="v(valid)", ovr="v(ovr)", threshold=0.9)
    strobes = measure.read_strobes(table, strobe_args)
    if len(strobes) != len(inputs):
        raise BenchError(f"agreement: expected {len(inputs)} frames, found {len(strobes)}")
    transistor = [code for code, _ in strobes]

    # Convert the same sequence on the model
    # The transistor transient has no noise, so the model runs without it too.
    vins = ",".join(f"{value:.10g}" for value in inputs)
    run_model(run_dir, params, "frames", "frames.txt", {"vins": vins, "kloslope_noise": 0})
    model = [int(code) for code in linearity.read_codes(str(run_dir / "frames.txt"))]
    if len(model) != len(inputs):
        raise BenchError(f"agreement: the model gave {len(model)} codes for {len(inputs)} frames")

    error = code_error(transistor, model)
    note(f"agreement: transistor codes {' '.join(map(str, transistor))}, "
         f"overrange {' '.join(str(over) for _, over in strobes)}")
    note(f"agreement: model codes {' '.join(map(str, model))}")
    note(f"agreement: largest difference {error} LSB")
    note(f"agreement: transistor macro {macro_minutes:.2f} CPU-minutes, whole bench {cpu_minutes():.2f}")
    figures = [(f"transistor_code_{frame}", code) for frame, code in enumerate(transistor)]
    figures += [(f"model_code_{frame}", code) for frame, code in enumerate(model)]
    figures.append(("code_error_lsb", error))
    return figures


if __name__ == "__main__":
    sys.exit(main())
