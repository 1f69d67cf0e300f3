miller_opamp supply current, unity-gain follower at vcm
xdut inp out out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
cl out 0 {cload}
.control
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
