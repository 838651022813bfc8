#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() { echo "flow/run_flow.sh: $*" >&2; exit 1; }

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not point at ORFS's flow folder"
command -v openroad >/dev/null || fail "openroad is not on PATH"
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results
logs=$work/logs
reports=$work/reports
objects=$work/objects
# ORFS does not track its configuration: start from nothing, so that every figure is this run's.
rm -rf "$results" "$logs" "$reports" "$objects" "$work/flow.log" "$work/sta.log"

# FLOW
# Two cores at most (CI); make itself runs one step at a time.
if ! make -C "$FLOW_HOME" -j1 \
    DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 \
    WORK_HOME="$work" RESULTS_DIR="$results" LOG_DIR="$logs" REPORTS_DIR="$reports" OBJECTS_DIR="$objects" \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the ORFS flow failed; see $work/flow.log"
fi

# TIMING
if ! FLOW_RESULTS="$results" FLOW_SDC="$root/flow/constraint.sdc" \
    FLOW_SLOW_LIBS="$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    FLOW_FAST_LIBS="$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "$work/sta.log" 2>&1; then
  tail -n 20 "$work/sta.log" >&2
  fail "timing after routing failed; see $work/sta.log"
fi
grep -qiE '^\[?ERROR' "$work/sta.log" && { grep -iE '^\[?ERROR' "$work/sta.log" >&2; fail "timing reported errors"; }

read_figure() {  # NAME FILE: the one line 'NAME = number' in FILE
  local lines
  lines=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?$" "$2" || true)
  [[ $(grep -c . <<<"$lines") -eq 1 && -n "$lines" ]] || fail "no single '$1 = number' line in $2"
  echo "${lines#* = }"
}
setup=$(read_figure setup_slack_ns "$work/sta.log")
hold=$(read_figure hold_slack_ns "$work/sta.log")

# ROUTING AND ANTENNA VIOLATIONS
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
for f in "$route_log" "$drc_report" "$antenna_report"; do
  [[ -f "$f" ]] || fail "missing $f"
done
# The router's last count, checked against its report (one 'violation type:' entry for each).
drc=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$route_log" | tail -n 1)
[[ -n "$drc" ]] || fail "no 'Number of violations' line (DRT-0199) in $route_log"
drc_listed=$(grep -c '^violation type:' "$drc_report" || true)
[[ "$drc" -eq "$drc_listed" ]] || fail "$route_log counts $drc violations, $drc_report lists $drc_listed"
# check_antennas after detailed routing is the last antenna check in the route step's log.
antenna_nets=$(sed -nE 's/^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$/\1/p' "$route_log" | tail -n 1)
antenna_pins=$(sed -nE 's/^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$/\1/p' "$route_log" | tail -n 1)
[[ -n "$antenna_nets" && -n "$antenna_pins" ]] || fail "no check_antennas result (ANT-0001, ANT-0002) in $route_log"
echo "flow: $drc routing DRC violations, $antenna_nets antenna nets ($antenna_pins pins); logs in $work" >&2

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna_nets))"
