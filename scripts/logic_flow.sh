#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

# yosys-abc hangs on a long TMPDIR
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=$(nproc)

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

config=$root/rtl/flow/config.mk
platform=$FLOW_HOME/platforms/ihp-sg13g2
design=ihp-sg13g2/calibration/base

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" route > flow.log 2>&1 || {
  tail -n 30 flow.log >&2
  echo "flow failed, see build/flow/flow.log" >&2
  exit 1
}

# timing, one corner a session
sta() {
  ROUTED_DB=$work/results/$design/5_route.odb \
  LIBERTY=$1 CHECK=$2 REPORT=$work/$3.rpt \
  SDC=$root/rtl/flow/calibration.sdc \
  RCX_RULES=$platform/rcx_patterns.rules \
    openroad -no_init -no_splash -exit "$root/rtl/flow/timing.tcl" > "$work/$3.log" 2>&1
  sed -n 's/^worst_slack \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/$3.log"
}
setup=$(sta "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" max setup_slow)
hold=$(sta "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" min hold_fast)

# idle power at the typical library, from the routed wiring
sta "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" power power_typical > /dev/null
power=$(awk '$1 == "Total" && NF >= 5 {printf "%.3f", $5 * 1e6}' "$work/power_typical.rpt")

# detailed router's final DRC count plus nets that fail the antenna check
violations=$(python3 - "$work/logs/$design/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
PY
)

test -n "$setup" && test -n "$hold" && test -n "$violations" && test -n "$power" || {
  echo "a figure could not be read, see build/flow" >&2
  exit 1
}

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
echo "idle_power_uw = $power"
