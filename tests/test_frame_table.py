"""The frame table against the controller and its testbench."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import frame_table  # noqa: E402


def localparams(path, prefix=""):
    """Integer localparams of a SystemVerilog file, as {lower-case name without prefix: value}."""
    found = {}
    for name, value in re.findall(r"localparam\s+\w+\s+(\w+)\s*=\s*(\d+)\s*;", path.read_text()):
        if name.startswith(prefix):
            found[name[len(prefix):].lower()] = int(value)
    return found


def test_controller_matches_table():
    table = frame_table.read()
    rtl = localparams(ROOT / "rtl" / "kloslope_ctrl.sv")
    checked = 0
    for name, value in table.items():
        assert name in rtl, f"the controller has no localparam for {name}"
        assert rtl[name] == value, f"{name}: table {value}, controller {rtl[name]}"
        checked += 1
    print(f"checked {checked} frame events against the controller")
    assert checked == len(table)


def test_testbench_matches_table():
    table = frame_table.read()
    bench = localparams(ROOT / "tests" / "frame_table.svh")
    for name, value in bench.items():
        if name in ("reset_to_wait", "pd_to_wait", "pd_to_held"):
            continue
        key = name if name in ("frame_cycles", "wake_cycles") else "cycle_" + name
        assert key in table, f"the testbench's {name} is not in the frame table"
        assert table[key] == value, f"{name}: table {table[key]}, testbench {value}"


def test_reader_reads_known_table(tmp_path):
    table = tmp_path / "frame.inc"
    table.write_text("* title\n.param frame_cycles=1111\n.param cycle_sample_off=30\n"
                     ".param cycle_ramp_start=56\n.param cycle_count_start=80\n.param cycle_ramp_end=1104\n")
    assert frame_table.read(table)["cycle_count_start"] == 80


@pytest.mark.parametrize("text", [
    ".param frame_cycles=1111\n.param cycle_sample_off=3O\n",
    ".param frame_cycles=1111\n",
    ".param frame_cycles=1111\n.param frame_cycles=1112\n",
    "",
])
def test_reader_fails_on_garbled_or_missing(tmp_path, text):
    table = tmp_path / "frame.inc"
    table.write_text(text)
    with pytest.raises(ValueError):
        frame_table.read(table)


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(OSError):
        frame_table.read(tmp_path / "none.inc")
