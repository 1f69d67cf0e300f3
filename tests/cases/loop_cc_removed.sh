#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

dir=$(copy cc_removed) || exit 1
plant "$dir" loop_cc_removed.patch
grep -q '^XCC' "$dir/netlist/miller_opamp.spice" && fail "XCC is still in the patched netlist"
simulate "$dir" loop tt

# the deck must still run and read the gain, so a void run is no pass
number "$dir" loop tt gain_db > /dev/null || exit 1

# the bench logs the margin before it decides whether to print pm_deg, which it leaves out past 0 to 180 deg
margin=$(log "$dir" loop tt | awk '/^loop: margin / { print $3 }')
[[ $margin =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "with Cc removed the loop bench logs no margin ('${margin}')"
holds "$margin < 55" || fail "with Cc removed the logged margin is $margin deg, not below 55"

if printed "$dir" loop tt pm_deg; then
  pm=$(number "$dir" loop tt pm_deg) || exit 1
  near "$pm" "$margin" 1e-3 || fail "pm_deg reads $pm, not the logged margin $margin"
  echo "with Cc removed the loop bench logs a margin of $margin deg and prints pm_deg $pm, against the limit 55 deg"
else
  echo "with Cc removed the loop bench logs a margin of $margin deg and prints no pm_deg, against the limit 55 deg"
fi
