miller_opamp output swing, unity-gain inverting stage swept over DC
xdut inp inn out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
vdrive drive 0 {vcm}
rin drive inn 100k
rfeedback inn out 100k
cl out 0 {cload}

* the default reltol lets a DC point sit up to a few mV off, which the 1 percent band on a 1 mV
* derivative cannot stand
.option reltol = 1e-5

.control
op
let vdd_now = v(vdd)
let vcm_now = v(inp)
let step = 1m
let first = 2*vcm_now - vdd_now - 0.2
let last = 2*vcm_now + 0.2
dc vdrive $&first $&last $&step
let vdd_now = op1.vdd_now
let vcm_now = op1.vcm_now
let step = op1.step

* incremental gain against its value with the drive at vcm, where OUT sits at vcm too
let drive = v(drive)
let gain = deriv(v(out))
let big = 1e3
let at_vcm = abs(drive - vcm_now) le step/2
let gain_vcm = vecmax(gain*at_vcm - big*(1 - at_vcm))
let moved = abs(gain/gain_vcm - 1) gt 0.01
echo "swing: incremental gain $&gain_vcm at vcm"

* OUT falls as the drive rises, so the low edge lies above vcm in drive and the high edge below it
let index = vector(length(drive))
let moved_above = moved*(drive gt vcm_now)
let moved_below = moved*(drive lt vcm_now)
let first_above = vecmin(index + big*length(drive)*(1 - moved_above))
let first_below = vecmax(index - big*length(drive)*(1 - moved_below))
if (first_above lt length(drive)) and (first_below ge 0) and (abs(gain_vcm + 1) le 0.01)
  let out_low = v(out)[first_above - 1]
  let out_high = v(out)[first_below + 1]
  let headroom_low_v = out_low - v(vss)[first_above - 1]
  let headroom_high_v = vdd_now - out_high
  echo "swing: 1 percent edges at OUT = $&out_low V and $&out_high V"
  echo "headroom_low_v = $&headroom_low_v"
  echo "headroom_high_v = $&headroom_high_v"
else
  echo "swing: the gain does not move 1 percent on both sides within the sweep, or is not -1 at vcm, so no figure"
end
.endc
.end
