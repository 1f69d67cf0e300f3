miller_opamp supply rejection, unity-gain follower at vcm
xdut inp out out vdd vss miller_opamp
vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0 ac 0
vin inp 0 {vcm}
cl out 0 {cload}

.control
let points = 100
ac dec $&points 1 1g
alter vdd acmag = 0
alter vss acmag = 1
ac dec $&points 1 1g

* supply ripple is 1 V in each run, so the rejection is 1/v(out)
let ripple_vdd = -db(ac1.v(out))
let ripple_vss = -db(ac2.v(out))
let at_10k = 4*points
let freq = real(frequency)
let f_10k = freq[at_10k]
echo "psrr: read at $&f_10k Hz"
let psrr_10k_db = ripple_vdd[at_10k]
let psrr_vss_10k_db = ripple_vss[at_10k]
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_vss_10k_db = $&psrr_vss_10k_db"
.endc
.end
