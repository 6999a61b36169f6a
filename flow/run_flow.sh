#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_flow.sh : sequencer through the stock OpenROAD flow
# -----------------------------------------------------------------------------
set -euo pipefail

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
run_dir=${SIGNOFF_DIR:-$(dirname "$flow_dir")/build/work/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
results=$run_dir/results/ihp-sg13g2/toktally_sequencer/base
reports=$run_dir/reports/ihp-sg13g2/toktally_sequencer/base
logs=$run_dir/logs/ihp-sg13g2/toktally_sequencer/base

fail() { echo "run_flow: $*" >&2; exit 1; }

# Extra make arguments (VERILOG_FILES=...) go to every step.
make_args=("$@")
orfs() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$run_dir" NUM_CORES=2 "$@" "${make_args[@]}"
}

# stock flow
# Make runs from the run folder, where OpenROAD drops its stray files.
cd "$run_dir"
rm -rf results reports logs objects
orfs finish > flow.log 2>&1 || { tail -n 40 flow.log >&2; fail "the flow failed (see $run_dir/flow.log)"; }
[[ -s $results/6_final.gds ]] || fail "6_final.gds is missing or empty"

# final DRC
# The kit's deck runs without its density rules, which hold for a whole
# chip after fill and not for a block.
deck=$(orfs print-KLAYOUT_DRC_FILE | sed -n 's/^KLAYOUT_DRC_FILE: //p')
[[ -s $deck ]] || fail "no DRC deck"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$deck" > drc.log 2>&1 || { tail -n 20 drc.log >&2; fail "KLayout DRC failed"; }
[[ -s $reports/6_drc.lyrdb ]] || fail "no DRC report"

# violations
# Routing violations left by detailed routing plus the markers of the
# final DRC.
routing=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no routing violation count"
markers=$(grep -c "<item>" "$reports/6_drc.lyrdb") || [[ $markers == 0 ]] || fail "unreadable DRC report"
[[ $routing =~ ^[0-9]+$ && $markers =~ ^[0-9]+$ ]] || fail "unreadable violation counts"
echo "violations = $((routing + markers))"

# derate as written by the flow
awk '
  /^set_timing_derate/ {
    for (i = 2; i < NF; i++) if ($i == "-early") early = $(i + 1); else if ($i == "-late") late = $(i + 1)
  }
  END {
    if (early == "" || late == "") exit 1
    low = 100 * (1 - early); high = 100 * (late - 1)
    printf "derate_pct = %g\n", (low < high ? low : high)
  }' "$results/6_final.sdc" || fail "no early and late derate in 6_final.sdc"

# slack, one corner at a time
for corner in slow fast; do
  liberty=$(orfs "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [[ -n $liberty ]] || fail "no $corner Liberty"
  STA_LIBERTY=$liberty STA_RESULTS=$results STA_SDC=$flow_dir/constraint.sdc STA_CORNER=$corner \
    sta -no_splash -exit "$flow_dir/sta.tcl" > "sta_$corner.log" 2>&1 || { tail -n 20 "sta_$corner.log" >&2; fail "sta failed at $corner"; }
  grep -q "^Error\|^\[ERROR\|Warning: .*not found" "sta_$corner.log" && fail "sta reported errors at $corner (see sta_$corner.log)"
  slacks=$(grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "sta_$corner.log") || fail "no slack at $corner"
  [[ $(wc -l <<< "$slacks") -eq 2 ]] || fail "no slack at $corner"
  awk '{ if ($3 > 1e6 || $3 < -1e6) exit 1 }' <<< "$slacks" || fail "no constrained path at $corner"
  echo "$slacks"
done
