miller_opamp supply rejection, unity-gain follower at vcm
xdut inp out out vdd vss miller_opamp
vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0 ac 0
vin inp 0 {vcm}
cl out 0 {cload}

* plain newton iteration can settle the follower in a state with OUT far above VDD (59 V on one
* mismatch sample of the offset bench); starting OUT at vcm avoids it, and the check refuses any such state
.nodeset v(out) = {vcm}

* the same follower and tolerance as benches/offset.sp, whose comment says why
.option reltol = 1e-5

.control
op
let idd_ua = -i(vdd)*1e6
let out_v = v(out)
let vdd_v = v(vdd)
let state_ok = (out_v ge 0) and (out_v le vdd_v) and (idd_ua gt 0)
if not state_ok
  echo "psrr: OUT at $&out_v V with $&idd_ua uA drawn from VDD is no physical state, so no figure"
end

setplot const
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
if op1.state_ok
  echo "psrr_10k_db = $&psrr_10k_db"
  echo "psrr_vss_10k_db = $&psrr_vss_10k_db"
end
.endc
.end
