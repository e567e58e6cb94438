#!/usr/bin/env bash
# Sequencer place and route on sky130hd
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
lib_dir="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
: "${FLOW_HOME:?FLOW_HOME is not set}"
export MIDCOL_ROOT="$root"

fail() {
  echo "flow: $*"
  exit 1
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work" || fail "no work folder"

# Run the stock flow through routing, then its own KLayout DRC. Its make lvs
# fails as installed, so LVS is left out.
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2)
echo "flow: synthesis, placement and routing"
"${orfs[@]}" finish > flow.log 2>&1 || { tail -20 flow.log; fail "stock flow failed, see build/flow/flow.log"; }
echo "flow: KLayout DRC"
"${orfs[@]}" drc > drc.log 2>&1 || { tail -20 drc.log; fail "DRC failed, see build/flow/drc.log"; }

results=results/sky130hd/midcol_seq/base
reports=reports/sky130hd/midcol_seq/base
logs=logs/sky130hd/midcol_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
            "$reports/6_drc_count.rpt" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "missing $file"
done

# Count the router's, the antenna checker's and KLayout's violations
route_drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
antenna=$(grep 'ANT-0002' "$logs/5_2_route.log" | tail -1 | sed -n 's/.*Found \([0-9][0-9]*\) net violations.*/\1/p')
klayout_drc=$(sed -n '1{/^[0-9][0-9]*$/p}' "$reports/6_drc_count.rpt")
[ -n "$antenna" ] || fail "no antenna count in $logs/5_2_route.log"
[ -n "$klayout_drc" ] || fail "no count in $reports/6_drc_count.rpt"
echo "flow: route DRC $route_drc, antenna $antenna, KLayout DRC $klayout_drc"
violations=$((route_drc + antenna + klayout_drc))

# Time the routed block at each Liberty corner on its own
for corner in slow fast; do
  case $corner in
    slow) lib="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
    fast) lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
  esac
  echo "flow: timing at the $corner corner"
  TIMING_LIB="$lib" TIMING_ODB="$results/6_final.odb" TIMING_SDC="$root/flow/constraint.sdc" \
    TIMING_SPEF="$results/6_final.spef" \
    openroad -no_init -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see build/flow/timing_$corner.log"
  for name in setup_ns hold_ns slew_violations cap_violations; do
    value=$(sed -n "s/^$name \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "timing_$corner.log")
    [ -n "$value" ] || fail "no $name in build/flow/timing_$corner.log"
    printf -v "${corner}_$name" '%s' "$value"
  done
  eval "drv=\$((${corner}_slew_violations + ${corner}_cap_violations))"
  echo "flow: $corner slew and capacitance violations $drv"
  violations=$((violations + drv))
done

echo "slow_setup_ns = $slow_setup_ns"
echo "slow_hold_ns = $slow_hold_ns"
echo "fast_setup_ns = $fast_setup_ns"
echo "fast_hold_ns = $fast_hold_ns"
echo "violations = $violations"
