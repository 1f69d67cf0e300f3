#!/usr/bin/env bash
# crossings/report.py copies signoff's tables through in the order given, whatever their statuses, and refuses
# a table it cannot read or that lacks a row of a bench its run made; the tables are written below from heredocs
# or copied from the fixture's signoff runs
. "$(dirname "$0")/common.bash"
command -v python3 > /dev/null || fail "python3 is not on this machine"

limits=tests/cases/crossings_limits.toml
header='| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |'
rule='|---|---|---|---|---|---|---|---|'

# table NAME RUN...: signoff's header and rule, then the rows on stdin, in a run folder with a folder for each
# bench run such as loop/tt; printed as its path
table() {
  local dir=$work/$1/spec run
  shift
  mkdir -p "$dir"
  for run in "$@"; do
    mkdir -p "$dir/$run"
  done
  { echo "$header"; echo "$rule"; cat; } > "$dir/table.md"
  echo "$dir/table.md"
}

# copy NAME TABLE: the run folder of a table copied whole, printed as the copy's table
copy_run() {
  mkdir -p "$work/$1"
  cp -r "$(dirname "$2")" "$work/$1/spec"
  echo "$work/$1/spec/table.md"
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
met=$(table met loop/x_ss_2v7_125_rwcs_cwcs noise/x_tt_2v7_m40_rtyp_ctyp <<'ROWS'
| open-loop gain at 10 Hz | at least 70 | 80.5 | dB | x_ss_2v7_125_rwcs_cwcs | 80.5 | 98 | met |
| input-referred noise density at 100 kHz | at most 40 | 41.2 | nV/rtHz | x_tt_2v7_m40_rtyp_ctyp | 30.1 | 41.2 | missed on the schematic (stretch) |
ROWS
)
missed=$(table missed op/x_ss_3v6_125_rbcs_ctyp <<'ROWS'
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
garbled=$(copy_run garbled "$met")
sed -i '1s/| Where |/| Corner |/' "$garbled"
refused "a garbled header" "does not begin with the header" "$garbled"
seven=$(copy_run seven "$met")
sed -i '$s/ 41.2 | nV\/rtHz |/ 41.2 |/' "$seven"
refused "a line with 7 cells" "line 4 has 7 table cells" "$seven"
refused "an empty table" "holds no row" "$(table empty loop/tt < /dev/null)"
twice=$(copy_run twice "$met")
sed -n '3p' "$met" >> "$twice"
refused "a row given twice in one table" "row gain is given a second time" "$twice"
refused "a row given in two tables" "row current is given a second time" "$missed" "$(copy_run again "$missed")"
refused "an unknown row" "no row of the limits has" "$(table unknown loop/tt <<'ROWS'
| open-loop gain at 10 Hz, 10 pF load | at least 70 | 80.5 | dB | tt | 80.5 | 98 | met |
ROWS
)"
sed 's/^about = "all current drawn from VDD"/about = "open-loop gain at 10 Hz"/' "$limits" > "$work/shared.toml"
grep -c '^about = "open-loop gain at 10 Hz"' "$work/shared.toml" | grep -qx 2 || fail "the shared about text was not planted"
limits_file=$work/shared.toml refused "two limits rows sharing an about text" "share the about text" "$missed"

# signoff's own tables of the fixture's two runs, read with the locked limits
limits=signoff/miller_opamp.limits.toml
fixture=tests/fixtures/signoff_sim
[ "$(report "$fixture/corners/spec/table.md")" = 0 ] || fail "the fixture's corner run was refused: $(cat "$work/report.err")"
[ "$(order)" = "dc_gain unity_gain_frequency phase_margin supply_current psrr_10k psrr_vss_10k systematic_offset" ] \
  || fail "the fixture's corner run reads '$(order)'"
expect phase_margin "at least 55 deg|77.262 deg|tt|met on the schematic"
expect psrr_vss_10k "at least 55 dB|50.703 dB|ss_2v7_125|missed on the schematic (stretch)"
[ "$(report "$fixture/sigma/spec/table.md")" = 0 ] || fail "the fixture's sampled run was refused: $(cat "$work/report.err")"
[ "$(order)" = "offset_sigma systematic_offset" ] || fail "the fixture's sampled run reads '$(order)'"
expect offset_sigma "at most 2 mV|1.1008 mV|tt, sigma of 3 samples|met on the schematic"

# the cut and garbled cases are the fixture's table changed as their names say
head -n 5 "$fixture/corners/spec/table.md" | cmp -s - tests/cases/signoff_table_cut.md \
  || fail "signoff_table_cut.md is not the fixture's table up to its third row"
sed '5s/| 77\.262 |/| 77,262 |/' "$fixture/corners/spec/table.md" | cmp -s - tests/cases/signoff_table_garbled.md \
  || fail "signoff_table_garbled.md is not the fixture's table with the margin's worst figure garbled"
cmp -s "$fixture/corners/spec/table.md" tests/cases/signoff_table_garbled.md && fail "signoff_table_garbled.md is the fixture's table"

# fixture_case NAME RUN [CASE]: a copy of one of the fixture's runs, its table replaced by a case file
fixture_case() {
  local path
  path=$(copy_run "$1" "$fixture/$2/spec/table.md")
  [ -z "${3:-}" ] || cp "tests/cases/$3" "$path"
  echo "$path"
}

refused "a table cut after its third row" \
  "cut/spec/table.md lacks rows of the benches run beside it: supply_current (op), psrr_10k (psrr), psrr_vss_10k (psrr), systematic_offset (offset)$" \
  "$(fixture_case cut corners signoff_table_cut.md)"
refused "a garbled worst figure" "garbled_figure/spec/table.md line 5: row phase_margin has the worst figure '77,262', not a number" \
  "$(fixture_case garbled_figure corners signoff_table_garbled.md)"
least=$(fixture_case least corners)
sed -i '6s/| 70\.086 |/| 70.O86 |/' "$least"
refused "a garbled least figure" "line 6: row supply_current has the least figure '70.O86', not a number" "$least"
sampled_cut=$(fixture_case sampled_cut sigma)
sed -i '3d' "$sampled_cut"
refused "a sampled run without its sampled row" "lacks rows of the benches run beside it: offset_sigma (offset)$" "$sampled_cut"
sampled_unrun=$(fixture_case sampled_unrun corners)
sed -n '3p' "$fixture/sigma/spec/table.md" >> "$sampled_unrun"
refused "a sampled row in a run without samples" \
  "line 10: row offset_sigma needs a run of the offset bench over mismatch samples, and none is beside the table" "$sampled_unrun"
bench_unrun=$(fixture_case bench_unrun corners)
rm -r "$(dirname "$bench_unrun")/psrr"
refused "a row of a bench that did not run" "line 7: row psrr_10k needs a run of the psrr bench at a corner" "$bench_unrun"
mkdir -p "$work/no_runs"
cp "$fixture/corners/spec/table.md" "$work/no_runs/table.md"
refused "a table with no bench run beside it" "has no bench run beside it" "$work/no_runs/table.md"

# variant NAME SED: the fixture's corner run with its table edited by one sed expression that must change it
variant() {
  local path
  path=$(fixture_case "$1" corners)
  sed -i "$2" "$path"
  cmp -s "$path" "$fixture/corners/spec/table.md" && fail "the variant $1 left the table as it was"
  echo "$path"
}

refused "a limit other than the specification's" "line 3: row dc_gain has the limit 'at least 71', not the specification's min 70$" \
  "$(variant limit 's/| at least 70 |/| at least 71 |/')"
refused "a two-sided limit given one side" \
  "line 9: row systematic_offset has the limit 'at most 0.5', not the specification's min -0.5, max 0.5$" \
  "$(variant one_side 's/| at least -0.5, at most 0.5 |/| at most 0.5 |/')"
refused "a limit that does not read as a bound" "line 4: row unity_gain_frequency has the limit 'at lest 3', which does not read" \
  "$(variant unread 's/| at least 3 |/| at lest 3 |/')"
refused "a unit other than the specification's" "line 6: row supply_current has the unit 'mA', not the specification's 'uA'" \
  "$(variant unit 's/| 74\.139 | uA |/| 74.139 | mA |/')"
refused "a status other than met, missed or not measured" "line 8: row psrr_vss_10k has the status 'waived'" \
  "$(variant status 's/| 53\.228 | missed on the schematic (stretch) |/| 53.228 | waived |/')"
refused "a met row with no worst figure" "line 7: row psrr_10k has the worst figure '', not a number" \
  "$(variant measured_empty 's/| at least 55 | 96\.322 |/| at least 55 |  |/')"
refused "a met row with no corner" "line 3: row dc_gain is met on the schematic with no corner where it fell" \
  "$(variant nowhere 's/| dB | ss_2v7_125 | 90\.224 |/| dB |  | 90.224 |/')"
refused "a row not measured that holds a figure" "line 3: row dc_gain is not measured, yet its worst cell holds '90.224'" \
  "$(variant unmeasured '3s/| ss_2v7_125 | 90\.224 | 91\.201 | met on the schematic |/|  |  |  | not measured |/')"

echo "crossing report: met, missed and stretch statuses copied unchanged with status 0 in both orders, signoff's own tables of a corner and a sampled run read in full, and with status 2 a missing table, garbled header, 7-cell line, empty table, repeated row, unknown row, shared about text, table cut after its third row, garbled worst and least figures, missing or unrun sampled row, row of an unrun bench, table without runs, wrong or unread limit, wrong unit or status, met row without figure or corner and unmeasured row with a figure refused"
