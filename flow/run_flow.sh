#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
work=$out/orfs
results=$work/results/ihp-sg13g2/wimshunt_clkdiv/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow: $1" >&2
  exit 1
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log" >&2; fail "the flow failed, see $out/flow.log"; }

# TIMING
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_RESULTS=$results TIMING_LIBERTY=$lib TIMING_SDC=$root/flow/wimshunt_clkdiv.sdc TIMING_CORNER=$corner \
    TIMING_REPORTS=$out openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $out/timing_$corner.log"

  corner_setup=$(awk -v corner="$corner" '$1 == "slack" && $2 == corner && $3 == "setup" { print $4 }' "$out/timing_$corner.log")
  corner_hold=$(awk -v corner="$corner" '$1 == "slack" && $2 == corner && $5 == "hold" { print $6 }' "$out/timing_$corner.log")
  [[ $corner_setup =~ ^-?[0-9]+\.[0-9]+$ && $corner_hold =~ ^-?[0-9]+\.[0-9]+$ ]] \
    || fail "no slack line at $corner in $out/timing_$corner.log"
  echo "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns"

  setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN { print (b < a ? b : a) }')
  hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN { print (b < a ? b : a) }')
done

# ROUTING
FLOW_RESULTS=$results DRC_REPORT=$out/drc.rpt openroad -no_init -no_splash -exit "$root/flow/drc.tcl" \
  > "$out/drc.log" 2>&1 || fail "DRC check failed, see $out/drc.log"
violations=$(awk '$1 == "violations" && NF == 2 { print $2 }' "$out/drc.log")
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $out/drc.log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
