#!/usr/bin/env bash
# kloslope controller flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=sky130hd
design=kloslope_ctrl
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
log=$work/flow.log

# Check the tools
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad python3; do
    command -v "$tool" > /dev/null || { echo "run_flow.sh: $tool not found" >&2; exit 1; }
done

# Start from a clean work folder
# The stock Makefile is incremental and would keep stale steps.
rm -rf "$work/logs" "$work/reports" "$work/results" "$work/objects" "$log"

# Write the per-corner report hook
# The stock final report gives the worst slack over both corners only. This
# hook runs in the same session, after the final report, and writes the
# worst path of every path group at each corner.
cat > "$work/final_corners.tcl" <<'TCL'
set report [file join $::env(REPORTS_DIR) 6_finish_corners.rpt]
close [open $report w]
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $report a]
        puts $channel "\n=========================================================================="
        puts $channel "finish report_checks -path_delay $delay -corner $corner"
        puts $channel "--------------------------------------------------------------------------"
        close $channel
        report_checks -path_delay $delay -corner $corner -digits 4 \
            -fields {slew cap input net fanout} -format full_clock_expanded >> $report
    }
}
TCL

# Run the stock flow stage by stage
# Yosys's abc can hang with a long TMPDIR, so the flow gets /tmp.
echo "run_flow.sh: work folder $work, log $log"
for stage in synth floorplan place cts route finish; do
    echo "run_flow.sh: $stage"
    if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$root/flow/config.mk" \
            WORK_HOME="$work" \
            POST_FINAL_REPORT_TCL="$work/final_corners.tcl" \
            "$stage" >> "$log" 2>&1; then
        echo "run_flow.sh: $stage failed, last lines of $log:" >&2
        tail -n 30 "$log" >&2
        exit 1
    fi
done

# Print the figures
echo "run_flow.sh: reading the reports"
python3 "$root/flow/flow_figures.py" --reports "$reports" --logs "$logs"
