#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# the schematic written from the committed sizes, netlisted by xschem as make netlist does, against the
# tool's own netlist; then one width 5 nm off, one instance gone, and Rz with b=0.9
command -v xschem > /dev/null || fail "xschem is not on this machine"
rc=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rc" ] || fail "no xschemrc of ihp-sg13g2 under PDK_ROOT '${PDK_ROOT:-}'"
export PDK=ihp-sg13g2
tool=netlist/miller_opamp_tool.spice
device=XMP4

netlist_of() {
  local dir=$1
  mkdir -p "$dir/home/.xschem" "$dir/netlist"
  HOME=$PWD/$dir/home xschem -n -s -q -x --rcfile "$rc" \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$dir/netlist" -N miller_opamp.spice "$dir/xschem/miller_opamp.sch" > "$dir/xschem.out" 2>&1 \
    || fail "xschem did not netlist $dir/xschem/miller_opamp.sch: $(tail -n 1 "$dir/xschem.out")"
  grep -q '^\.subckt miller_opamp INP INN OUT VDD VSS' "$dir/netlist/miller_opamp.spice" \
    || fail "the netlist of $dir does not read .subckt miller_opamp INP INN OUT VDD VSS"
}

match() {
  bin/dewmoc match --netlist "$1/netlist/miller_opamp.spice" --netlist "$tool" > "$1/match.out" 2>&1
}

written() {
  local dir=$work/$1
  mkdir -p "$dir/xschem"
  bin/dewmoc schematic --sizes designs/miller_opamp.sizes --out "$dir/xschem" >&2 || fail "bin/dewmoc schematic failed for $dir"
  echo "$dir"
}

# as written
dir=$(written clean) || exit 1
netlist_of "$dir"
match "$dir" || fail "the written schematic does not match $tool: $(cat "$dir/match.out")"
[ "$(tail -n 1 "$dir/match.out")" = MATCH ] || fail "the clean match ends in '$(tail -n 1 "$dir/match.out")'"

# one width one grid step wider
dir=$(written wider) || exit 1
instance=${device#X}
old=$(awk -v name="name=$instance" '$0 ~ name " " { if (match($0, / w=[0-9.]+u/)) print substr($0, RSTART + 3, RLENGTH - 4) }' "$dir/xschem/miller_opamp.sch")
[[ $old =~ ^[0-9.]+$ ]] || fail "no width of $instance in $dir/xschem/miller_opamp.sch"
new=$(awk -v w="$old" 'BEGIN { s = sprintf("%.3f", w + 0.005); sub(/0+$/, "", s); sub(/\.$/, "", s); print s }')
sed -i "/name=$instance /s/ w=${old}u/ w=${new}u/" "$dir/xschem/miller_opamp.sch"
grep -q "name=$instance .* w=${new}u" "$dir/xschem/miller_opamp.sch" || fail "the width of $instance was not changed"
netlist_of "$dir"
match "$dir" && fail "a width of ${new}u on $device still matches"
[ "$(tail -n 1 "$dir/match.out")" = MISMATCH ] || fail "the wider $device ends in '$(tail -n 1 "$dir/match.out")', not MISMATCH"
grep -qx "$device w ${new}u ${old}u" "$dir/match.out" || fail "the mismatch does not name $device with ${new}u and ${old}u: $(cat "$dir/match.out")"

# one instance removed
dir=$(written removed) || exit 1
sed -i '/^C {sg13g2_pr\/cap_cmim.sym} .*{name=CC /d' "$dir/xschem/miller_opamp.sch"
grep -q 'name=CC ' "$dir/xschem/miller_opamp.sch" && fail "XCC is still in $dir/xschem/miller_opamp.sch"
netlist_of "$dir"
match "$dir" && fail "the schematic without XCC still matches"
grep -q 'lacks XCC' "$dir/match.out" || fail "the refusal does not name XCC: $(cat "$dir/match.out")"

# a fraction of a bend on Rz, which xschem carries from the schematic into the netlist
dir=$(written bent) || exit 1
sed -i '/{name=RZ /s/ b=0 / b=0.9 /' "$dir/xschem/miller_opamp.sch"
grep -q 'name=RZ .* b=0\.9 ' "$dir/xschem/miller_opamp.sch" || fail "the bends of RZ were not changed"
netlist_of "$dir"
grep -q '^XRZ .* b=0\.9\( \|$\)' "$dir/netlist/miller_opamp.spice" || fail "xschem's netlist does not give XRZ b=0.9"
match "$dir" && fail "b=0.9 on XRZ still matches"
grep -q "b of XRZ is '0.9'" "$dir/match.out" || fail "the refusal does not name XRZ and b: $(cat "$dir/match.out")"

echo "written schematic matches $tool; $device at ${new}u against ${old}u is a mismatch; without XCC, and with b=0.9 on XRZ, the match is refused"
