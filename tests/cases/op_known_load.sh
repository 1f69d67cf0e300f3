#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# 33 kOhm across the supply: 100 uA at tt (3.3 V) and 81.818 uA at ss_2v7_125 (2.7 V), so a bench on a fixed supply shows
dir=$(copy_with load op_known_load.spice) || exit 1
summary=""
for corner in tt:3.3 ss_2v7_125:2.7; do
  simulate "$dir" op "${corner%:*}"
  idd=$(number "$dir" op "${corner%:*}" idd_ua) || exit 1
  expected=$(awk -v vdd="${corner#*:}" 'BEGIN { printf "%.4f\n", vdd/33e3*1e6 }')
  summary="$summary, ${corner%:*}: idd_ua $idd against $expected"
  near "$idd" "$expected" "$(awk -v i="$expected" 'BEGIN { print 0.001*i }')" || fail "known load${summary}: more than 0.1 % apart"
done
echo "known load${summary}"
