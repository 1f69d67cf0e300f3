#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# a held node is driven by an ideal source, which an .ic cannot move: 4 mV is within the deck's 5 mV
# of the forced value (0 V, or VDD = 3.3 V at tt for su), 6 mV and a normal-state voltage are not
summary=""
try() {
  local node=$1 model_line=$2 source_line=$3 held=$4 dir reading
  dir=$(copy_with "${node}_$held" startup_end_state.spice) || exit 1
  sed -i "s/^$model_line\$/$source_line $held/" "$dir/netlist/miller_opamp.spice"
  grep -q "^$source_line" "$dir/netlist/miller_opamp.spice" || fail "the model has no '$model_line' line to replace"
  simulate "$dir" startup tt
  reading=$(log "$dir" startup tt | awk -v node="$node" '/^startup run 2: nbias/ { for (i = 4; i < NF; i++) if ($i == node) print $(i + 1) }')
  [ -n "$reading" ] || fail "$node held at $held, the deck did not reach its forced-start check"
  if printed "$dir" startup tt started; then
    summary="$summary, $node $reading V: started printed"
    [ "$held" = "$inside" ] || fail "forced start${summary}"
  else
    summary="$summary, $node $reading V: no figure"
    [ "$held" != "$inside" ] || fail "forced start${summary}"
  fi
}

inside=4m

for held in 4m 6m 0.7; do
  try nbias "rnbias nbias VSS 1meg" "vnbias nbias VSS" "$held"
done
for held in 4m -6m 1.2; do
  try out "rout follow OUT 1k" "vouthold OUT VSS" "$held"
done
for held in 4m 6m 0.6; do
  try mir "rmir mir VSS 1meg" "vmirhold mir VSS" "$held"
done
inside=3.296
for held in 3.296 3.306 0; do
  try su "rsu su VDD 1meg" "vsuhold su VSS" "$held"
done
echo "forced run against nbias, out and mir = 0 V and su = 3.3 V within 5 mV${summary}"
