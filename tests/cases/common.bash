# shared steps of the cases
set -u -o pipefail
cd "$(dirname "$0")/../.."

name=$(basename "$0" .sh)
work=build/tests/$name
rm -rf "$work"
mkdir -p "$work"

# stderr, so that a failure inside $(...) still shows
fail() {
  echo "FAIL: $*" >&2
  exit 1
}

for tool in signoff ngspice patch awk; do
  command -v "$tool" > /dev/null || fail "$tool is not on this machine"
done

# copy of the project, one per variant
copy() {
  local dir=$work/$1
  mkdir -p "$dir" && cp -r signoff benches netlist "$dir"/ || fail "cannot copy the project to $dir"
  echo "$dir"
}

# copy with a test netlist in place of the design
copy_with() {
  local dir
  dir=$(copy "$1") || exit 1
  cp "tests/cases/$2" "$dir/netlist/miller_opamp.spice" || fail "no tests/cases/$2"
  echo "$dir"
}

plant() {
  patch -s -d "$1" -p1 < "tests/cases/$2" || fail "$2 does not apply"
}

# signoff exits 1 on a missed row, which is what some cases want, so its status is not read
simulate() {
  local dir=$1 bench=$2 corner=$3
  (cd "$dir" && signoff sim signoff/miller_opamp.toml "$bench" --corner "$corner" --schematic --samples 0 -j 1 --out build/sim) \
    > "$dir/$bench.$corner.out" 2>&1
  [ -s "$dir/build/sim/spec/$bench/$corner/run.log" ] || fail "no run.log for $bench at $corner in $dir"
}

# a figure as signoff read it, or nothing
figure() {
  local dir=$1 bench=$2 corner=$3 key=$4
  awk -v head="$bench $corner: " -v key="$key" '
    index($0, head) == 1 {
      n = split(substr($0, length(head) + 1), parts, ", ")
      for (i = 1; i <= n; i++) {
        split(parts[i], pair, "=")
        if (pair[1] == key) print pair[2]
      }
    }' "$dir/$bench.$corner.out"
}

# a figure that must be there and be a number
number() {
  local value
  value=$(figure "$@")
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "$4 of $2 at $3 is '${value}' in $1"
  echo "$value"
}

# whether the deck itself printed the figure, whatever signoff made of the run
printed() {
  local dir=$1 bench=$2 corner=$3 key=$4
  grep -q "^$key = " "$dir/build/sim/spec/$bench/$corner/run.log"
}

log() {
  local dir=$1 bench=$2 corner=$3
  cat "$dir/build/sim/spec/$bench/$corner/run.log"
}

# fails when the deck printed any of the keys
none_printed() {
  local dir=$1 bench=$2 corner=$3 what=$4 key
  shift 4
  for key in "$@"; do
    printed "$dir" "$bench" "$corner" "$key" \
      && fail "$what, yet the deck printed $key = $(log "$dir" "$bench" "$corner" | awk -v key="$key" '$1 == key { print $3 }')"
  done
  return 0
}

holds() {
  awk "BEGIN { exit !($1) }"
}

near() {
  awk -v value="$1" -v target="$2" -v tolerance="$3" 'BEGIN { d = value - target; exit !(d <= tolerance && -d <= tolerance) }'
}
