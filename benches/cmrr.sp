miller_opamp common-mode rejection and input range, unity-gain follower
xdut inp inn out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vcm} ac 1
cl out 0 {cload}

* the same 1 V common-mode signal sits between OUT and INN, so the loop cancels the differential part
* and OUT carries 1/cmrr of it
vfeedback inn out dc 0 ac 1

* the default reltol lets a DC point sit up to a few mV off, which the 0.1 percent band on a 2 mV
* derivative cannot stand
.option reltol = 1e-5

.control
* rejection at 1 kHz
let points = 100
ac dec $&points 1 1g
let at_1k = 3*points
let f_1k = real(frequency[at_1k])
echo "cmrr: read at $&f_1k Hz"
let cmrr_db = -db(v(out))[at_1k]
echo "cmrr_db = $&cmrr_db"

* input range, as the last grid points on each side of vcm where the follower's gain stays within 0.1 percent of 1
op
let vdd_now = v(vdd)
let vcm_now = v(inp)
let step = 2m
dc vin 0 $&vdd_now $&step
let vdd_now = op1.vdd_now
let vcm_now = op1.vcm_now
let step = op1.step
let input = v(inp)
let error = abs(1 - deriv(v(out)))
let bad = error gt 1m
let n = length(input)
let big = 1e3
let bad_below = bad*(input lt vcm_now)
let bad_above = bad*(input gt vcm_now)
let first_bad_above = vecmin(input + big*(1 - bad_above))
let last_bad_below = vecmax(input*bad_below - big*(1 - bad_below))
let at_vcm = vecmin(error + big*(abs(input - vcm_now) gt step/2))
echo "cmrr: gain error $&at_vcm at vcm, last bad point below $&last_bad_below V, first above $&first_bad_above V"
if (at_vcm le 1m) and (last_bad_below ge 0) and (first_bad_above le vdd_now)
  let range_low_v = last_bad_below + step
  let range_high_v = first_bad_above - step
  echo "range_low_v = $&range_low_v"
  echo "range_high_v = $&range_high_v"
else
  echo "cmrr: the gain error does not leave 0.1 percent on both sides of vcm within the sweep, so no input range"
end
.endc
.end
