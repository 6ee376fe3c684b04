#!/usr/bin/env bash
# kloslope controller bench and reset test
set -u

out=${SIGNOFF_DIR:-build/logic}
params=tests/cases/model_ideal.params
sources="model/kloslope_model.sv rtl/kloslope_ctrl.sv"

fail() {
    echo "logic: $*" >&2
    exit 1
}

mkdir -p "$out" || fail "cannot create $out"
test -f "$params" || fail "$params not found"
command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"

# Build one testbench, failing on any warning
# The RTL carries no timescale and takes the one of the model before it.
build() {
    local top=$1 bench=$2
    echo "logic: building $top"
    if ! iverilog -g2012 -Wall -Wno-timescale -I tests -s "$top" -o "$out/$top.vvp" $sources "$bench" \
        >"$out/$top.build.log" 2>&1; then
        cat "$out/$top.build.log"
        fail "$top does not build"
    fi
    if [ -s "$out/$top.build.log" ]; then
        cat "$out/$top.build.log"
        fail "$top builds with warnings"
    fi
}

# Run one testbench and keep its figure
# The testbench prints logic.NAME, and sign-off reads NAME under the bench
# logic, so the prefix is dropped.
run() {
    local top=$1 figure=$2 status pattern lines
    echo "logic: running $top"
    vvp -n "$out/$top.vvp" +kloslope_params="$params" +kloslope_noise=0 >"$out/$top.log" 2>&1
    status=$?
    grep -E "^(case |FAIL|frame |ready |reset|pd |rst_n |[0-9.]+ ns,)" "$out/$top.log"
    if [ $status -ne 0 ]; then
        tail -n 20 "$out/$top.log"
        fail "$top stopped with status $status"
    fi
    pattern="^${figure//./\\.} = [0-9]+\$"
    lines=$(grep -cE "$pattern" "$out/$top.log")
    [ "$lines" -eq 1 ] || fail "$top printed $figure $lines times, want once"
    grep -E "$pattern" "$out/$top.log" | sed 's/^logic\.//' >"$out/$top.figure"
}

build kloslope_logic_tb tests/logic/kloslope_logic_tb.sv
build kloslope_reset_tb tests/logic/kloslope_reset_tb.sv
run kloslope_logic_tb logic.failures
run kloslope_reset_tb logic.reset_unknown_outputs

cat "$out/kloslope_logic_tb.figure" "$out/kloslope_reset_tb.figure"
