#!/usr/bin/env bash
# tests/run on made-up cases: a listed miss passes CI, an unlisted failure, a stale row and an empty folder do not
set -u
work=build/tests/runner_listed_misses
rm -rf "$work"
mkdir -p "$work/tests/cases" "$work/signoff"
cp tests/run "$work/tests/run"

printf 'exit 0\n' > "$work/tests/cases/good.sh"
printf 'echo "figure 3 against 4"; exit 1\n' > "$work/tests/cases/known.sh"
printf 'tests:known    reads 3 where 4 is due\n' > "$work/signoff/pending"

expect() {
  local want=$1 line=$2 rc output
  output=$(TEST_JOBS=1 bash "$work/tests/run" 2>&1); rc=$?
  if [ $want = pass ] && [ $rc -ne 0 ]; then echo "runner failed where it should pass ($line)"; exit 1; fi
  if [ $want = fail ] && [ $rc -eq 0 ]; then echo "runner passed where it should fail ($line)"; exit 1; fi
  printf '%s\n' "$output" | grep -qx "$line" || { echo "closing line is not '$line'"; printf '%s\n' "$output"; exit 1; }
}

expect pass "1 passed, 1 failed"

printf 'exit 1\n' > "$work/tests/cases/broken.sh"
expect fail "1 passed, 2 failed"
rm "$work/tests/cases/broken.sh"

printf 'tests:known    reads 3 where 4 is due\ntests:good     listed but passes\n' > "$work/signoff/pending"
expect fail "1 passed, 1 failed"

rm "$work/tests/cases/"*.sh
expect fail "0 passed, 1 failed"

echo "listed miss passes, unlisted failure, stale row and no cases fail"
