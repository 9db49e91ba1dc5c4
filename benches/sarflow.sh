#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "sarflow: $*" >&2
  exit 1
}

# INPUTS
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
design=flow/tulca_trim_sar
for file in "$FLOW_HOME/Makefile" "$design/config.mk" "$design/constraint.sdc" \
            "$design/slack.tcl" rtl/tulca_trim_sar.sv scripts/sar_figures.py; do
  [ -r "$file" ] || fail "cannot read $file"
done
for tool in make openroad yosys klayout python3 timeout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
mkdir -p "$SIGNOFF_DIR"
run=$(cd "$SIGNOFF_DIR" && pwd)
root=$(pwd)

# FLOW
# Every output of the flow goes under WORK_HOME, which is emptied first so that
# no result of an earlier run is read. Yosys's abc needs a short TMPDIR.
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"
orfs=(make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$root/$design/config.mk"
      "WORK_HOME=$work" NUM_CORES=2)
export TMPDIR=/tmp
cd "$work"
start=$SECONDS
status=0
timeout 1800 "${orfs[@]}" > "$run/flow.log" 2>&1 || status=$?
[ "$status" -ne 124 ] || fail "the flow did not finish in 30 minutes (see $run/flow.log)"
[ "$status" -eq 0 ] || { tail -5 "$run/flow.log" >&2; fail "the flow exited with $status (see $run/flow.log)"; }
echo "sarflow: flow took $((SECONDS - start)) s" >&2

# SLACK AT BOTH CORNERS
status=0
timeout 600 "${orfs[@]}" run "RUN_SCRIPT=$root/$design/slack.tcl" RUN_LOG_NAME_STEM=slack \
  > "$run/slack.log" 2>&1 || status=$?
[ "$status" -eq 0 ] || { tail -5 "$run/slack.log" >&2; fail "the slack step exited with $status (see $run/slack.log)"; }

# FIGURES
logs=$work/logs/sky130hd/tulca_trim_sar/base
reports=$work/reports/sky130hd/tulca_trim_sar/base
cd "$root"
[ -r "$reports/slack.rpt" ] && sed "s/^/sarflow: /" "$reports/slack.rpt" >&2
python3 scripts/sar_figures.py route "$logs/5_2_route.log" "$reports/5_route_drc.rpt"
python3 scripts/sar_figures.py slack "$reports/slack.rpt" "$reports/slack_check_setup.rpt"
