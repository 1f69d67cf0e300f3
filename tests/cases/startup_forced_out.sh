#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# OUT held by an ideal source, which an .ic cannot move: 4 mV is within the deck's 5 mV of the forced 0 V, -6 mV and 1.2 V are not
summary=""
for held in 4m -6m 1.2; do
  dir=$(copy_with "held_$held" startup_end_state.spice) || exit 1
  sed -i "s/^rout follow OUT 1k$/vouthold OUT VSS $held/" "$dir/netlist/miller_opamp.spice"
  grep -q '^vouthold' "$dir/netlist/miller_opamp.spice" || fail "the model has no rout line to replace"
  simulate "$dir" startup tt
  out=$(log "$dir" startup tt | awk '/^startup run 2: nbias/ { print $11 }')
  [ -n "$out" ] || fail "held at $held, the deck did not reach its forced-start check"
  if printed "$dir" startup tt started; then
    summary="$summary, out $out V: started printed"
    [ "$held" = 4m ] || fail "forced start${summary}"
  else
    summary="$summary, out $out V: no figure"
    [ "$held" != 4m ] || fail "forced start${summary}"
  fi
done
echo "forced run against out = 0 V within 5 mV${summary}"
