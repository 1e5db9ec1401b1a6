#!/usr/bin/env bash
# Code register from RTL to GDS with OpenROAD-flow-scripts, under build/flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "Error: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

work=$root/build/flow
mkdir -p "$work"

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
if [ "$TERM" = dumb ]; then
    export TERM=xterm
fi

cores=${FLOW_CORES:-$(nproc)}

# Under `make test` the parallel make's flags reach this script through the environment, and the
# flow's own Makefile then starts its stages out of order (no rule for 2_1_floorplan.sdc).
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# The flow and the gate-level bench may start together, so one run builds at a time and the
# other reuses its results when the sources have not changed since.
exec 9>"$work/lock"
flock 9

inputs="rtl/stoic_bias_regs.sv rtl/config.mk rtl/constraint.sdc rtl/final_report.tcl rtl/flow.sh"
digest=$(cat $inputs | sha256sum | cut -d' ' -f1)
stamp=$work/done
if [ -f "$stamp" ] && [ "$(cat "$stamp")" = "$digest" ]; then
    echo "flow results are current for these sources"
    exit 0
fi

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$stamp"
start=$(date +%s)
status=0
(
    cd "$work"
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/rtl/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$cores"
) >"$work/make.log" 2>&1 || status=$?
echo "flow took $(( $(date +%s) - start )) s on $cores cores"
if [ "$status" -ne 0 ]; then
    echo "Error: the flow stopped (make exit $status); see build/flow/make.log" >&2
    tail -n 20 "$work/make.log" >&2
    exit 1
fi
echo "$digest" >"$stamp"
