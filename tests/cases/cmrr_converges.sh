#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# The cmrr bench must reach every DC point by newton iteration or gmin stepping, never through a
# failed homotopy step or ngspice's transient fallback. At ss_2v7_m40 and fs_3v3_27 on the schematic
# of the earlier hand-sized design a sweep up to VDD runs into the jump of OUT near the top rail, so the
# planted copy sweeps there on that design, while the clean copy is the signed-off design.
corners="ss_2v7_m40 fs_3v3_27"

# lines of a run's log that show a failed step or the fallback
fallbacks() {
  local dir=$1 corner=$2
  log "$dir" cmrr "$corner" | grep -E 'stepping failed|Transient op started' || true
}

clean=$(copy clean) || exit 1
planted=$(copy_with planted hand_design.spice) || exit 1
plant "$planted" cmrr_sweep_to_vdd.patch

summary=""
for corner in $corners; do
  simulate "$clean" cmrr "$corner"
  number "$clean" cmrr "$corner" range_low_v > /dev/null || exit 1
  number "$clean" cmrr "$corner" range_high_v > /dev/null || exit 1
  seen=$(fallbacks "$clean" "$corner")
  [ -z "$seen" ] || fail "cmrr at $corner: $(echo "$seen" | paste -sd ';' -)"
  simulate "$planted" cmrr "$corner"
  seen=$(fallbacks "$planted" "$corner")
  [ -n "$seen" ] || fail "cmrr at $corner with the sweep up to VDD reached every point, so this corner no longer shows the jump"
  summary="$summary, $corner: none as built, $(echo "$seen" | wc -l) failed steps up to VDD"
done
echo "cmrr convergence${summary}"
