#!/usr/bin/env bash
# InitBalanceDAC control flow
set -uo pipefail

fail() {
  echo "flow: FAILED: $*" >&2
  exit 1
}

# Locate the project and the run folder
PROJECT_ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd) || fail "cannot find the project root"
export PROJECT_ROOT
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  RUN_DIR="$SIGNOFF_DIR/orfs"
else
  RUN_DIR="$PROJECT_ROOT/build/flow"
fi
NICKNAME=initbalancedac_control
LOG_DIR="$RUN_DIR/logs/sky130hd/$NICKNAME/base"

# Check tools and inputs
for tool in make yosys openroad jq; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "no ORFS Makefile under FLOW_HOME (${FLOW_HOME:-unset})"
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"
for file in rtl/initbalancedac_control.sv flow/config.mk flow/initbalancedac_control.sdc; do
  [[ -f "$PROJECT_ROOT/$file" ]] || fail "$file is missing"
done
for lib in ss_100C_1v60 ff_n40C_1v95; do
  lib_file="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$lib.lib"
  [[ -f "$lib_file" ]] || fail "$lib_file is missing"
done

# Start from an empty run folder
rm -rf "$RUN_DIR"
mkdir -p "$RUN_DIR" || fail "cannot create $RUN_DIR"
echo "flow: working in $RUN_DIR"

# Run the stages
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -C "$FLOW_HOME" --no-print-directory \
      DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" \
      WORK_HOME="$RUN_DIR" NUM_CORES=2 "$stage" >"$RUN_DIR/$stage.log" 2>&1; then
    tail -n 30 "$RUN_DIR/$stage.log" >&2
    fail "stage $stage failed, see $RUN_DIR/$stage.log"
  fi
done

# Read one figure from a JSON report
read_figure() {
  local file="$LOG_DIR/$1" key=$2 value
  [[ -f "$file" ]] || fail "report $file is missing"
  value=$(jq -e --arg key "$key" '.[$key] | numbers' "$file" 2>/dev/null) \
    || fail "$key is missing or not a number in $file"
  echo "$value"
}

# Collect the figures
violations=$(read_figure 5_2_route.json detailedroute__route__drc_errors) || exit 1
setup=$(read_figure 6_report.json finish__timing__setup__ws) || exit 1
hold=$(read_figure 6_report.json finish__timing__hold__ws) || exit 1

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
