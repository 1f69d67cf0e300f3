#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# the resistor is the only noise source, so the input-referred density is sqrt(4 k T R) at
# T = 300.15 K: 12.87 nV/rtHz at 10k, twice that at 40k
thermal() {
  awk -v resistance="$1" 'BEGIN { printf "%.4f\n", sqrt(4*1.380649e-23*300.15*resistance)*1e9 }'
}

summary=""
try() {
  local resistance=$1 gain=$2 name dir setting low high expected tolerance
  name="R $resistance, open-loop gain $gain"
  dir=$(copy_with "r_${resistance}_gain_$gain" noise_resistor.spice) || exit 1
  for setting in "resistance = $resistance" "gain = $gain"; do
    sed -i -E "s/\b${setting%% =*} = [0-9.e]+k?/$setting/" "$dir/netlist/miller_opamp.spice"
    grep -q "\b$setting\b" "$dir/netlist/miller_opamp.spice" || fail "the model has no ${setting%% =*} to set in $name"
  done
  simulate "$dir" noise tt
  low=$(number "$dir" noise tt vn_1k_nv) || exit 1
  high=$(number "$dir" noise tt vn_100k_nv) || exit 1
  expected=$(thermal "$resistance")
  tolerance=$(awk -v x="$expected" 'BEGIN { print x/100 }')
  summary="$summary, $name: vn_1k_nv $low and vn_100k_nv $high against $expected"
  near "$high" "$expected" "$tolerance" || fail "resistor model${summary}"
  near "$low" "$expected" "$tolerance" || fail "resistor model${summary}"
}

try 10e3 1e6
try 40e3 1e6

# an open-loop gain of 10 takes the follower's gain to 0.909, inside the deck's 10 percent, and the
# noise at OUT with it, so a figure read at OUT shows
try 10e3 10

# follower gain 0.889 at an open-loop gain of 8, and a dead OUT: no figure
refused() {
  local label=$1 edit=$2 dir
  dir=$(copy_with "$label" noise_resistor.spice) || exit 1
  sed -i -E "$edit" "$dir/netlist/miller_opamp.spice"
  simulate "$dir" noise tt
  log "$dir" noise tt | grep -q '^noise: OUT does not follow INP' || fail "$label, the deck did not say why it gave no figure"
  none_printed "$dir" noise tt "$label" vn_1k_nv vn_100k_nv
  summary="$summary, $label: $(log "$dir" noise tt | awk '/^noise: follower gain/ { print "gain " $4 }'), no figure"
}
refused "open-loop gain 8" 's/\bgain = [0-9.e]+/gain = 8/'
refused "OUT held at 1.65 V" 's/^eamp OUT 0 pin INN .*/bamp OUT 0 v = 1.65/'

# 100 kHz off the grid
dir=$(copy_with grid_shifted noise_resistor.spice) || exit 1
plant "$dir" noise_grid_shifted.patch
simulate "$dir" noise tt
read_at=$(log "$dir" noise tt | awk '/^noise: read at/ { print $4 }')
[ -n "$read_at" ] || fail "sweep from 2 Hz, the deck did not reach its grid check"
log "$dir" noise tt | grep -q '^noise: the grid misses 100 kHz' || fail "sweep from 2 Hz, the deck did not say why it gave no figure"
none_printed "$dir" noise tt "sweep from 2 Hz read at $read_at Hz" vn_1k_nv vn_100k_nv
summary="$summary, sweep from 2 Hz (read at $read_at Hz): no figure"

echo "resistor model${summary}"
