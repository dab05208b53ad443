#!/usr/bin/env bash
# dcoc through the stock OpenROAD flow on ihp-sg13g2, then its figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
export GAZALF_ROOT=$root
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
cores=${FLOW_CORES:-2}

rm -rf "$work"
mkdir -p "$work"
orfs() {
    (cd "$FLOW_HOME" && make DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" "$@") \
        >> "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: make $* failed"; exit 1; }
}

# synthesis to routed GDS, then the kit's minimal KLayout deck on it
orfs
orfs drc

FLOW_RESULTS=$work/results/ihp-sg13g2/dcoc/base openroad -no_init -no_splash -exit \
    "$root/flow/report.tcl" > "$work/report.log" 2>&1 || { tail -20 "$work/report.log"; echo "flow: report failed"; exit 1; }
tclsh "$root/flow/summary.tcl" "$work"
