#!/usr/bin/env bash
# logic_sim: the freq_search bench and reset test in Icarus (iverilog -g2012).
# Prints failures = N and reset_unknowns = N; exits non-zero when either
# simulation does not run to its end.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-build/logic_sim}
mkdir -p "$out"
curves=tests/cases/ring_curves.txt
# the ring model's settling time constant: the slowest fitted figure of the
# lo_settle sweep (7.02 ns, ff, code 32 to 16), rounded up; with it the
# model takes 40 ns to 0.1% after that step where the ring took 24.5 ns
# (doc/design-notes.md, make lo-settle)
tau_ns=8

iverilog -g2012 -Wall -Wno-timescale -I tb -o "$out/bench.vvp" \
  tb/ring_model.sv rtl/freq_search.sv tb/freq_search_tb.sv
iverilog -g2012 -Wall -Wno-timescale -I tb -o "$out/reset.vvp" \
  tb/ring_model.sv rtl/freq_search.sv tb/freq_search_reset_tb.sv

vvp -n "$out/bench.vvp" +curves="$curves" +tau_ns="$tau_ns" +seed=1 > "$out/bench.log" 2>&1 \
  || { cat "$out/bench.log"; echo "logic_sim: the bench did not run" >&2; exit 1; }
vvp -n "$out/reset.vvp" +curves="$curves" > "$out/reset.log" 2>&1 \
  || { cat "$out/reset.log"; echo "logic_sim: the reset test did not run" >&2; exit 1; }
cat "$out/bench.log" "$out/reset.log"

failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$out/bench.log")
unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$out/reset.log")
unfinished=$(sed -n 's/^unfinished = \([0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$failures" ] || { echo "logic_sim: the bench printed no failure count" >&2; exit 1; }
[ -n "$unknowns" ] && [ -n "$unfinished" ] || { echo "logic_sim: the reset test printed no count" >&2; exit 1; }
# a reset case that never finished is a reset that did not work
if [ "$unfinished" -ne 0 ]; then
  echo "logic_sim: $unfinished reset case(s) never reached CAL_DONE" >&2
  exit 1
fi
