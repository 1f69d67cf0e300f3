#!/usr/bin/env bash
source "$(dirname "$0")/common.bash"

# make netlist on copies of the project: as committed, then with the NMOS symbol misspelled, with Cc left out
# of the schematic, without the sizes file, and with an xschem that writes an empty netlist or one without
# devices; each broken copy must fail and leave no netlist
command -v xschem > /dev/null || fail "xschem is not on this machine"
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || fail "PDK_ROOT '${PDK_ROOT:-}' does not hold ihp-sg13g2"
export PDK=ihp-sg13g2
netlist=netlist/miller_opamp.spice
raw=build/netlist/miller_opamp.raw.spice
sized=$(grep -c '^device ' designs/miller_opamp.sizes) || fail "designs/miller_opamp.sizes has no device lines"

project() {
  local dir=$work/$1
  mkdir -p "$dir"
  cp -r Makefile bin dewmoc designs netlist "$dir"/ || fail "cannot copy the project to $dir"
  echo "$dir"
}

build() {
  (cd "$1" && make netlist) > "$1/make.log" 2>&1
}

devices() {
  awk '$1 == ".subckt" && $2 == "miller_opamp" { inside = 1; next } $1 == ".ends" { inside = 0 }
    inside && NF && $1 !~ /^[*.+]/ { count++ } END { print count + 0 }' "$1"
}

refused() {
  local dir=$1 what=$2 reason=$3
  build "$dir" && fail "$what, yet make netlist passed"
  [ -e "$dir/$netlist" ] && fail "$what, yet make netlist left $netlist"
  grep -qF "$reason" "$dir/make.log" || fail "$what, make netlist failed without '$reason': $(tail -n 1 "$dir/make.log")"
  return 0
}

# an xschem in place of the real one, writing the given text where make netlist asks for its netlist
stub() {
  local dir=$1 text=$2
  mkdir -p "$dir/stub"
  cat > "$dir/stub/xschem" << EOF
#!/usr/bin/env bash
while [ \$# -gt 0 ]; do
  case \$1 in
    -o) out=\$2; shift ;;
    -N) name=\$2; shift ;;
  esac
  shift
done
printf '$text' > "\$out/\$name"
EOF
  chmod +x "$dir/stub/xschem"
}

# as committed
dir=$(project clean) || exit 1
build "$dir" || fail "make netlist failed on the committed project: $(tail -n 1 "$dir/make.log")"
grep -q 'IS MISSING' "$dir/$netlist" && fail "the committed project's netlist holds IS MISSING"
count=$(devices "$dir/$netlist")
[ "$count" = "$sized" ] || fail "the committed project's netlist holds $count devices, not $sized"
bin/dewmoc match --netlist "$dir/$netlist" --netlist netlist/miller_opamp_tool.spice > "$dir/match.out" 2>&1 \
  || fail "the committed project's netlist does not match the tool's: $(tail -n 1 "$dir/match.out")"

# the NMOS symbol misspelled
dir=$(project missing_symbol) || exit 1
plant "$dir" netlist_missing_symbol.patch
refused "$dir" "with the NMOS symbol misspelled" "whose symbols xschem did not find"
missing=$(grep -c 'IS MISSING' "$dir/$raw")
[ "$missing" = 7 ] || fail "xschem left out $missing devices, not the seven NMOS"

# Cc left out of the schematic, which xschem passes over without a comment
dir=$(project dropped_device) || exit 1
plant "$dir" netlist_dropped_device.patch
refused "$dir" "with Cc left out of the schematic" "holds $((sized - 1)) devices, designs/miller_opamp.sizes $sized"
grep -q 'IS MISSING' "$dir/$raw" && fail "xschem wrote IS MISSING for the schematic without Cc"

# no sizes file
dir=$(project no_sizes) || exit 1
rm "$dir/designs/miller_opamp.sizes"
refused "$dir" "without designs/miller_opamp.sizes" "designs/miller_opamp.sizes cannot be read"

# an empty netlist, and one with its subcircuit but no devices
dir=$(project empty) || exit 1
stub "$dir" ''
PATH=$PWD/$dir/stub:$PATH refused "$dir" "with an empty netlist" "xschem wrote no netlist"
dir=$(project no_devices) || exit 1
stub "$dir" '.subckt miller_opamp INP INN OUT VDD VSS\n.ends\n'
PATH=$PWD/$dir/stub:$PATH refused "$dir" "with a netlist without devices" "holds 0 devices, designs/miller_opamp.sizes $sized"

echo "make netlist writes $sized devices from the committed project, and fails without a netlist left for a misspelled NMOS symbol ($missing devices IS MISSING), Cc left out, no sizes file, an empty netlist and one without devices"
