"""The frame table against the controller and its testbench."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "benches" / "frame.inc"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def localparams(path):
    """Integer localparams of a SystemVerilog file, as {lower-case name: value}."""
    found = {}
    for name, value in re.findall(r"localparam\s+\w+\s+(\w+)\s*=\s*(\d+)\s*;", path.read_text()):
        found[name.lower()] = int(value)
    return found


def test_controller_matches_table():
    table = measure.frame_table(TABLE)
    rtl = localparams(ROOT / "rtl" / "kloslope_ctrl.sv")
    for name, value in table.items():
        assert name in rtl, f"the controller has no localparam for {name}"
        assert rtl[name] == value, f"{name}: table {value}, controller {rtl[name]}"
    print(f"checked {len(table)} frame events against the controller")


def test_testbench_matches_table():
    table = measure.frame_table(TABLE)
    bench = localparams(ROOT / "tests" / "frame_table.svh")
    for name, value in bench.items():
        if name in ("reset_to_wait", "pd_to_wait", "pd_to_held"):
            continue
        key = name if name in ("frame_cycles", "wake_cycles") else "cycle_" + name
        assert key in table, f"the testbench's {name} is not in the frame table"
        assert table[key] == value, f"{name}: table {table[key]}, testbench {value}"


def test_a_changed_cycle_is_caught(tmp_path, monkeypatch):
    changed = tmp_path / "frame.inc"
    changed.write_text(TABLE.read_text().replace("cycle_sample_off=30", "cycle_sample_off=29"))
    monkeypatch.setattr(sys.modules[__name__], "TABLE", changed)
    try:
        test_controller_matches_table()
    except AssertionError as error:
        assert "cycle_sample_off" in str(error)
    else:
        raise AssertionError("a table that differs from the controller passed")
