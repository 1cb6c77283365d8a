#!/usr/bin/env bash
# Row sequencer through the stock flow on sky130hd, then timed at each corner
set -uo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at the flow"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT holds no sky130A"
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

flow_make() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# Flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! flow_make > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, log in build/flow/flow.log"
fi
echo "flow: $(( $(date +%s) - start )) s wall" >&2

results=$work/results/sky130hd/row_sequencer/base
reports=$work/reports/sky130hd/row_sequencer/base
[ -f "$results/6_final.odb" ] || fail "the flow wrote no 6_final.odb"

# Timing at each corner
# Slow with the kit's maximum RC rules, fast with its minimum ones.
declare -A rules=(
  [slow]=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
  [fast]=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
)
declare -A setup hold
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  lib=$(flow_make -s "print-$name" | sed -n "s/^$name: *//p")
  [ -f "$lib" ] || fail "no Liberty file for the $corner corner ($lib)"
  [ -f "${rules[$corner]}" ] || fail "no RC rules for the $corner corner"

  log=$work/timing_$corner.log
  if ! TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_RC_RULES=${rules[$corner]} \
      TIMING_ODB=$results/6_final.odb TIMING_SDC=$root/flow/constraint.sdc \
      TIMING_SPEF=$work/6_final_$corner.spef \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at the $corner corner stopped, log in build/flow/timing_$corner.log"
  fi
  setup[$corner]=$(sed -n "s/^sequencer_slack $corner setup //p" "$log")
  hold[$corner]=$(sed -n "s/^sequencer_slack $corner hold //p" "$log")
  [[ ${setup[$corner]} =~ ^-?[0-9.]+$ && ${hold[$corner]} =~ ^-?[0-9.]+$ ]] ||
    fail "no slack read at the $corner corner"
done

# Violations
# The router's report holds one 'violation type' line for each violation and
# must agree with the count in its log. Antenna faults are counted in the log.
drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/sky130hd/row_sequencer/base/5_2_route.log
[ -f "$drc_report" ] || fail "no detailed-route DRC report"
[ -f "$reports/drt_antennas.log" ] || fail "no antenna report"
[ -f "$route_log" ] || fail "no detailed-route log"
drc=$(grep -cE '^[[:space:]]*violation type:' "$drc_report")
drc_log=$(sed -nE 's/.*DRT-0199.*Number of violations = ([0-9]+).*/\1/p' "$route_log" | tail -n 1)
antenna=$(sed -nE 's/.*ANT-0002.*Found ([0-9]+) net violations.*/\1/p' "$route_log" | tail -n 1)
[[ $drc_log =~ ^[0-9]+$ ]] || fail "no violation count in the detailed-route log"
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in the detailed-route log"
[ "$drc" -eq "$drc_log" ] || fail "the router's report lists $drc violations and its log $drc_log"

# Figures
min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "setup_slack_ns = $(min "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(min "${hold[slow]}" "${hold[fast]}")"
echo "route_violations = $(( drc + antenna ))"
