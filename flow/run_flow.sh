#!/bin/sh
set -eu

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

root=$(pwd)
[ -f "$root/rtl/haust_ctrl.sv" ] || fail "run from the project's root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v openroad >/dev/null || fail "openroad is not on PATH"

run=${1:-${SIGNOFF_DIR:-}}
[ -n "$run" ] || fail "no run folder given and SIGNOFF_DIR is not set"
case "$run" in
    /*) ;;
    *) run=$root/$run ;;
esac
case "$run/" in
    "$FLOW_HOME"/*) fail "the run folder is inside FLOW_HOME" ;;
    "$root"/build/*) ;;
    "$root"/*) fail "the run folder is inside the source tree" ;;
esac
mkdir -p "$run"

# FLOW
# The tree builder once grew past 20 GB on this design, so every step runs under a memory cap.
export TMPDIR=/tmp
variant=haust
ulimit -v 8000000
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" WORK_HOME="$run" \
    FLOW_VARIANT=$variant NUM_CORES=2 finish >"$run/flow.log" 2>&1 ||
    fail "the flow stopped, see $run/flow.log"

results=$run/results/sky130hd/haust_ctrl/$variant
logs=$run/logs/sky130hd/haust_ctrl/$variant
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb in $results"

# ROUTING DRC
[ -f "$logs/5_2_route.log" ] || fail "no detailed routing log in $logs"
drc=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc" ] || fail "no violation count in $logs/5_2_route.log"

# TIMING, ONE CORNER AT A TIME
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_n40C_1v60 fast:ff_100C_1v95; do
    name=${corner%%:*}
    FLOW_ODB=$results/6_final.odb FLOW_SDC=$root/flow/orfs/constraint.sdc \
        FLOW_LIB=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
        FLOW_RCX=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
        openroad -no_init -exit "$root/flow/flow_report.tcl" >"$run/timing_$name.log" 2>&1 ||
        fail "timing at the $name corner failed, see $run/timing_$name.log"
    slack=$(sed -n 's/^slack_ns = \(-\{0,1\}[0-9.][0-9.]*\)$/\1/p' "$run/timing_$name.log")
    antennas=$(sed -n 's/^antenna_violations = \([0-9][0-9]*\)$/\1/p' "$run/timing_$name.log")
    [ -n "$slack" ] && [ -n "$antennas" ] || fail "no figures in $run/timing_$name.log"
    echo "slack_${name}_ns = $slack"
done

echo "violations = $((drc + antennas))"
