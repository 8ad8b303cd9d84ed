#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh   Trim logic through the stock flow, slack and violations
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools and kit
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile under FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
  || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

# work area
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work/klayout" "$work/xdg/config" "$work/xdg/cache" "$work/xdg/data" "$work/xdg/state"
mkdir -m 700 -p "$work/xdg/runtime"

# KLayout and the image step write their settings to HOME and the runtime
# folder, and Yosys its history, unless these point into the work area.
export KLAYOUT_HOME=$work/klayout
export XDG_RUNTIME_DIR=$work/xdg/runtime
export XDG_CONFIG_HOME=$work/xdg/config
export XDG_CACHE_HOME=$work/xdg/cache
export XDG_DATA_HOME=$work/xdg/data
export XDG_STATE_HOME=$work/xdg/state

# ABC can hang with a long TMPDIR when TERM is unset, as under CI, so its
# scratch files go to /tmp, which it empties again.
export TMPDIR=/tmp

# flow
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES=2 > "$work/make.log" 2>&1; then
  tail -30 "$work/make.log" >&2
  fail "flow stopped, see build/flow/make.log"
fi
echo "flow: make took $(( $(date +%s) - start )) s" >&2

logs=$work/logs/sky130hd/fanrail_trim/base
reports=$work/reports/sky130hd/fanrail_trim/base
corner_report=$reports/6_corner_slack.rpt
for file in "$corner_report" "$logs/5_2_route.log" "$logs/6_report.json" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "missing ${file#$root/}"
done

# worst slack of each corner and check, over the path groups
# (clk, and asynchronous for recovery and removal)
corner_slack=$(awk '
  function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?$/ }
  /^[[:space:]]*$/ { next }
  /^[a-z]+, (max|min) delay$/ {
    split($0, title, /, /)
    section = title[1] " " (title[2] == "max delay" ? "setup" : "hold")
    order[++sections] = section
    next
  }
  section != "" && /^Group[[:space:]]+Slack$/ { next }
  section != "" && /^-+$/ { next }
  section != "" && NF == 2 && number($2) {
    if (!(section in worst) || $2 + 0 < worst[section]) worst[section] = $2 + 0
    next
  }
  { printf "unparsed line %d: %s\n", NR, $0; bad = 1; exit }
  END {
    if (bad) exit 1
    for (i = 1; i <= sections; i++)
      if (!(order[i] in worst)) { printf "no path group under %s\n", order[i]; exit 1 }
    for (i = 1; i <= sections; i++)
      printf "%s %.3f\n", order[i], worst[order[i]]
  }
' "$corner_report") || fail "corner report: $corner_slack"

slack_of() {
  awk -v key="$1 $2" '$1 " " $2 == key { print $3; found = 1 } END { exit !found }' <<< "$corner_slack" \
    || fail "no $2 slack for corner $1 in ${corner_report#$root/}"
}

setup_slow=$(slack_of slow setup)
setup_fast=$(slack_of fast setup)
hold_slow=$(slack_of slow hold)
hold_fast=$(slack_of fast hold)
setup_worst=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "%.3f", (a < b ? a : b) }')
hold_worst=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "%.3f", (a < b ? a : b) }')

# The flow's own metrics must agree with the corner report to its rounding,
# so that a corner or group missing from the report cannot hide the worst path.
metric_of() {
  sed -n "s/^[[:space:]]*\"$1\":[[:space:]]*\(-\{0,1\}[0-9.eE+-]*\),\{0,1\}[[:space:]]*$/\1/p" "$logs/6_report.json" \
    | grep . || fail "no $1 in 6_report.json"
}

setup_metric=$(metric_of finish__timing__setup__ws)
hold_metric=$(metric_of finish__timing__hold__ws)
for pair in "setup $setup_worst $setup_metric" "hold $hold_worst $hold_metric"; do
  set -- $pair
  awk -v a="$2" -v b="$3" 'BEGIN { exit !(a - b < 0.002 && b - a < 0.002) }' \
    || fail "$1 slack $2 ns of the corner report differs from the flow's metric $3 ns"
done

# violations left by the last pass of the detailed router
violations=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || fail "no violation count (DRT-0199) in 5_2_route.log"

echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
echo "route_violations = $violations"
