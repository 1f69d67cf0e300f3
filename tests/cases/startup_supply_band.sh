#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# the model draws 100 uA at the .op and steps by a set fraction 20 us into every run: 9.5 % either way ends inside the band, 10.5 % outside
summary=""
for step in 0.095 -0.095 0.105 -0.105; do
  dir=$(copy_with "step_$step" startup_end_state.spice) || exit 1
  sed -i "s/current_step = [-0-9.e]*/current_step = $step/" "$dir/netlist/miller_opamp.spice"
  simulate "$dir" startup tt
  started=$(number "$dir" startup tt started) || exit 1
  summary="$summary, $step: started $started"
  case $step in
    *0.095) want=1 ;;
    *) want=0 ;;
  esac
  near "$started" "$want" 0 || fail "supply step${summary}, where $want is due"
done
echo "supply step against the 10 % band${summary}"
