#!/usr/bin/env bash
# ============================================================================
# overdrive.sh                decision time against overdrive at ss
# ============================================================================
set -u

SIGNOFF=${SIGNOFF:-signoff}
RECORD=doc/decision_overdrive.txt
OVERDRIVES="1 2 10 20"
TIMEFORMAT='%U s of CPU in ngspice and signoff, %R s elapsed'

mkdir -p build/overdrive
benches=""
for mv in $OVERDRIVES; do
  name=$(printf "decision_%02dmv" "$mv")
  python3 benches/make_decision.py --overdrive-mv "$mv" --out "build/overdrive/$name.sp" || exit 1
  benches="$benches $name"
done

{
  echo "flash4 decision time against overdrive"
  echo "Written by benches/overdrive.sh (make overdrive), not by hand."
  echo "Commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells benches signoff || echo ', with local changes'), started $(date -u '+%Y-%m-%d %H:%M UTC')."
  echo "Decision bench decks of benches/make_decision.py at each overdrive, schematic, ss, 1.08 V,"
  echo "0 and 85 C; the row's own 5 mV is the decision bench of the sign-off run."
  echo
} > "$RECORD"

log=build/overdrive/run.log
{ time "$SIGNOFF" sim benches/overdrive.toml $benches --corner ss --at temp=0,85 --samples 0 -j 8 \
    --out build/signoff/overdrive > "$log" 2>&1; } 2> "$log.time"
status=$?
{
  echo "signoff sim benches/overdrive.toml$benches --corner ss --at temp=0,85 --samples 0 -j 8"
  echo "exit status $status, $(cat "$log.time")"
  echo
  cat "$log"
} >> "$RECORD"
exit "$status"
