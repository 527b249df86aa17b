#!/usr/bin/env bash
# ============================================================================
# bad_input.sh                over-range and common-mode runs, recorded
# ============================================================================
set -u

SIGNOFF=${SIGNOFF:-signoff}
CONFIG=benches/bad_input.toml
RECORD=doc/bad_input.txt
CASES="in_range overrange cm_high cm_low"
OUT=build/signoff/bad_input
TIMEFORMAT='%U s of CPU in ngspice and signoff, %R s elapsed'

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
{
  echo "flash4 bad-input record"
  echo "Written by benches/bad_input.sh (make bad-input), not by hand."
  echo "Commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells benches signoff || echo ', with local changes'), started $(date -u '+%Y-%m-%d %H:%M UTC')."
  echo "tt, schematic netlists with estimated wiring, nominal point, no mismatch."
  echo "Input: a differential sine at 3/16 of the clock, 32 samples after 4 warm-up cycles."
  echo "Cases: in_range (0.76 V peak to peak) and overrange (1.2 V) at VCMI, cm_high and cm_low"
  echo "(1.2 V) with the input common mode 25 mV above and below VCMI."
} > "$RECORD"

# ----------------------------------------------------------------------------
# All cases in one signoff sim, two cores
# ----------------------------------------------------------------------------
mkdir -p build/signoff
{ time "$SIGNOFF" sim "$CONFIG" $CASES --corner tt --samples 0 -j 2 --out "$OUT" \
    > "$OUT.log" 2>&1; } 2> "$OUT.time"
status=$?
{
  echo "signoff sim $CONFIG $CASES --corner tt --samples 0 -j 2"
  echo "exit status $status, $(cat "$OUT.time")"
} >> "$RECORD"

for case in $CASES; do
  log=$OUT/spec/$case/tt/command.log
  {
    echo
    echo "case $case"
    if [ -f "$log" ]; then
      grep -q '^bad_input.py:' "$log" && echo "exit status 1" || echo "exit status 0"
      cat "$log"
    else
      echo "exit status 1"
      echo "no command.log: the run ended before this case"
    fi
  } >> "$RECORD"
done

exit "$status"
