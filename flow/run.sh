#!/bin/sh
set -eu

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
design=$root/flow/pipvane_ctrl
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad sta awk; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
for lib in "$slow_lib" "$fast_lib"; do
  [ -f "$lib" ] || fail "missing Liberty $lib"
done

# flow through the final report
logs=$work/logs/sky130hd/pipvane_ctrl/base
reports=$work/reports/sky130hd/pipvane_ctrl/base
results=$work/results/sky130hd/pipvane_ctrl/base
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$logs/6_report.log" \
    > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
for file in "$reports/5_route_drc.rpt" "$logs/5_2_route.log" "$reports/6_finish.rpt" \
    "$results/6_final.v" "$results/6_final.spef"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# violations
is_count() {
  case $1 in
    '' | *[!0-9]*) return 1 ;;
  esac
}

# the report's entries must add up to the router's own last count, so that a
# changed report format can never read as clean
drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
is_count "$drc" || fail "cannot read $reports/5_route_drc.rpt"
drc_log=$(awk '/DRT-0199/ { n = $NF; sub(/\.$/, "", n) } END { print n }' "$logs/5_2_route.log")
is_count "$drc_log" || fail "no final violation count from the detailed router in $logs/5_2_route.log"
[ "$drc" -eq "$drc_log" ] || fail "the router's report lists $drc violations and its log $drc_log"

antenna=$(awk '/ANT-0001/ { n = $(NF - 2) } END { print n }' "$logs/5_2_route.log")
is_count "$antenna" || fail "no antenna pin count in $logs/5_2_route.log"

final_count() {
  value=$(awk -v key="$1 violation count" 'index($0, key) == 1 { n = $NF } END { print n }' "$reports/6_finish.rpt")
  is_count "$value" || fail "no '$1 violation count' in $reports/6_finish.rpt"
  echo "$value"
}
slew=$(final_count "max slew")
cap=$(final_count "max cap")
fanout=$(final_count "max fanout")
setup=$(final_count "setup")
hold=$(final_count "hold")
violations=$((drc + antenna + slew + cap + fanout + setup + hold))

# routed timing, one corner at a time
cat > "$work/timing.tcl" << 'EOF'
read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design pipvane_ctrl
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# the figures are defined at a 5% derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated
report_checks -path_delay min_max -format full_clock_expanded -digits 4

foreach check {max min} {
  set slack [sta::worst_slack_cmd $check]
  if {$slack > 1e-6} {
    error "no constrained $check path"
  }
  puts "worst_$check [sta::format_time $slack 4]"
}
EOF

corner_slack() {
  if ! CORNER_LIB=$2 RESULTS=$results SDC=$design/constraint.sdc \
      sta -no_init -no_splash -exit "$work/timing.tcl" > "$work/timing_$1.log" 2>&1; then
    tail -n 5 "$work/timing_$1.log" >&2
    fail "timing at the $1 corner failed, see $work/timing_$1.log"
  fi
  awk '
    $1 == "worst_max" { setup = $2; found++ }
    $1 == "worst_min" { hold = $2; found++ }
    END {
      if (found != 2 || setup !~ /^-?[0-9.]+$/ || hold !~ /^-?[0-9.]+$/) exit 1
      print (setup + 0 < hold + 0) ? setup : hold
    }' "$work/timing_$1.log" || fail "no setup and hold slack in $work/timing_$1.log"
}
slack_slow=$(corner_slack slow "$slow_lib")
slack_fast=$(corner_slack fast "$fast_lib")

echo "counted: routing $drc, antenna pins $antenna, max slew $slew, max cap $cap, max fanout $fanout, setup $setup, hold $hold"
echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
