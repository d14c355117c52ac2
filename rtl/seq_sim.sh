#!/usr/bin/env bash
# ------------------------------------------------------------
# seq_sim.sh : Icarus run of the dhow_seq testbench
# ------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/seq_sim}
mkdir -p "$run"

checkers=("$root/model/dhow_ramp_rnm.sv" "$root/rtl/dhow_seq_check.sv")

# Checkers on their known answers first, without the sequencer; one that misses judges nothing
iverilog -g2012 -s dhow_seq_check_tb -o "$run/selftest.vvp" "${checkers[@]}" "$root/rtl/dhow_seq_check_tb.sv"
if ! vvp -n "$run/selftest.vvp" > "$run/selftest.log" 2>&1 || ! grep -qx 'self-test passed' "$run/selftest.log"; then
    grep '^MISS' "$run/selftest.log" >&2 || true
    echo "seq_sim: the checkers' self-test did not pass ($run/selftest.log)" >&2
    exit 1
fi

# Bench
iverilog -g2012 -s dhow_seq_tb -o "$run/seq_sim.vvp" "$root/rtl/dhow_seq.sv" "${checkers[@]}" "$root/rtl/dhow_seq_tb.sv"
status=0
vvp -n "$run/seq_sim.vvp" > "$run/seq_sim.log" 2>&1 || status=$?
grep '^FAIL' "$run/seq_sim.log" | head -n 50 >&2 || true

failures=$(grep -E '^failures = [0-9]+$' "$run/seq_sim.log" || true)
unknown=$(grep -E '^x_after_reset = [0-9]+$' "$run/seq_sim.log" || true)
if [ "$status" -ne 0 ] || ! grep -qx 'seq_sim finished' "$run/seq_sim.log" \
   || [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] \
   || [ "$(printf '%s\n' "$unknown" | grep -c .)" -ne 1 ]; then
    echo "seq_sim: the bench did not reach its end with both figures (vvp status $status, $run/seq_sim.log)" >&2
    exit 1
fi

echo "$failures"
echo "$unknown"
