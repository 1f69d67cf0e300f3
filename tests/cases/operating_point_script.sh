#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# the hand calculation's operating point against the op bench, and a corner that the specification lacks
benches/operating_point.sh nokit_corner > "$work/bad.out" 2>&1 && fail "benches/operating_point.sh accepted a corner that is not in the specification"

benches/operating_point.sh ss_2v7_125 > "$work/ss_2v7_125.out" 2>&1 || fail "benches/operating_point.sh ss_2v7_125 failed: $(tail -n 1 "$work/ss_2v7_125.out")"
idd=$(awk '$1 == "-i(vdd)" { printf "%.4f", $3*1e6 }' "$work/ss_2v7_125.out")
gm=$(awk '$1 == "xmn5[gm]" { print $3 }' "$work/ss_2v7_125.out")
[ -n "$idd" ] && [ -n "$gm" ] || fail "no supply current or gm2 in the script's output"

dir=$(copy reference) || exit 1
simulate "$dir" op ss_2v7_125
bench=$(number "$dir" op ss_2v7_125 idd_ua) || exit 1
near "$idd" "$bench" "$(awk -v b="$bench" 'BEGIN { print 0.001*b }')" || fail "script $idd uA against the op bench's $bench uA"
holds "$gm > 1e-4 && $gm < 1e-2" || fail "gm2 $gm S is not a transconductance of this stage"
echo "operating point at ss_2v7_125: $idd uA against the op bench's $bench uA, gm2 $gm S; an unknown corner is refused"
