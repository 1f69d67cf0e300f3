#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# at tt (VDD = 3.3 V, vcm = 1.2 V) OUT is vcm + shift: 10 mV inside either rail is a state the benches
# read, 10 mV past it is not, and neither is a supply that delivers current instead of drawing it
summary=""
try() {
  local shift=$1 supply=$2 expect=$3 dir bench key
  dir=$(copy_with "shift_${shift}_supply_$supply" op_state_model.spice) || exit 1
  sed -i "s/^\.param shift = .*/.param shift = $shift supply = $supply/" "$dir/netlist/miller_opamp.spice"
  grep -q "^\.param shift = $shift supply = $supply\$" "$dir/netlist/miller_opamp.spice" || fail "the model has no .param line to set"
  summary="$summary, OUT = vcm + $shift V at $supply A:"
  for bench in op:idd_ua offset:vos_mv psrr:psrr_10k_db cmrr:cmrr_db; do
    key=${bench#*:}
    bench=${bench%:*}
    simulate "$dir" "$bench" tt
    if printed "$dir" "$bench" tt "$key"; then
      summary="$summary $key"
      [ "$expect" = figure ] || fail "state guard${summary} printed"
      number "$dir" "$bench" tt "$key" > /dev/null || exit 1
    else
      summary="$summary no $key"
      [ "$expect" = none ] || fail "state guard${summary}"
      log "$dir" "$bench" tt | grep -q 'is no physical state' || fail "state guard${summary}, but not refused by the state check"
    fi
  done
}

try 2.09 100u figure
try 2.11 100u none
try -1.19 100u figure
try -1.21 100u none
try 0 1u figure
try 0 -1u none
echo "state guard${summary}"
