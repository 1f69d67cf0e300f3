#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

dir=$(copy reference) || exit 1
cp tests/cases/loop_open_loop.sp "$dir/benches/open_loop.sp"
printf '\n[[bench]]\nname = "open_loop"\ndeck = "benches/open_loop.sp"\n' >> "$dir/signoff/miller_opamp.toml"
simulate "$dir" loop tt
simulate "$dir" open_loop tt

gain=$(number "$dir" loop tt gain_db) || exit 1
ugf=$(number "$dir" loop tt ugf_mhz) || exit 1
pm=$(number "$dir" loop tt pm_deg) || exit 1
open_gain=$(number "$dir" open_loop tt open_gain_db) || exit 1
open_ugf=$(number "$dir" open_loop tt open_ugf_mhz) || exit 1
open_pm=$(number "$dir" open_loop tt open_pm_deg) || exit 1

summary="probe against open loop at tt: gain $gain/$open_gain dB, ugf $ugf/$open_ugf MHz, pm $pm/$open_pm deg"
near "$gain" "$open_gain" 0.5 || fail "$summary: gain off by more than 0.5 dB"
near "$ugf" "$open_ugf" "$(awk -v f="$open_ugf" 'BEGIN { print 0.03*f }')" || fail "$summary: ugf off by more than 3 %"
near "$pm" "$open_pm" 2 || fail "$summary: pm off by more than 2 deg"
echo "$summary"
