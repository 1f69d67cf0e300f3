#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# OUT equals INP at the .op and steps by a set voltage 20 us into every run: 9.5 mV either way ends inside, 10.5 mV outside
summary=""
for step in 9.5m -9.5m 10.5m -10.5m; do
  dir=$(copy_with "step_$step" startup_end_state.spice) || exit 1
  sed -i "s/output_step = [-0-9.e]*/output_step = $step/" "$dir/netlist/miller_opamp.spice"
  simulate "$dir" startup tt
  started=$(number "$dir" startup tt started) || exit 1
  summary="$summary, $step: started $started"
  case $step in
    *9.5m) want=1 ;;
    *) want=0 ;;
  esac
  near "$started" "$want" 0 || fail "output step${summary}, where $want is due"
done
echo "output step against the 10 mV band${summary}"
