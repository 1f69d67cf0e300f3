#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# the stage's gain is -A/(A + 2), -0.99998 at A = 1e5; a knee gain of 2q/(1 - q), with q = (1 - m) x 1e5/100002,
# moves it by m: 219.734 for 0.9 percent, inside the bench's 1 percent band, and 179.492 for 1.1 percent, outside it
knee_gain() {
  awk -v moved="$1" 'BEGIN { q = (1 - moved)*1e5/(1e5 + 2); printf "%.3f\n", 2*q/(1 - q) }'
}

# every variant runs before the verdict, so that one miss does not hide the others;
# the sweep steps 1 mV, so an edge reads up to 2 mV short of the clip
summary=""
misses=""
try() {
  local label=$1 lo=$2 hi=$3 knee=$4 gain=$5 low_edge=$6 dir low high high_edge
  dir=$(copy_with "$label" swing_clip_model.spice) || exit 1
  sed -i "s/^\.param lo = .*/.param lo = $lo hi = $hi knee = $knee knee_gain = $gain/" "$dir/netlist/miller_opamp.spice"
  grep -q "^\.param lo = $lo hi = $hi " "$dir/netlist/miller_opamp.spice" || fail "the model has no .param line to set"
  simulate "$dir" swing tt

  low=$(number "$dir" swing tt headroom_low_v) || exit 1
  high=$(number "$dir" swing tt headroom_high_v) || exit 1
  high_edge=$(awk -v hi="$hi" 'BEGIN { print 3.3 - hi }')
  summary="$summary, $label: headroom_low_v $low against $low_edge, headroom_high_v $high against $high_edge"
  near "$low" "$low_edge" 2e-3 || misses="$misses $label:low"
  near "$high" "$high_edge" 2e-3 || misses="$misses $label:high"
}

# unequal headroom, both ways round
try clip_25_35 0.25 2.95 0.25 1e5 0.25
try clip_35_25 0.35 3.05 0.35 1e5 0.35

# gain down to the knee gain below OUT = 0.6 V, then clipped at 0.25 V
try knee_0p9 0.25 3.05 0.6 "$(knee_gain 0.009)" 0.25
try knee_1p1 0.25 3.05 0.6 "$(knee_gain 0.011)" 0.6

# nothing bounds OUT on the high side, so the gain never moves there and the bench must print no headroom
dir=$(copy_with unbounded swing_clip_model.spice) || exit 1
sed -i "s/^\.param lo = .*/.param lo = 0.25 hi = 1e6 knee = 0.25 knee_gain = 1e5/" "$dir/netlist/miller_opamp.spice"
grep -q "^\.param lo = 0.25 hi = 1e6 " "$dir/netlist/miller_opamp.spice" || fail "the model has no .param line to set"
simulate "$dir" swing tt
gain=$(log "$dir" swing tt | awk '/^swing: incremental gain / { print $4 }')
[ -n "$gain" ] || fail "OUT unbounded above, the deck did not reach its edge check"
near "$gain" -1 0.01 || fail "OUT unbounded above, gain $gain at vcm, so the vcm check and not the edge stops the figure"
shown=""
for figure in headroom_low_v headroom_high_v; do
  printed "$dir" swing tt "$figure" && shown="$shown $figure"
done
[ -z "$shown" ] || misses="$misses unbounded:${shown# }"
summary="$summary, unbounded above: gain $gain at vcm, headroom figures printed:${shown:- none}"

[ -z "$misses" ] || fail "clip model${summary}; more than 2 mV off or printed:${misses}"
echo "clip model${summary}"
