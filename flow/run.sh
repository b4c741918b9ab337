#!/bin/sh
# Stock ORFS flow on the Cacsam logic, then OpenSTA on the routed design: usage flow/run.sh RUN_FOLDER
set -eu
work=$(mkdir -p "${1:?run folder}" && cd "$1" && pwd)
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
# The router takes threads; four printed the same figures as one, to the last digit
cores=${CACSAM_FLOW_CORES:-4}

# RTL to routed layout
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" CACSAM_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
    echo "flow: the ORFS run failed, see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }

results="$work/results/asap7/cacsam_logic/base"
platform="$FLOW_HOME/platforms/asap7"

# activity of every register and input in lock, from the RTL around the model
python3 "$root/flow/activity.py" --netlist "$results/6_final.v" --out "$work/activity" > "$work/activity.log" 2>&1 || {
    echo "flow: the activity run failed, see $work/activity.log" >&2; tail -20 "$work/activity.log" >&2; exit 1; }

# the routed netlist replayed with the same inputs at zero delay, checked against the RTL outputs
python3 "$root/flow/replay.py" --netlist "$results/6_final.v" --verilog "$platform/verilog/stdcell" \
    --rtl "$work/activity" --out "$work/replay" > "$work/replay.log" 2>&1 || {
    echo "flow: the gate-level replay failed, see $work/replay.log" >&2; tail -20 "$work/replay.log" >&2; exit 1; }

# sign-off timing, one corner a session, and power at TT
for corner in slow fast typical; do
    CACSAM_CORNER=$corner CACSAM_RESULTS="$results" CACSAM_SDC="$root/flow/cacsam_logic.sdc" \
        CACSAM_LIB_DIR="$platform/lib/NLDM" CACSAM_ACTIVITY="$work/activity/activity.tcl" \
        CACSAM_VCD="$work/replay/gate.vcd" \
        openroad -exit -no_init -no_splash "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        echo "flow: STA at $corner failed, see $work/sta_$corner.log" >&2; tail -20 "$work/sta_$corner.log" >&2; exit 1; }
done
