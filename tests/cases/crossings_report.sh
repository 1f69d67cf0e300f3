#!/usr/bin/env bash
# crossings/report.py copies signoff's tables through in the order given, whatever their statuses,
# and refuses a table it cannot read; the tables are written below from heredocs
. "$(dirname "$0")/common.bash"
command -v python3 > /dev/null || fail "python3 is not on this machine"

limits=tests/cases/crossings_limits.toml
header='| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |'
rule='|---|---|---|---|---|---|---|---|'

# table NAME: signoff's header and rule, then the rows on stdin, printed as its path
table() {
  local path=$work/$1.md
  { echo "$header"; echo "$rule"; cat; } > "$path"
  echo "$path"
}

# report TABLE...: status, stdout in $work/report.rst, stderr in $work/report.err
report() {
  local status=0
  crossings/report.py "${limits_file:-$limits}" "test run" "a test netlist" "$@" \
    > "$work/report.rst" 2> "$work/report.err" || status=$?
  echo "$status"
}

# the page's cells of one row: limit, worst, where, status
cells() {
  awk -v row="$1" '
    $0 == "   * - " row { take = 1; n = 0; next }
    take && /^     -/ { n++; cell[n] = substr($0, 8); if (n == 4) { print cell[1] "|" cell[2] "|" cell[3] "|" cell[4]; exit } }
  ' "$work/report.rst"
}

expect() {
  local got
  got=$(cells "$1")
  [ "$got" = "$2" ] || fail "$1 reads '$got', wanted '$2'"
}

order() {
  awk '/^   \* - / && $0 != "   * - Row" { printf "%s%s", sep, substr($0, 8); sep = " " }' "$work/report.rst"
}

# refused WHAT MESSAGE TABLE...: status 2 and a message that gives the reason
refused() {
  [ "$(report "${@:3}")" = 2 ] || fail "$1 was not refused"
  grep -q -- "$2" "$work/report.err" || fail "$1 was refused with '$(cat "$work/report.err")'"
}

# tables
met=$(table met <<'ROWS'
| open-loop gain at 10 Hz | at least 70 | 80.5 | dB | x_ss_2v7_125_rwcs_cwcs | 80.5 | 98 | met |
| input-referred noise density at 100 kHz | at most 40 | 41.2 | nV/rtHz | x_tt_2v7_m40_rtyp_ctyp | 30.1 | 41.2 | missed on the schematic (stretch) |
ROWS
)
missed=$(table missed <<'ROWS'
| all current drawn from VDD | at most 250 | 251.5 | uA | x_ss_3v6_125_rbcs_ctyp, sigma of 3 samples | 100.2 | 251.5 | missed on the layout |
ROWS
)

# copied through verbatim, a miss included
[ "$(report "$met" "$missed")" = 0 ] || fail "tables with a missed row gave a status other than 0: $(cat "$work/report.err")"
expect gain "at least 70 dB|80.5 dB|x_ss_2v7_125_rwcs_cwcs|met"
expect noise "at most 40 nV/rtHz|41.2 nV/rtHz|x_tt_2v7_m40_rtyp_ctyp|missed on the schematic (stretch)"
expect current "at most 250 uA|251.5 uA|x_ss_3v6_125_rbcs_ctyp, sigma of 3 samples|missed on the layout"
[ "$(order)" = "gain noise current" ] || fail "rows read '$(order)' in the order met, missed"
grep -q "in run test run" "$work/report.rst" || fail "the run is not named"
grep -q "on a test netlist" "$work/report.rst" || fail "the netlist is not named"
[ "$(grep -c -w -E 'met|missed' "$work/report.rst")" = 3 ] || fail "met or missed appears outside the three status cells"

# the other order, and a met table alone
[ "$(report "$missed" "$met")" = 0 ] || fail "tables in the other order gave a status other than 0"
[ "$(order)" = "current gain noise" ] || fail "rows read '$(order)' in the order missed, met"
expect current "at most 250 uA|251.5 uA|x_ss_3v6_125_rbcs_ctyp, sigma of 3 samples|missed on the layout"
sed -i 's/ missed on the layout |$/ met on the layout |/' "$missed"
[ "$(report "$missed")" = 0 ] || fail "a met table gave a status other than 0"
expect current "at most 250 uA|251.5 uA|x_ss_3v6_125_rbcs_ctyp, sigma of 3 samples|met on the layout"

# refusals
refused "a missing table" "cannot read" "$work/absent.md"
sed '1s/| Where |/| Corner |/' "$met" > "$work/garbled.md"
refused "a garbled header" "does not begin with the header" "$work/garbled.md"
sed '$s/ 41.2 | nV\/rtHz |/ 41.2 |/' "$met" > "$work/seven.md"
refused "a line with 7 cells" "line 4 has 7 table cells" "$work/seven.md"
refused "an empty table" "holds no row" "$(table empty < /dev/null)"
{ cat "$met"; sed -n '3p' "$met"; } > "$work/twice.md"
refused "a row given twice in one table" "row gain is given a second time" "$work/twice.md"
cp "$missed" "$work/again.md"
refused "a row given in two tables" "row current is given a second time" "$missed" "$work/again.md"
refused "an unknown row" "no row of the limits has" "$(table unknown <<'ROWS'
| open-loop gain at 10 Hz, 10 pF load | at least 70 | 80.5 | dB | tt | 80.5 | 98 | met |
ROWS
)"
sed 's/^about = "all current drawn from VDD"/about = "open-loop gain at 10 Hz"/' "$limits" > "$work/shared.toml"
grep -c '^about = "open-loop gain at 10 Hz"' "$work/shared.toml" | grep -qx 2 || fail "the shared about text was not planted"
limits_file=$work/shared.toml refused "two limits rows sharing an about text" "share the about text" "$missed"

echo "crossing report: met, missed and stretch statuses copied unchanged with status 0 in both orders, a missing table, garbled header, 7-cell line, empty table, repeated row, unknown row and shared about text refused with status 2"
