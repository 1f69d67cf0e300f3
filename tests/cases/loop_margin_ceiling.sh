#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# 90 dB, a right-half-plane pole at 50 Hz and two equal poles p2: the first pole leads, so pm = 180 + atan(fc/50) - 2 atan(fc/p2).
# by hand, p2 = 763.4309 kHz: fc = 776.823 kHz, pm = 179.0 deg, printed.
# p2 = 818.6304 kHz: fc = 804.416 kHz, pm = 181.0 deg, outside the window, so no pm_deg.
inside=$(copy_with inside loop_right_pole.spice) || exit 1
outside=$(copy_with outside loop_right_pole.spice) || exit 1
sed -i "s/pole2 = [0-9.e]*/pole2 = 8.186304e5/" "$outside/netlist/miller_opamp.spice"
simulate "$inside" loop tt
simulate "$outside" loop tt

pm=$(number "$inside" loop tt pm_deg) || exit 1
near "$pm" 179 0.5 || fail "margin 179 deg reads $pm"
number "$outside" loop tt ugf_mhz > /dev/null || exit 1
margin=$(log "$outside" loop tt | awk '/^loop: margin/ { print $3 }')
printed "$outside" loop tt pm_deg && fail "margin 181 deg printed pm_deg = $(figure "$outside" loop tt pm_deg)"
[ -n "$margin" ] || fail "the 181 deg run did not reach its margin"
echo "margin 179 deg prints pm_deg $pm, margin 181 deg (read $margin) prints none"
