#!/usr/bin/env bash
# ============================================================================
# pin_ends.sh                 thresholds at the ends of the pin ranges
# ============================================================================
set -u

SIGNOFF=${SIGNOFF:-signoff}
RECORD=doc/pin_ends.txt
CORNERS=tt,ss,ff

# ends: name, VCMI, REFP, REFN, VCM and each input leg in ohm; zero is 1 mohm
ENDS="vcmi_zero_refs_top:1m:3:1:50:25 vcmi_top_refs_zero:0.4:1m:1m:50:25 all_top:0.4:3:1:50:25
      all_zero:1m:1m:1m:1m:1m"

{
  echo "flash4 pin-range ends record"
  echo "Written by benches/pin_ends.sh (make pin-ends), not by hand."
  echo "Commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells benches signoff || echo ', with local changes'), started $(date -u '+%Y-%m-%d %H:%M UTC')."
  echo "Schematic, nominal point, no mismatch."
} > "$RECORD"

worst=0
mkdir -p build/pin_ends
for end in $ENDS; do
  IFS=: read -r name vcmi refp refn vcm input <<< "$end"
  conditions=build/pin_ends/$name.spice
  sed -e "s/^\.param r_vcmi .*/.param r_vcmi     = $vcmi/" \
      -e "s/^\.param r_refp .*/.param r_refp     = $refp/" \
      -e "s/^\.param r_refn .*/.param r_refn     = $refn/" \
      -e "s/^\.param r_vcm .*/.param r_vcm      = $vcm/" \
      -e "s/^\.param r_in .*/.param r_in       = $input/" benches/conditions.spice > "$conditions"
  out=build/signoff/pin_ends_$name
  log=build/pin_ends/$name.log
  FLASH4_CONDITIONS=$conditions "$SIGNOFF" sim signoff/flash4.toml thresholds --corner "$CORNERS" \
      --samples 0 -j 2 --out "$out" > "$log" 2>&1
  status=$?
  [ "$status" -gt "$worst" ] && worst=$status
  {
    echo
    echo "$name: VCMI $vcmi ohm, REFP $refp ohm, REFN $refn ohm, VCM $vcm ohm, inputs $input ohm, exit status $status"
    cat "$log"
  } >> "$RECORD"
done

exit "$worst"
