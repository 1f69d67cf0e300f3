#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# true margin of gain/((1 + s/p1)(1 + s/p2)), 90 dB and p1 = 50 Hz:
# with u = fc^2, (1 + u/p1^2)(1 + u/p2^2) = gain^2 gives fc, and pm = 180 - atan(fc/p1) - atan(fc/p2).
# p2 = 1.517235 MHz: fc = 1.22874 MHz, pm = 180 - 89.9977 - 39.0023 = 51.0 deg.
# p2 = 2.371458 MHz: fc = 1.36928 MHz, pm = 180 - 89.9979 - 30.0021 = 60.0 deg.
# the phase at 10 Hz is -11.3 deg, so a bench that subtracts it reads 62.3 and 71.3.
true_margin() {
  awk -v gain=31622.78 -v p1=50 -v p2="$1" 'BEGIN {
    a = p1^2; b = p2^2
    u = (-(a + b) + sqrt((a + b)^2 - 4*a*b*(1 - gain^2)))/2
    fc = sqrt(u)
    printf "%.4f\n", 180 - (atan2(fc, p1) + atan2(fc, p2))*45/atan2(1, 1)
  }'
}

summary=""
for pole2 in 1.517235e6 2.371458e6; do
  dir=$(copy_with "p2_$pole2" loop_two_pole.spice) || exit 1
  sed -i "s/pole2 = [0-9.e]*/pole2 = $pole2/" "$dir/netlist/miller_opamp.spice"
  simulate "$dir" loop tt
  pm=$(number "$dir" loop tt pm_deg) || exit 1
  expected=$(true_margin "$pole2")
  summary="$summary, p2 $pole2 Hz: pm_deg $pm against $expected"
  near "$pm" "$expected" 1 || fail "two-pole model${summary}: more than 1 deg apart"
done
echo "two-pole model${summary}"
