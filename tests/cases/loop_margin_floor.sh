#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# 90 dB, a pole at 50 Hz and two equal poles p2, solved by hand for |T(fc)| = 1 and pm = 180 - atan(fc/50) - 2 atan(fc/p2):
# p2 = 818.4287 kHz: fc = 804.318 kHz, pm = +1.0 deg, printed.
# p2 = 763.2326 kHz: fc = 776.721 kHz, pm = -1.0 deg, an unstable loop, so no pm_deg.
inside=$(copy_with inside loop_three_pole.spice) || exit 1
outside=$(copy_with outside loop_three_pole.spice) || exit 1
sed -i "s/pole2 = [0-9.e]*/pole2 = 7.632326e5/" "$outside/netlist/miller_opamp.spice"
simulate "$inside" loop tt
simulate "$outside" loop tt

pm=$(number "$inside" loop tt pm_deg) || exit 1
near "$pm" 1 0.5 || fail "margin +1 deg reads $pm"
number "$outside" loop tt ugf_mhz > /dev/null || exit 1
margin=$(log "$outside" loop tt | awk '/^loop: margin/ { print $3 }')
printed "$outside" loop tt pm_deg && fail "margin -1 deg printed pm_deg = $(figure "$outside" loop tt pm_deg)"
[ -n "$margin" ] || fail "the -1 deg run did not reach its margin"
echo "margin +1 deg prints pm_deg $pm, margin -1 deg (read $margin) prints none"
