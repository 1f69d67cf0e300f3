#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# One mismatch sample of the offset bench, run at the deck's own reltol and a decade tighter, must
# agree within 0.01 mV. Sample 263 of the default draw at tt on the schematic of the earlier
# hand-sized design is one whose figure moves at ngspice's default reltol of 1e-3 (1.449 against
# 0.871 mV), so the same check must fail on a copy of the deck that keeps the default. The signed-off
# design's sample 263 is held to the bound as well.
sample=263
bound_mv=0.01

# signoff runs sample n of the default draw with .option seed=n; its deck for sample 1 differs from
# that of any other sample only in that line, so the test runs sample 1's deck with the seed changed
sample_deck() {
  local dir=$1 deck
  (cd "$dir" && signoff sim signoff/miller_opamp.toml offset --corner tt --schematic --samples 2 -j 1 --out build/sim) \
    > "$dir/offset.samples.out" 2>&1
  deck=$dir/build/sim/spec/offset/tt_sample_1/run.sp
  [ -s "$deck" ] || fail "signoff wrote no deck for sample 1 in $dir"
  [ -s "$dir/build/sim/spice/.spiceinit" ] || fail "signoff wrote no ngspice start-up file in $dir"
  [ "$(grep -c '^\.option seed=1 *$' "$deck")" = 1 ] || fail "the deck for sample 1 in $dir has no single '.option seed=1' line"
  echo "$deck"
}

# the deck's tolerance: its one reltol line, or ngspice's default where it has none
tolerance() {
  local deck=$1 lines
  lines=$(grep -c -E '^\.option reltol = ' "$deck")
  [ "$(grep -c -i 'reltol' "$deck")" = "$lines" ] || fail "$deck sets reltol in a form other than '.option reltol = N'"
  case $lines in
    0) echo 1e-3 ;;
    1) awk '/^\.option reltol = / { print $4 }' "$deck" ;;
    *) fail "$deck has $lines reltol lines" ;;
  esac
}

# vos_mv of the sample at a given tolerance
run_at() {
  local dir=$1 deck=$2 reltol=$3 run value init
  run=$dir/sample_$sample.reltol_$reltol
  init=$(cd "$dir/build/sim/spice" && pwd) || fail "no ngspice start-up folder in $dir"
  mkdir -p "$run"
  cp "$(dirname "$deck")/cells.spice" "$run/" || fail "no cells.spice beside $deck"
  awk -v seed="$sample" -v reltol="$reltol" '
    /^\.option seed=1 *$/ { print ".option seed=" seed; next }
    /^\.option reltol = / { next }
    /^\.control$/ { print ".option reltol = " reltol }
    { print }' "$deck" > "$run/run.sp"
  [ "$(grep -c "^\.option reltol = $reltol\$" "$run/run.sp")" = 1 ] || fail "no single .control line in $deck to set reltol before"
  (cd "$run" && SPICE_USERINIT_DIR="$init" ngspice -b run.sp > run.log 2>&1) || fail "ngspice failed in $run"
  value=$(awk '$1 == "vos_mv" && $2 == "=" { print $3 }' "$run/run.log")
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "vos_mv of sample $sample at reltol $reltol is '${value}' in $run/run.log"
  echo "$value"
}

# the move in mV between the deck's tolerance and a decade tighter, and a line that says so
move() {
  local dir=$1 deck own tight at_own at_tight
  deck=$(sample_deck "$dir") || exit 1
  own=$(tolerance "$deck") || exit 1
  [[ $own =~ ^([0-9]+)e-([0-9]+)$ ]] || fail "reltol '$own' of $deck is not written as Ne-M"
  tight=${BASH_REMATCH[1]}e-$((10#${BASH_REMATCH[2]} + 1))
  at_own=$(run_at "$dir" "$deck" "$own") || exit 1
  at_tight=$(run_at "$dir" "$deck" "$tight") || exit 1
  awk -v a="$at_own" -v b="$at_tight" -v o="$own" -v t="$tight" \
    'BEGIN { d = a - b; if (d < 0) d = -d; printf "%.6f %s mV at reltol %s, %s mV at %s\n", d, a, o, b, t }'
}

# op and psrr solve the same follower, so they keep the offset bench's tolerance
reltol_line() {
  grep -E '^\.option reltol = ' "benches/$1.sp" || echo "none"
}
for bench in op psrr; do
  [ "$(reltol_line "$bench")" = "$(reltol_line offset)" ] \
    || fail "benches/$bench.sp sets '$(reltol_line "$bench")' where benches/offset.sp sets '$(reltol_line offset)'"
done

signed=$(copy signed) || exit 1
clean=$(copy_with clean hand_design.spice) || exit 1
planted=$(copy_with planted hand_design.spice) || exit 1
plant "$planted" offset_default_tolerance.patch
read -r signed_move signed_line < <(move "$signed") || exit 1
[ -n "${signed_move:-}" ] || fail "no reading of sample $sample of the signed-off design"
read -r clean_move clean_line < <(move "$clean") || exit 1
[ -n "${clean_move:-}" ] || fail "no reading of sample $sample from the deck as it is"
read -r planted_move planted_line < <(move "$planted") || exit 1
[ -n "${planted_move:-}" ] || fail "no reading of sample $sample from the deck at the default tolerance"

summary="sample $sample: signed-off design $signed_line; hand design, deck $clean_line; hand design, default tolerance $planted_line"
holds "$signed_move <= $bound_mv" || fail "$summary: the signed-off design's figure moves by $signed_move mV, more than $bound_mv"
holds "$clean_move <= $bound_mv" || fail "$summary: the deck's figure moves by $clean_move mV, more than $bound_mv"
holds "$planted_move > $bound_mv" || fail "$summary: the default tolerance moves it only $planted_move mV, so the sample no longer shows the fault"
echo "$summary"
