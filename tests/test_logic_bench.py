# Tests of the controller bench script

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = ["benches/logic.sh", "model/kloslope_model.sv", "rtl/kloslope_ctrl.sv",
         "tests/logic/kloslope_logic_tb.sv", "tests/logic/kloslope_reset_tb.sv",
         "tests/frame_table.svh", "tests/frame_watch.svh",
         "tests/cases/model_ideal.params"]


def copy_tree(target):
    for name in FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, target / name)
    return target


def run(tree):
    environment = dict(os.environ, SIGNOFF_DIR=str(tree / "run"))
    completed = subprocess.run(["bash", "benches/logic.sh"], cwd=tree, env=environment,
                               capture_output=True, text=True, timeout=300)
    figures = {}
    for line in completed.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in ("failures", "reset_unknown_outputs"):
            figures[name] = int(value)
    return completed, figures


def test_clean_controller_has_no_failures(tmp_path):
    completed, figures = run(copy_tree(tmp_path))
    assert completed.returncode == 0, completed.stderr
    assert figures == {"failures": 0, "reset_unknown_outputs": 0}


def test_wrong_expected_code_is_counted(tmp_path):
    tree = copy_tree(tmp_path)
    bench = tree / "tests/logic/kloslope_logic_tb.sv"
    text = bench.read_text()
    assert "plan(0, level_for(5), 5," in text
    bench.write_text(text.replace("plan(0, level_for(5), 5,", "plan(0, level_for(5), 6,"))
    completed, figures = run(tree)
    assert completed.returncode == 0, completed.stderr
    assert figures["failures"] >= 1


@pytest.mark.parametrize("change", ["garbled", "missing"])
def test_bad_parameter_file_fails(tmp_path, change):
    tree = copy_tree(tmp_path)
    params = tree / "tests/cases/model_ideal.params"
    if change == "missing":
        params.unlink()
    else:
        params.write_text(params.read_text().replace("ramp_slope 1.0e5", "ramp_slope fast"))
    completed, _ = run(tree)
    assert completed.returncode != 0


def test_build_warning_fails(tmp_path):
    tree = copy_tree(tmp_path)
    bench = tree / "tests/logic/kloslope_reset_tb.sv"
    text = bench.read_text()
    index = text.index("endmodule")
    bench.write_text(text[:index] + "    buf unused_buffer(implicit_net, 1'b0);\n" + text[index:])
    completed, _ = run(tree)
    assert completed.returncode != 0
