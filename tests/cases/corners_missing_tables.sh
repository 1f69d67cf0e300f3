#!/usr/bin/env bash
# bin/dewmoc corners pointed at a tables folder that is not there must stop before any bench runs, name the
# folder and write no page; --tables stands in for moving tables/ away
. "$(dirname "$0")/common.bash"

netlist=$work/corners_missing_tables.spice
cp netlist/miller_opamp.spice "$netlist" || fail "cannot copy the netlist"
tables=$work/no_tables
page=$work/corner_table.rst
runs=build/corner_table/corners_missing_tables
rm -rf "$runs"

status=0
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 bin/dewmoc corners --tables "$tables" --netlist "$netlist" --jobs 1 --out "$page" \
  > "$work/corners.out" 2> "$work/corners.err" || status=$?

[ "$status" = 1 ] || fail "bin/dewmoc corners without tables exited $status, not 1: $(cat "$work/corners.err")"
grep -q "internal error" "$work/corners.err" && fail "bin/dewmoc corners crashed: $(cat "$work/corners.err")"
grep -qF "$(realpath -m "$tables")" "$work/corners.err" \
  || fail "the refusal does not name $(realpath -m "$tables"): $(cat "$work/corners.err")"
[ -e "$page" ] && fail "a page was written to $page"
[ -e "$runs" ] && fail "signoff sim ran, its folder $runs is there"
[ -e "$runs.out" ] && fail "signoff sim ran, its printout $runs.out is there"

echo "corners without tables: exit 1 before any bench with '$(head -n 1 "$work/corners.err")', no page and no bench folder"
