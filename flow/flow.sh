#!/usr/bin/env bash
# vista_logic through the kit's stock OpenROAD flow, then sign-off timing at each Liberty corner.
# Usage: flow/flow.sh WORK_FOLDER [CORES]
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
work="$1"
cores="${2:-$(nproc)}"
config="$here/config.mk"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp
orfs() { make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" "$@"; }

orfs NUM_CORES="$cores" > flow.log 2>&1 || { tail -n 30 flow.log >&2; exit 1; }

results="$(orfs -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')"
for corner in slow fast; do
    name="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
    STA_RESULTS="$results" STA_CORNER="$corner" STA_SDC="$here/constraint.sdc" \
        STA_LIBS="$(orfs -s "print-$name" | sed -n "s/^$name: //p")" \
        openroad -no_init -exit "$here/sta.tcl" > "sta_$corner.log" 2>&1
done
