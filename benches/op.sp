miller_opamp supply current, unity-gain follower at vcm
xdut inp out out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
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
if (out_v ge 0) and (out_v le vdd_v) and (idd_ua gt 0)
  echo "idd_ua = $&idd_ua"
else
  echo "op: OUT at $&out_v V with $&idd_ua uA drawn from VDD is no physical state, so no figure"
end
.endc
.end
