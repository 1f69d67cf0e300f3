#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# the planted 5 mV lifts the amplifier's INP above the vcm source the bench reads, so vos_mv rises by 5 mV
clean=$(copy clean) || exit 1
planted=$(copy planted) || exit 1
plant "$planted" offset_planted.patch
simulate "$clean" offset tt
simulate "$planted" offset tt

before=$(number "$clean" offset tt vos_mv) || exit 1
after=$(number "$planted" offset tt vos_mv) || exit 1
shift=$(awk -v a="$after" -v b="$before" 'BEGIN { printf "%.4f\n", a - b }')
summary="vos_mv $before clean, $after with +5 mV planted at INP: moved $shift mV against +5.0"
near "$shift" 5 0.1 || fail "$summary"
echo "$summary"
