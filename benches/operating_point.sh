#!/usr/bin/env bash
# prints the small-signal values that the hand calculation uses, at one locked corner
set -eu -o pipefail
cd "$(dirname "$0")/.."
corner=${1:?usage: benches/operating_point.sh CORNER [NETLIST]}
netlist=${2:-netlist/miller_opamp.spice}
[ -s "$netlist" ] || { echo "missing $netlist (make netlist)"; exit 1; }

read -r process vdd temp res cap vcm cload < <(python3 - "$corner" <<'PY'
import sys, tomllib
spec = tomllib.load(open("signoff/miller_opamp.limits.toml", "rb"))
for corner in spec["corner"]:
    if corner["name"] == sys.argv[1]:
        p = corner["params"]
        print(corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"], p["vcm"], p["cload"])
        break
else:
    sys.exit(f"no corner {sys.argv[1]}")
PY
)

run=build/operating_point/$corner
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp "$netlist" "$run/miller_opamp.spice"

devices="n.xdut.xmn1.nsg13_hv_nmos n.xdut.xmp4.nsg13_hv_pmos n.xdut.xmp5.nsg13_hv_pmos n.xdut.xmn3.nsg13_hv_nmos n.xdut.xmn4.nsg13_hv_nmos n.xdut.xmn5.nsg13_hv_nmos n.xdut.xmp6.nsg13_hv_pmos n.xdut.xmp3.nsg13_hv_pmos n.xdut.xms3.nsg13_hv_pmos n.xdut.xms2.nsg13_hv_nmos n.xdut.xms1.nsg13_hv_nmos"
{
  echo "miller_opamp operating point at $corner"
  echo ".lib cornerMOShv.lib mos_$process"
  echo ".lib cornerRES.lib res_$res"
  echo ".lib cornerCAP.lib cap_$cap"
  echo ".temp $temp"
  echo ".include miller_opamp.spice"
  echo "vdd vdd 0 $vdd"
  echo "vin inp 0 $vcm"
  echo "xdut inp out out vdd 0 miller_opamp"
  echo "cl out 0 $cload"
  echo ".control"
  echo "op"
  echo "print -i(vdd) v(xdut.n1) v(xdut.mir) v(xdut.tail) v(xdut.nbias) v(xdut.pbias) v(xdut.su)"
  for device in $devices; do
    for quantity in ids gm gds cgg cjd; do
      echo "print @$device[$quantity]"
    done
  done
  echo ".endc"
  echo ".end"
} > "$run/op.sp"

(cd "$run" && PDK=ihp-sg13g2 ngspice -b op.sp > op.log 2>&1) || { echo "ngspice failed, see $run/op.log"; exit 1; }
grep -E '^(-i|v\(|@)' "$run/op.log" | sed -e 's/@n\.xdut\.//; s/\.nsg13_hv_[np]mos//'
