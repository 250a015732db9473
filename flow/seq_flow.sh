#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
netlist=$root/build/seq/txpa_seq.v
results=$work/results/sky130hd/txpa_seq/base
logs=$work/logs/sky130hd/txpa_seq/base

# Check the inputs
for file in "$netlist" "$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
  [ -f "$file" ] || { echo "seq_flow: $file is missing"; exit 1; }
done
[ -d "$FLOW_HOME" ] || { echo "seq_flow: FLOW_HOME is not set to ORFS"; exit 1; }
mkdir -p "$work"

# Write the design configuration
# The flow starts from the gate netlist of make synthesis, which is the one
# that the whole-circuit benches simulate as transistors.
cat > "$work/config.mk" <<CONFIG
export DESIGN_NAME = txpa_seq
export PLATFORM = sky130hd
export SYNTH_NETLIST_FILES = $netlist
export SDC_FILE = $root/flow/txpa_seq.sdc
export SEQ_SDC_FILE = $root/flow/txpa_seq.sdc
export CORNERS = slow fast
export SLOW_LIB_FILES = $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export DIE_AREA = 0 0 46 46
export CORE_AREA = 3.22 2.72 42.78 43.52
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 0.1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL = $root/flow/keep_cells.tcl
export PRE_CTS_TCL = $root/flow/pre_cts.tcl
export POST_CTS_TCL = $root/flow/post_cts.tcl
export DONT_BUFFER_PORTS = 1
export NUM_CORES = 1
CONFIG

# Run the flow to detailed routing
echo "seq_flow: ORFS in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" route \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; echo "seq_flow: the flow failed"; exit 1; }
echo "seq_flow: routed"

# Time the routed design at both corners
SEQ_RESULTS=$results SEQ_SDC_FILE=$root/flow/txpa_seq.sdc \
  RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
  SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 \
  || { tail -n 30 "$work/slack.log"; echo "seq_flow: timing failed"; exit 1; }
grep '^seq_flow:' "$work/slack.log"
grep -E '^(setup|hold)_slack_ns = ' "$work/slack.log"

# Count the violations left by detailed routing
python3 - "$logs/5_2_route.json" <<'COUNT'
import json, sys
metrics = json.load(open(sys.argv[1]))
key = "detailedroute__route__drc_errors"
if key not in metrics:
    sys.exit(f"seq_flow: no {key} in {sys.argv[1]}")
print(f"route_violations = {int(metrics[key])}")
COUNT
