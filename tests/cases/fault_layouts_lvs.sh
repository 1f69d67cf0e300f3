#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# The faults of the sizes file must change the schematic and the layout alike, so each faulted copy
# still passes LVS and its spec row fails for the fault alone. A layout whose wiring follows only the
# committed sizes loses a connection instead: the planted copy stops Cc's top-plate lead at the
# height of Rz, which a 29.31 um plate never reaches.
export PDK=ihp-sg13g2

faulted() {
  local name=$1 fault=$2 dir=$work/$1
  mkdir -p "$dir"
  cp -r Makefile bin dewmoc designs layout signoff netlist "$dir"/ || fail "cannot copy the project to $dir"
  patch -s -d "$dir" -p1 < "tests/faults/$fault.patch" || fail "$fault.patch does not apply"
  echo "$dir"
}

lvs() {
  local dir=$1
  (cd "$dir" && make netlist layout) > "$dir/build.log" 2>&1 || fail "make netlist layout failed in $dir: $(tail -n 1 "$dir/build.log")"
  (cd "$dir" && signoff run signoff/miller_opamp.toml --only lvs) > "$dir/lvs.log" 2>&1
  grep -E '^(PASS|FAIL) +lvs ' "$dir/lvs.log" | awk '{ print $1 }'
}

summary=""
for fault in cc_area_halved second_stage_halved; do
  dir=$(faulted "$fault" "$fault") || exit 1
  verdict=$(lvs "$dir") || exit 1
  [ "$verdict" = PASS ] || fail "$fault: LVS of the faulted copy reads '${verdict}': $(grep -E '^(FAIL|PASS|ERROR)' "$dir/lvs.log" | paste -sd ';')"
  summary="$summary, $fault: lvs $verdict"
done

dir=$(faulted cz_lead_short cc_area_halved) || exit 1
patch -s -d "$dir" -p1 < tests/cases/cz_lead_short.patch || fail "cz_lead_short.patch does not apply"
verdict=$(lvs "$dir") || exit 1
[ "$verdict" = FAIL ] || fail "with Cc's lead stopped short, LVS of the faulted copy reads '${verdict}', not FAIL"
grep -q 'cz' "$dir/lvs.log" || fail "with Cc's lead stopped short, LVS fails without naming cz: $(grep -E '^FAIL' "$dir/lvs.log")"
echo "faulted layouts${summary}; with Cc's lead stopped short: lvs $verdict"
