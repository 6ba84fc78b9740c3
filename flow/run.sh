#!/bin/bash
#------------------------------------------------------------------------------
# run.sh : rd_control through the stock OpenROAD flow
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/sky130hd/rd_control/base
logs=$work/logs/sky130hd/rd_control/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

#------------------------------------------------------------------------------
# synthesis to the routed, extracted design
#------------------------------------------------------------------------------
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        RD_ROOT="$root" NUM_CORES=1 "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

#------------------------------------------------------------------------------
# slack, one corner at a time
#------------------------------------------------------------------------------
# OpenRCX writes the clock buffers named after a tap bit (clkbuf_0_osc_a[0])
# with escaped brackets, which read_spef then cannot find, and the tap clock
# trees would go unextracted. The escapes are removed from a copy, and any
# SPEF name still not found fails the run.
sed 's/\\\[/[/g; s/\\\]/]/g' "$results/6_final.spef" > "$work/6_final.spef"

for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  RD_CORNER=$corner RD_LIB=$lib RD_RESULTS=$results RD_SPEF="$work/6_final.spef" \
    RD_SDC_FILE="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log"; exit 1; }
  if grep -q "6_final.spef line" "$work/sta_$corner.log"; then
    grep -m 5 "6_final.spef line" "$work/sta_$corner.log"
    echo "the SPEF does not match the routed design" >&2
    exit 1
  fi
  grep -E "^(setup|hold)_${corner}_ns = " "$work/sta_$corner.log"
done

#------------------------------------------------------------------------------
# detailed-route violations
#------------------------------------------------------------------------------
python3 - "$logs/5_2_route.json" <<'PYTHON'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(f"violations = {int(metrics['detailedroute__route__drc_errors'])}")
PYTHON
