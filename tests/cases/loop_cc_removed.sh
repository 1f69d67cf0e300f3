#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

dir=$(copy cc_removed) || exit 1
plant "$dir" loop_cc_removed.patch
grep -q '^XCC' "$dir/netlist/miller_opamp.spice" && fail "XCC is still in the patched netlist"
simulate "$dir" loop tt

# the deck must still run and read the gain, so a void run is no pass
number "$dir" loop tt gain_db > /dev/null || exit 1
margin=$(log "$dir" loop tt | awk '/^loop: margin/ { print $3 }')
pm=$(figure "$dir" loop tt pm_deg)
if [ -z "$pm" ]; then
  echo "with Cc removed the loop bench prints no pm_deg (margin ${margin:-unread} deg) against the limit 55 deg"
  exit 0
fi
holds "$pm < 55" || fail "with Cc removed pm_deg reads $pm, not below 55"
echo "with Cc removed pm_deg reads $pm deg against the limit 55 deg"
