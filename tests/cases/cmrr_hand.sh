#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# The rejection of the earlier hand-sized design at ss_3v6_125_rcfast against the hand figure
# gm1 / |gds4 - gds5|: its long mirror diode leaves XMP4 short of drain voltage, so the pair's two output
# conductances differ and the common mode reaches n1 through the difference. A bound of 1 dB catches a
# factor of 2 (6 dB) in either. The matched mirror of the signed-off design leaves too small a difference
# for the estimate to stand.
corner=ss_3v6_125_rcfast
bound_db=1

benches/operating_point.sh "$corner" tests/cases/hand_design.spice > "$work/op.out" 2>&1 || fail "benches/operating_point.sh $corner failed: $(tail -n 1 "$work/op.out")"
hand=$(awk '
  $1 == "xmp4[gm]" { g4 = $3; n++ } $1 == "xmp5[gm]" { g5 = $3; n++ }
  $1 == "xmp4[gds]" { d4 = $3; n++ } $1 == "xmp5[gds]" { d5 = $3; n++ }
  END {
    d = d4 - d5; if (d < 0) d = -d
    if (n == 4 && d > 0 && g4 > 0 && g5 > 0) printf "%.3f %.4g %.4g %.4g\n", 20*log((g4 + g5)/2/d)/log(10), (g4 + g5)/2, d4, d5
  }' "$work/op.out")
[ -n "$hand" ] || fail "no gm and gds of XMP4 and XMP5 in the script's output"
read -r hand_db gm1 gds4 gds5 <<< "$hand"

dir=$(copy_with reference hand_design.spice) || exit 1
simulate "$dir" cmrr "$corner"
bench=$(number "$dir" cmrr "$corner" cmrr_db) || exit 1
summary="cmrr at $corner: bench $bench dB, hand $hand_db dB from gm1 $gm1 S, gds4 $gds4 S and gds5 $gds5 S"
near "$bench" "$hand_db" "$bound_db" || fail "$summary, more than $bound_db dB apart"
echo "$summary"
