miller_opamp input offset, unity-gain follower at vcm
xdut inp out out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
cl out 0 {cload}

.control
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
