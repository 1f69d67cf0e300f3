#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# the 60 deg two-pole model plus a path that peaks near 100 MHz, where the main path is down at -68 dB:
# a peak of -0.2 dB leaves one crossover, +0.2 dB adds two more, so neither ugf_mhz nor pm_deg
inside=$(copy_with inside loop_bump.spice) || exit 1
outside=$(copy_with outside loop_bump.spice) || exit 1
sed -i "s/bump = [0-9.e]*/bump = 1.023/" "$outside/netlist/miller_opamp.spice"
simulate "$inside" loop tt
simulate "$outside" loop tt

ugf=$(number "$inside" loop tt ugf_mhz) || exit 1
pm=$(number "$inside" loop tt pm_deg) || exit 1
number "$outside" loop tt gain_db > /dev/null || exit 1
crossings=$(log "$outside" loop tt | awk '/^loop: .* crossover/ { print $2 }')
printed "$outside" loop tt ugf_mhz && fail "three crossovers printed ugf_mhz = $(figure "$outside" loop tt ugf_mhz)"
printed "$outside" loop tt pm_deg && fail "three crossovers printed pm_deg = $(figure "$outside" loop tt pm_deg)"
near "${crossings:-0}" 3 0.5 || fail "the +0.2 dB peak gave '${crossings}' crossovers, not 3"
echo "a -0.2 dB peak keeps one crossover (ugf_mhz $ugf, pm_deg $pm), a +0.2 dB peak gives $crossings and prints neither"
