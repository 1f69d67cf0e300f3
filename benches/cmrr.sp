miller_opamp common-mode rejection and input range, unity-gain follower
xdut inp inn out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vcm} ac 1
cl out 0 {cload}

* the same 1 V common-mode signal sits between OUT and INN, so the loop cancels the differential part
* and OUT carries 1/cmrr of it
vfeedback inn out dc 0 ac 1

* plain newton iteration can settle the follower in a state with OUT far above VDD (64 V at the first
* point of both sweeps at fs_3v3_27 on one extraction); starting OUT at vcm avoids it, and the checks
* below refuse any such state, as in the op, offset and psrr benches
.nodeset v(out) = {vcm}

* the default reltol lets a DC point sit up to a few mV off, which the 0.1 percent band on a 2 mV
* derivative cannot stand
.option reltol = 1e-5

.control
op
let idd_ua = -i(vdd)*1e6
let out_v = v(out)
let vdd_now = v(vdd)
let vcm_now = v(inp)
let state_ok = (out_v ge 0) and (out_v le vdd_now) and (idd_ua gt 0)
if not state_ok
  echo "cmrr: OUT at $&out_v V with $&idd_ua uA drawn from VDD is no physical state, so no figure"
end

* rejection at 1 kHz
let points = 100
ac dec $&points 1 1g
let at_1k = 3*op1.points
let f_1k = real(frequency[at_1k])
echo "cmrr: read at $&f_1k Hz"
let cmrr_db = -db(v(out))[at_1k]
if op1.state_ok
  echo "cmrr_db = $&cmrr_db"
end

* input range, as the last grid points on each side of vcm where the follower's gain stays within 0.1 percent of 1.
* Each sweep starts at vcm, from the bench's own operating point, and walks out towards one rail. Within about
* 0.2 V of VDD the pair is cut off and OUT jumps to VDD between two grid points (2.06 to 2.70 V at an input of
* 2.494 to 2.496 V at ss_2v7_m40 on the extracted netlist); newton iteration cannot follow the jump, and a sweep
* up to VDD reached the next point only through ngspice's transient fallback, so the upper sweep stops 0.3 V
* short of VDD. A range that reaches past that end reads as no range.
setplot op1
let step = 2m
let down = -step
let top = vdd_now - 0.3
* sweep limits as text for the dc lines; every figure below reads the vectors themselves
set vcm_now = "$&vcm_now"
set top = "$&top"
set step = "$&step"
set down = "$&down"
dc vin $vcm_now 0 $down
dc vin $vcm_now $top $step

* below vcm: the highest grid point with the gain error past 0.1 percent, or -big where none is
setplot dc1
let big = 1e3
let input = v(inp)
let bad = (abs(1 - deriv(v(out))) gt 1m)*(input lt op1.vcm_now)
let last_bad_below = vecmax(input*bad - big*(1 - bad))

* above vcm: the lowest such point, or vcm + big where none is
setplot dc2
let big = 1e3
let input = v(inp)
let bad = (abs(1 - deriv(v(out))) gt 1m)*(input gt op1.vcm_now)
let first_bad_above = vecmin(input + big*(1 - bad))
let last_bad_below = dc1.last_bad_below
let step = op1.step
let top = op1.top

* each sweep must start from the op's own state
let start_below = dc1.v(out)[0]
let start_above = v(out)[0]
let op_out = op1.out_v
let starts_ok = (abs(start_below - op_out) le 1m) and (abs(start_above - op_out) le 1m)
if not starts_ok
  echo "cmrr: the sweeps start with OUT at $&start_below and $&start_above V against $&op_out V at the op, so no input range"
end

* gain error at vcm from the grid points one step to either side
let at_vcm = abs(1 - (v(out)[1] - dc1.v(out)[1])/(2*step))
echo "cmrr: gain error $&at_vcm at vcm, last bad point below $&last_bad_below V, first above $&first_bad_above V"
if op1.state_ok and starts_ok
  if (at_vcm le 1m) and (last_bad_below ge 0) and (first_bad_above le top)
    let range_low_v = last_bad_below + step
    let range_high_v = first_bad_above - step
    echo "range_low_v = $&range_low_v"
    echo "range_high_v = $&range_high_v"
  else
    echo "cmrr: the gain error does not leave 0.1 percent on both sides of vcm within the sweeps, so no input range"
  end
end
.endc
.end
