#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# VDD reaches OUT through 1k/(999k + 1k), 60 dB of rejection, and VSS through 1k/(99k + 1k), 40 dB
dir=$(copy_with divider psrr_divider.spice) || exit 1
simulate "$dir" psrr tt

vdd_db=$(number "$dir" psrr tt psrr_10k_db) || exit 1
vss_db=$(number "$dir" psrr tt psrr_vss_10k_db) || exit 1
summary="psrr_10k_db $vdd_db against 60, psrr_vss_10k_db $vss_db against 40"
near "$vdd_db" 60 0.1 || fail "$summary"
near "$vss_db" 40 0.1 || fail "$summary"
echo "divider model, $summary"
