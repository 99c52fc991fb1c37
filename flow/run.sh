#!/usr/bin/env bash
# logic_flow: freq_search through the kit's stock ORFS flow on sky130hd,
# then one OpenROAD session that times the routed database at the slow and
# fast Liberty corners (flow/report.tcl). Output under build/flow, never
# committed. Prints slack_slow_ns, slack_fast_ns, route_violations and the
# cell count, area and leakage; exits non-zero when any step fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"
# about two cores of work, fewer on a smaller machine
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

rm -rf "$work"
mkdir -p "$work"
export WATNAP_ROOT=$root PDK_ROOT
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
  NUM_CORES="$cores" OR_SEED=42 finish > "$work/flow.log" 2>&1 \
  || { tail -n 60 "$work/flow.log"; echo "logic_flow: the ORFS flow failed (build/flow/flow.log)" >&2; exit 1; }

results=$work/results/sky130hd/freq_search/base
logs=$work/logs/sky130hd/freq_search/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$logs/5_2_route.log"; do
  [ -s "$file" ] || { echo "logic_flow: $file is missing" >&2; exit 1; }
done

# violations left by detailed routing: the last count that the router printed
violations=$(grep -E '^\[INFO DRT-0199\] +Number of violations = ' "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.* = ([0-9]+)\.?$/\1/')
[ -n "$violations" ] || { echo "logic_flow: no violation count in 5_2_route.log" >&2; exit 1; }

SLOW_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib \
FAST_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib \
ODB=$results/6_final.odb SDC=$results/6_final.sdc SPEF=$results/6_final.spef \
SETRC=$FLOW_HOME/platforms/sky130hd/setRC.tcl \
  openroad -no_init -exit flow/report.tcl > "$work/report.log" 2>&1 \
  || { cat "$work/report.log"; echo "logic_flow: timing report failed" >&2; exit 1; }
grep -E '^[a-z0-9_]+ = ' "$work/report.log"
grep -qE '^slack_slow_ns = ' "$work/report.log" && grep -qE '^slack_fast_ns = ' "$work/report.log" \
  || { cat "$work/report.log"; echo "logic_flow: no slack in the report" >&2; exit 1; }
echo "route_violations = $violations"
# spread of the Gray bits' arrival at the synchroniser, against 5.3 ns of lo_div
awk '/^gray_q1\[/ && $(NF-2) + 0 > 0 {a = $(NF-2) + 0; n++; if (n == 1 || a > hi) hi = a; if (n == 1 || a < lo) lo = a}
     END {if (n != 12) exit 1; printf "gray_skew_ns = %.3f\n", hi - lo}' "$work/report.log" \
  || { echo "logic_flow: no arrival for the 12 Gray bits" >&2; exit 1; }
