#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

dir=$(copy dead_leg) || exit 1
plant "$dir" startup_dead_leg.patch
grep -q '^XMS1 pbias ' "$dir/netlist/miller_opamp.spice" && fail "XMS1 still drives pbias in the patched netlist"
simulate "$dir" startup tt

# no figure is a catch too, but only from a deck that reached its forced run
runs=$(log "$dir" startup tt | awk '/^startup run [0-9]: last/ { printf "%s%s", sep, $NF; sep = " " }')
started=$(figure "$dir" startup tt started)
if [ -z "$started" ]; then
  log "$dir" startup tt | grep -q '^startup run 2: nbias' || fail "no started figure and the forced run never ran"
  echo "with XMS1's drain open, started prints nothing (runs passed: $runs) against 1 for a working start-up"
  exit 0
fi
near "$started" 0 0 || fail "with XMS1's drain open, started reads $started (runs passed: $runs)"
echo "with XMS1's drain open, started reads $started (runs passed: $runs) against 1 for a working start-up"
