#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# a loop that never reaches 0 dB has no crossover to read: gain 0.5 and the 50 Hz pole give -6.02 - 0.17 = -6.19 dB at 10 Hz
dir=$(copy_with low_gain loop_two_pole.spice) || exit 1
sed -i "s/gain = [0-9.e]*/gain = 0.5/" "$dir/netlist/miller_opamp.spice"
simulate "$dir" loop tt

gain=$(number "$dir" loop tt gain_db) || exit 1
none_printed "$dir" loop tt "a loop below 0 dB" ugf_mhz pm_deg
near "$gain" -6.19 0.05 || fail "gain_db reads $gain, not -6.19"
echo "a loop at gain_db $gain against -6.19 dB prints no ugf_mhz and no pm_deg"
