#!/usr/bin/env bash
# crossings/report.py against hand-written values: the worst of each row in both orders, cases just past
# each limit, a missing corner, and unreadable input, which must be refused
. "$(dirname "$0")/common.bash"
command -v python3 > /dev/null || fail "python3 is not on this machine"

# values GAIN_A GAIN_B CURRENT_A CURRENT_B [extra sed]: a values file, printed as its path
values() {
  local path=$work/values_$1_$2_$3_$4.csv
  sed -e "s/GAIN_A/$1/; s/GAIN_B/$2/; s/CURRENT_A/$3/; s/CURRENT_B/$4/" ${5:+-e "$5"} \
    tests/cases/crossings_values.csv > "$path"
  echo "$path"
}

# report VALUES...: status, stdout in $work/report.rst, stderr in $work/report.err
report() {
  local status=0
  crossings/report.py tests/cases/crossings_limits.toml tests/cases/crossings_corners.toml "test run" "$@" \
    > "$work/report.rst" 2> "$work/report.err" || status=$?
  echo "$status"
}

# the table's cells of one row: worst, corner, outside
cells() {
  awk -v row="$1" '
    $0 == "   * - " row { take = 1; n = 0; next }
    take && /^     - / { n++; cell[n] = substr($0, 8); if (n == 5) { print cell[2] "|" cell[3] "|" cell[5]; exit } }
  ' "$work/report.rst"
}

expect() {
  local got
  got=$(cells "$1")
  [ "$got" = "$2" ] || fail "$1 reads '$got', wanted '$2' ($3)"
}

# worst of each sense, unequal values in both orders
[ "$(report "$(values 80 75 100 200)")" = 0 ] || fail "a met set was judged missed: $(cat "$work/report.err")"
expect gain "75 dB|x_b|0" "gain 80 at x_a, 75 at x_b"
expect current "200 uA|x_b|0" "current 100 at x_a, 200 at x_b"
[ "$(report "$(values 75 80 200 100)")" = 0 ] || fail "a met set was judged missed"
expect gain "75 dB|x_a|0" "gain 75 at x_a, 80 at x_b"
expect current "200 uA|x_a|0" "current 200 at x_a, 100 at x_b"
grep -q "^   \* - noise$" "$work/report.rst" && fail "the stretch row noise is in the table"
grep -q "on the RC-extracted netlist" "$work/report.rst" || fail "the run's netlist is not named"

# just inside and just past each limit
[ "$(report "$(values 70.001 80 249.999 100)")" = 0 ] || fail "gain 70.001 and current 249.999 were judged missed"
[ "$(report "$(values 80 69.999 100 200)")" = 1 ] || fail "gain 69.999 against at least 70 was not judged missed"
expect gain "69.999 dB|x_b|1" "gain just below 70"
grep -q "^- gain missed at x_b: 69.999 dB$" "$work/report.rst" || fail "the gain miss is not listed"
[ "$(report "$(values 80 80 250.001 100)")" = 1 ] || fail "current 250.001 against at most 250 was not judged missed"
expect current "250.001 uA|x_a|1" "current just above 250"
grep -q "^- current missed at x_a: 250.001 uA$" "$work/report.rst" || fail "the current miss is not listed"

# a corner with no value is a miss, not a pass
[ "$(report "$(values 80 80 100 200 '/^current,x_b,/d')")" = 1 ] || fail "a corner with no current was passed"
grep -q "^- current: no value at 1 corners, first x_b$" "$work/report.rst" || fail "the missing corner is not listed"
[ "$(report "$(values 80 80 100 200 '/^current,/d')")" = 1 ] || fail "a row with no value was passed"
expect current "none|none|0" "no current at any corner"

# unreadable input is refused with status 2
for case in "s/^gain,x_a,80,/gain,x_a,eighty,/|garbled value" "s/^gain,x_a,80,/gain,x_a,nan,/|value nan" \
    "s/^gain,x_b,/gain,x_c,/|corner outside the list" "s/^current,x_b,.*/gain,x_b,80,dB,layout/|second value" \
    "1s/value/reading/|no value column"; do
  edit=${case%|*} label=${case#*|}
  [ "$(report "$(values 80 80 100 200 "$edit")")" = 2 ] || fail "$label was not refused"
  [ -s "$work/report.err" ] || fail "$label was refused without a message"
done
[ "$(report "$work/absent.csv")" = 2 ] || fail "a missing values file was not refused"
status=0
crossings/report.py tests/cases/crossings_limits.toml "$work/absent.toml" "test run" "$(values 80 80 100 200)" \
  > /dev/null 2>&1 || status=$?
[ "$status" = 2 ] || fail "a missing corners file was not refused"
printf 'kind = "analog\n' > "$work/garbled.toml"
status=0
crossings/report.py "$work/garbled.toml" tests/cases/crossings_corners.toml "test run" "$(values 80 80 100 200)" \
  > /dev/null 2>&1 || status=$?
[ "$status" = 2 ] || fail "a garbled limits file was not refused"

echo "crossing report: worst of each sense picked in both orders, 69.999 dB and 250.001 uA judged missed and 70.001 dB and 249.999 uA met, a missing corner listed as a miss, garbled, nan, unknown-corner, repeated, headerless and missing inputs refused"
