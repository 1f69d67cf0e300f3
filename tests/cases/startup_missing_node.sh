#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# the end-state model starts cleanly, but with nbias renamed the forced run's .ic has nothing to hold
dir=$(copy_with renamed startup_end_state.spice) || exit 1
sed -i 's/\bnbias\b/nbias_core/g' "$dir/netlist/miller_opamp.spice"
simulate "$dir" startup tt

log "$dir" startup tt | grep -q '^startup run 2: nbias' || fail "the deck did not reach its forced-start check"
passes=$(log "$dir" startup tt | grep -c '^startup run [0-9]: last .* pass 1$')
[ "$passes" = 3 ] || fail "only $passes of the 3 runs settled, so the node check is not what stops the figure"
none_printed "$dir" startup tt "nbias missing" started
nbias=$(log "$dir" startup tt | awk '/^startup run 2: nbias/ { print $5 }')
echo "nbias missing (its reading left at the placeholder $nbias V, against 0 V), all 3 runs settled, and the deck prints no started figure"
