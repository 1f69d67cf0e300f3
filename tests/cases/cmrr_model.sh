#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

variant() {
  local name=$1 dir setting key value
  shift
  dir=$(copy_with "$name" cmrr_model.spice) || exit 1
  for setting in "$@"; do
    key=${setting%%=*}
    value=${setting#*=}
    sed -i -E "s/\b$key = [-0-9.]+/$key = $value/" "$dir/netlist/miller_opamp.spice"
    grep -q "\b$key = $value\b" "$dir/netlist/miller_opamp.spice" || fail "the model has no $key to set in $name"
  done
  simulate "$dir" cmrr tt
  echo "$dir"
}

# the grid point on a kink can land on either side of it, so an edge is good to one 2 mV step
edge_tolerance=0.0021

summary=""
range() {
  local dir=$1 name=$2 low=$3 high=$4 read_low read_high
  read_low=$(number "$dir" cmrr tt range_low_v) || exit 1
  read_high=$(number "$dir" cmrr tt range_high_v) || exit 1
  summary="$summary, $name: range $read_low to $read_high V against $low to $high"
  near "$read_low" "$low" "$edge_tolerance" || fail "cmrr model${summary}"
  near "$read_high" "$high" "$edge_tolerance" || fail "cmrr model${summary}"
}

# rejection
# both inputs carry the 1 V source, so OUT = acm/(1 + 1e5 - acm/2) and cmrr_db reads 20 log10(1e5/acm)
dir=$(variant acm_1 acm=1) || exit 1
loose=$(number "$dir" cmrr tt cmrr_db) || exit 1
read_at=$(log "$dir" cmrr tt | awk '/^cmrr: read at/ { print $4 }')
[ "$read_at" = 1000 ] || fail "cmrr_db read at '${read_at}' Hz, not at 1000 Hz"
range "$dir" "acm 1" 0.3 2.0
dir=$(variant acm_0.1 acm=0.1) || exit 1
tight=$(number "$dir" cmrr tt cmrr_db) || exit 1
summary="$summary, cmrr_db $loose at acm 1 against 100, $tight at acm 0.1 against 120"
near "$loose" 100 0.1 || fail "cmrr model${summary}"
near "$tight" 120 0.1 || fail "cmrr model${summary}"

# 0.1 percent band
dir=$(variant inside_band outside=0.9991) || exit 1
range "$dir" "gain 0.9991 past the edges" 0.1 2.2
dir=$(variant outside_band outside=0.9989) || exit 1
range "$dir" "gain 0.9989 past the edges" 0.3 2.0

# the upper sweep stops 0.3 V short of VDD (3.0 V at tt): an edge at 2.9 V is read, one at 3.1 V is past the sweep
dir=$(variant edge_inside_sweep high=2.9) || exit 1
range "$dir" "upper edge 0.1 V inside the sweep" 0.3 2.9

# no range to read
refused() {
  local dir=$1 name=$2 error
  error=$(log "$dir" cmrr tt | awk '/^cmrr: gain error/ { print $4 }')
  [ -n "$error" ] || fail "$name, the deck did not reach its range check"
  log "$dir" cmrr tt | grep -q 'so no input range$' || fail "$name, the deck did not say why it gave no range"
  none_printed "$dir" cmrr tt "$name" range_low_v range_high_v
  summary="$summary, $name (gain error $error at vcm): no range"
}

# a stuck OUT carries no ac signal, so db() errors first; the range check must still run after it
dir=$(copy_with stuck cmrr_model.spice) || exit 1
sed -i 's/^bamp OUT 0 v = .*/bamp OUT 0 v = 1.65/' "$dir/netlist/miller_opamp.spice"
grep -q '^bamp OUT 0 v = 1.65$' "$dir/netlist/miller_opamp.spice" || fail "the model has no bamp line to replace"
simulate "$dir" cmrr tt
refused "$dir" "OUT stuck at 1.65 V"
dir=$(variant open_below low=-1 lowest=-1) || exit 1
refused "$dir" "no edge below vcm"
dir=$(variant open_above high=5 highest=5) || exit 1
refused "$dir" "no edge above vcm"
dir=$(variant edge_past_sweep high=3.1 highest=3.2) || exit 1
refused "$dir" "upper edge 0.1 V past the sweep"

# a supply that delivers current is no physical state: neither the rejection nor the range is printed
dir=$(variant supply_delivers supply=-0.0001) || exit 1
log "$dir" cmrr tt | grep -q 'is no physical state' || fail "a supply delivering 100 uA was not refused by the state check"
none_printed "$dir" cmrr tt "a supply delivering 100 uA" cmrr_db range_low_v range_high_v
summary="$summary, a supply delivering 100 uA: no figure"

echo "cmrr model${summary}"
