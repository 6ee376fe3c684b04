# Tests of the flow figures script

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"

SEPARATOR = "\n" + "=" * 74 + "\n"
FILES = ["6_finish_corners.rpt", "6_report.json", "5_2_route.json", "5_route_drc.rpt"]

CLEAN = {
    "route_violations": "0",
    "setup_slack_slow_ns": "0.2096",
    "setup_slack_fast_ns": "1.3344",
    "hold_slack_slow_ns": "0.2259",
    "hold_slack_fast_ns": "0.1156",
}


def run(folder):
    print(f"running flow_figures.py on {folder.name}")
    completed = subprocess.run(
        [sys.executable, str(SCRIPT), "--reports", str(folder), "--logs", str(folder)],
        capture_output=True, text=True, timeout=60)
    figures = {}
    for line in completed.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = value
    return completed.returncode, figures, completed.stderr


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, count))


def assert_fails(folder, message):
    code, figures, stderr = run(folder)
    assert code != 0
    assert figures == {}
    assert message in stderr


# Known excerpts
def test_clean_figures():
    code, figures, _ = run(CASES / "clean")
    assert code == 0
    assert figures == CLEAN


def test_order_does_not_matter():
    code, figures, _ = run(CASES / "reordered")
    assert code == 0
    assert figures == CLEAN


def test_violations_stay_negative():
    code, figures, _ = run(CASES / "violating")
    assert code == 0
    assert figures == {
        "route_violations": "3",
        "setup_slack_slow_ns": "-0.4370",
        "setup_slack_fast_ns": "0.9000",
        "hold_slack_slow_ns": "0.1800",
        "hold_slack_fast_ns": "-0.0520",
    }


# Missing inputs
@pytest.mark.parametrize("missing", FILES)
def test_missing_file_fails(missing, tmp_path):
    folder = copy_case("clean", tmp_path)
    (folder / missing).unlink()
    assert_fails(folder, "is missing")


def drop_sections(path, header):
    sections = path.read_text().split(SEPARATOR)
    kept = [section for section in sections if header not in section]
    assert len(kept) < len(sections)
    path.write_text(SEPARATOR.join(kept))


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_missing_corner_fails(corner, tmp_path):
    folder = copy_case("clean", tmp_path)
    drop_sections(folder / "6_finish_corners.rpt", f"-corner {corner}\n")
    assert_fails(folder, f"corner {corner}")


def test_missing_hold_section_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    drop_sections(folder / "6_finish_corners.rpt", "-path_delay min -corner fast\n")
    assert_fails(folder, "no hold section for corner fast")


def test_unknown_corner_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    edit(folder / "6_finish_corners.rpt", "-path_delay min -corner fast", "-path_delay min -corner typical")
    assert_fails(folder, "unknown corner typical")


def test_no_paths_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    path = folder / "6_finish_corners.rpt"
    sections = path.read_text().split(SEPARATOR)
    index = next(i for i, section in enumerate(sections) if "-path_delay max -corner slow" in section)
    sections[index] = "finish report_checks -path_delay max -corner slow\n" + "-" * 74 + "\nNo paths found.\n"
    path.write_text(SEPARATOR.join(sections))
    assert_fails(folder, "No paths found.")


# Garbled lines
@pytest.mark.parametrize("old, new, message", [
    ("0.2096   slack (MET)", "0.2096   slak (MET)", "0 slack lines"),
    ("0.2096   slack (MET)", "0.2O96   slack (MET)", "cannot read"),
    ("0.2096   slack (MET)", "-0.2096   slack (MET)", "marked MET"),
    ("0.1156   slack (MET)", "0.1156   slack (VIOLATED)", "marked VIOLATED"),
    ("Corner: fast", "Corner fast", "corner []"),
    ("Path Type: max\nCorner: slow", "Path Type: min\nCorner: slow", "path type ['min']"),
])
def test_garbled_report_fails(old, new, message, tmp_path):
    folder = copy_case("clean", tmp_path)
    edit(folder / "6_finish_corners.rpt", old, new)
    assert_fails(folder, message)


def set_metric(path, key, value):
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


@pytest.mark.parametrize("value", ["0", None, 1.5, float("nan")])
def test_garbled_violation_count_fails(value, tmp_path):
    folder = copy_case("clean", tmp_path)
    set_metric(folder / "5_2_route.json", "detailedroute__route__drc_errors", value)
    assert_fails(folder, "detailedroute__route__drc_errors")


def test_unlisted_violations_fail(tmp_path):
    folder = copy_case("violating", tmp_path)
    set_metric(folder / "5_2_route.json", "detailedroute__route__drc_errors", 2)
    assert_fails(folder, "lists 3 violations")


def test_garbled_drc_report_fails(tmp_path):
    folder = copy_case("violating", tmp_path)
    edit(folder / "5_route_drc.rpt", "violation type: Short", "violation typ: Short")
    assert_fails(folder, "cannot read")


def test_truncated_metrics_fail(tmp_path):
    folder = copy_case("clean", tmp_path)
    path = folder / "6_report.json"
    path.write_text(path.read_text()[:-20])
    assert_fails(folder, "is not JSON")


# Disagreement with the flow's own worst slack
@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_worst_slack_mismatch_fails(key, tmp_path):
    folder = copy_case("clean", tmp_path)
    set_metric(folder / "6_report.json", key, -0.2)
    assert_fails(folder, "slack")


# A failed flow
@pytest.mark.parametrize("name, key", [
    ("6_report.json", "finish__flow__errors__count"),
    ("5_2_route.json", "detailedroute__flow__errors__count"),
])
def test_flow_errors_fail(name, key, tmp_path):
    folder = copy_case("clean", tmp_path)
    set_metric(folder / name, key, 1)
    assert_fails(folder, "errors")
