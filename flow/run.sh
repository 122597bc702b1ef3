#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh   SAR control through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
}

# ---------------------------------------------------------------------------
# Verilog to GDS
# ---------------------------------------------------------------------------

orfs > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
}

# ---------------------------------------------------------------------------
# Timing, one corner a session
# ---------------------------------------------------------------------------

results=$work/results/sky130hd/quacol_sar/base
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(orfs -s "print-$variable" | sed -n "s/^$variable: *//p")
    [ -f "$lib" ] || { echo "flow: no Liberty for corner $corner ($lib)" >&2; exit 1; }
    QUACOL_RESULTS=$results QUACOL_LIB=$lib QUACOL_SDC=$root/flow/quacol_sar.sdc \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -20 "$work/timing_$corner.log" >&2
        echo "flow: timing at corner $corner failed" >&2
        exit 1
    }
done

python3 "$root/flow/figures.py" "$work"
