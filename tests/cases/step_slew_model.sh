#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# slewing at I/1p until the error at OUT is 2I/1m, then linear with tau = 2 x 1p/1m = 2 ns (beta = 1/2) down to the 1 mV band:
# settle = (1 V - 2I/1m)/(I/1p) + 2 ns x ln(2I/1m/1 mV), 334.92 ns at 3 uA and 169.64 ns at 6 uA.
# the reading is the last 1 ns sample outside the band, so it may fall short by up to a step; 1.5 ns still catches a doubled tail.
settle_ns() {
  awk -v current="$1" 'BEGIN {
    edge = 2*current/1e-3
    printf "%.2f\n", ((1 - edge)/(current/1e-12) + 2e-9*log(edge/1e-3))*1e9
  }'
}

summary=""
try() {
  local rise=$1 fall=$2 dir figure expected reading
  dir=$(copy_with "rise_${rise}_fall_$fall" step_slew_model.spice) || exit 1
  sed -i "s/^\.param rise = .*/.param rise = ${rise}u fall = ${fall}u/" "$dir/netlist/miller_opamp.spice"
  grep -q "^\.param rise = ${rise}u fall = ${fall}u\$" "$dir/netlist/miller_opamp.spice" || fail "the model has no .param line to set"
  simulate "$dir" step tt

  summary="$summary, rise $rise fall $fall V/us:"
  for figure in slew_rise_vus:$rise slew_fall_vus:$fall; do
    expected=${figure#*:}
    reading=$(number "$dir" step tt "${figure%:*}") || exit 1
    summary="$summary ${figure%:*} $reading"
    near "$reading" "$expected" "$(awk -v e="$expected" 'BEGIN { print 0.02*e }')" || fail "slew${summary} against $expected"
  done
  for figure in settle_rise_ns:$rise settle_fall_ns:$fall; do
    expected=$(settle_ns "${figure#*:}e-6")
    reading=$(number "$dir" step tt "${figure%:*}") || exit 1
    summary="$summary ${figure%:*} $reading against $expected"
    near "$reading" "$expected" 1.5 || fail "slew${summary}: more than 1.5 ns apart"
  done
}

try 3 6
try 6 3

# OUT held between 0.45 and 0.95 V makes a 0.25 V step, which the bench must refuse
dir=$(copy_with clipped step_slew_model.spice) || exit 1
sed -i 's/^ebuffer OUT VSS x VSS 1$/bbuffer OUT VSS v = min(max(v(x), 0.45), 0.95)/' "$dir/netlist/miller_opamp.spice"
grep -q '^bbuffer' "$dir/netlist/miller_opamp.spice" || fail "the model has no 'ebuffer OUT VSS x VSS 1' line to replace"
simulate "$dir" step tt
levels=$(log "$dir" step tt | awk '/^step: OUT at / { print $4 " and " $10 }')
[ -n "$levels" ] || fail "OUT clipped to 0.5 V, the deck did not reach its step check"
none_printed "$dir" step tt "a 0.25 V step" slew_rise_vus slew_fall_vus settle_rise_ns settle_fall_ns
echo "slew model${summary}; OUT held to 0.45..0.95 V steps between $levels V, no slew figure"
