#!/usr/bin/env bash
# Logic bench: the access controller driving the macro's real-number model in Icarus
# (benches/rtl/tb_logic.sv). Run from the project's root; works in $SIGNOFF_DIR, or build/logic.
# stdout: "failures = N", "checks = N", "reset_unknowns = N". The failure lines, with their times,
# go to stderr; the whole printout is kept in logic.log. Exits non-zero if compilation or the
# simulation fails, if a figure line is missing, or if the run did not reach its end.
set -u -o pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
log=$out/logic.log

if ! iverilog -g2012 -Wall -o "$out/tb_logic.vvp" \
     rtl/cavsel_ctrl.sv rtl/cavsel_model.sv benches/rtl/tb_logic.sv; then
  echo "logic: compilation failed" >&2
  exit 1
fi

# 600 s of wall time; the bench's own time-out is 2 ms of simulated time
timeout 600 vvp -n "$out/tb_logic.vvp" > "$log" 2>&1
rc=$?
grep -E 'FAIL|ERROR|[Ee]rror' "$log" | head -n 250 >&2
if [ "$rc" -ne 0 ]; then
  echo "logic: the simulation failed (vvp exit $rc; 124 is the wall-time limit)" >&2
  exit 1
fi

status=0
for name in failures checks reset_unknowns; do
  lines=$(grep -cE "^$name = [0-9]+$" "$log")
  if [ "$lines" -ne 1 ]; then
    echo "logic: $lines lines \"$name = N\" in $log, one expected" >&2
    status=1
  else
    grep -E "^$name = [0-9]+$" "$log"
  fi
done
if ! grep -q '^logic bench: end of run' "$log"; then
  echo "logic: the run did not reach its end" >&2
  status=1
fi
exit $status
