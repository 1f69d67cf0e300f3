#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# nbias held by an ideal source, which an .ic cannot move: 4 mV is within the deck's 5 mV of the forced 0 V, 6 mV and 0.7 V are not
summary=""
for held in 4m 6m 0.7; do
  dir=$(copy_with "held_$held" startup_end_state.spice) || exit 1
  sed -i "s/^rnbias nbias VSS 1meg$/vnbias nbias VSS $held/" "$dir/netlist/miller_opamp.spice"
  grep -q '^vnbias' "$dir/netlist/miller_opamp.spice" || fail "the model has no rnbias line to replace"
  simulate "$dir" startup tt
  nbias=$(log "$dir" startup tt | awk '/^startup run 2: nbias/ { print $5 }')
  [ -n "$nbias" ] || fail "held at $held, the deck did not reach its forced-start check"
  if printed "$dir" startup tt started; then
    summary="$summary, nbias $nbias V: started printed"
    [ "$held" = 4m ] || fail "forced start${summary}"
  else
    summary="$summary, nbias $nbias V: no figure"
    [ "$held" != 4m ] || fail "forced start${summary}"
  fi
done
echo "forced run against nbias = 0 V within 5 mV${summary}"
