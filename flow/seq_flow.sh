#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# seq_flow.sh : dhow_seq through the stock ORFS flow, then slack and violations
# ------------------------------------------------------------------------------------------
# Prints setup_slack_ns, hold_slack_ns (worst of slow and fast, each timed alone with the
# routed parasitics and the SDC's 5% derate) and violations. Runs under build/flow/.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "seq_flow: no $tool" >&2; exit 1; }
done

orfs() {
  make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}
results=$work/results/ihp-sg13g2/dhow_seq/base
logs=$work/logs/ihp-sg13g2/dhow_seq/base
reports=$work/reports/ihp-sg13g2/dhow_seq/base

# Stock flow, synthesis to the final GDS
rm -rf "$work"
mkdir -p "$work"
if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "seq_flow: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# One corner a session
sessions=()
for corner in slow fast; do
  libs=$(orfs -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [[ -n $libs ]] || { echo "seq_flow: no $corner Liberty" >&2; exit 1; }
  if ! SEQ_LIBS=$libs SEQ_RESULTS=$results SEQ_SDC=$root/flow/dhow_seq.sdc \
      openroad -exit -no_init -no_splash -threads 2 "$root/flow/seq_sta.tcl" \
      > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "seq_flow: timing at $corner failed" >&2
    exit 1
  fi
  sessions+=("$corner=$work/sta_$corner.log")
done

python3 "$root/flow/seq_figures.py" "$reports/5_route_drc.rpt" "$logs/5_2_route.json" "${sessions[@]}"
