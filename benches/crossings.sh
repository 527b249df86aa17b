#!/usr/bin/env bash
# ============================================================================
# crossings.sh                shortest block benches at the range crossings
# ============================================================================
set -u

SIGNOFF=${SIGNOFF:-signoff}
CONFIG=benches/crossings.toml
RECORD=doc/crossings.txt
BENCHES="clock_buffer hold_gains offset ramp64"
CROSSINGS="ff_1v08_85c ss_1v08_85c ss_passives_bcs ff_passives_wcs"
TIMEFORMAT='%U s of CPU in ngspice and signoff, %R s elapsed'

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
{
  echo "flash4 crossings record"
  echo "Written by benches/crossings.sh (make crossings), not by hand."
  echo "Commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells benches signoff || echo ', with local changes'), started $(date -u '+%Y-%m-%d %H:%M UTC')."
  echo "Schematic netlists with estimated wiring, nominal point, no mismatch."
  echo "Benches: $BENCHES. Corners are defined in $CONFIG."
  echo
  echo "crossing          process  vdd    temp  res  cap"
  echo "ff_1v08_85c       ff       1.08   85    bcs  bcs"
  echo "ss_1v08_85c       ss       1.08   85    wcs  wcs"
  echo "ss_passives_bcs   ss       1.08   0     bcs  bcs"
  echo "ff_passives_wcs   ff       1.32   85    wcs  wcs"
} > "$RECORD"

# ----------------------------------------------------------------------------
# One signoff sim a crossing, two cores
# ----------------------------------------------------------------------------
worst=0
for crossing in $CROSSINGS; do
  out=build/signoff/crossings_$crossing
  log=build/signoff/crossings_$crossing.log
  mkdir -p build/signoff
  { time "$SIGNOFF" sim "$CONFIG" $BENCHES --corner "$crossing" --samples 0 -j 2 \
      --out "$out" > "$log" 2>&1; } 2> "$log.time"
  status=$?
  [ "$status" -gt "$worst" ] && worst=$status

  {
    echo
    echo "============================================================================"
    echo "$crossing"
    echo "============================================================================"
    echo "signoff sim $CONFIG $BENCHES --corner $crossing --samples 0 -j 2"
    echo "exit status $status, $(cat "$log.time")"
    echo
    cat "$log"
    echo
    if [ -f "$out/spec/table.md" ]; then
      cat "$out/spec/table.md"
    else
      echo "no table: the run ended before the rows were judged"
    fi
  } >> "$RECORD"
done

exit "$worst"
