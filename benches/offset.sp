miller_opamp input offset, unity-gain follower at vcm
xdut inp out out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
cl out 0 {cload}

* plain newton iteration can settle the follower in a state with OUT far above VDD (59 V on one
* mismatch sample of the offset bench); starting OUT at vcm avoids it, and the check refuses any such state
.nodeset v(out) = {vcm}

* at ngspice's default reltol of 1e-3 newton iteration can stop with OUT short of its solution: the
* offset bench reads 1.449 mV on mismatch sample 263 at tt on the schematic there, and 0.871 mV at
* 1e-4 to 1e-7; tests/cases/offset_tolerance.sh holds that sample to 0.01 mV at this tolerance and
* a decade tighter; the op and psrr benches keep the same tolerance
.option reltol = 1e-5

.control
op
let vos_mv = (v(out) - v(inp))*1e3
let idd_ua = -i(vdd)*1e6
let out_v = v(out)
let vdd_v = v(vdd)
if (out_v ge 0) and (out_v le vdd_v) and (idd_ua gt 0)
  echo "vos_mv = $&vos_mv"
else
  echo "offset: OUT at $&out_v V with $&idd_ua uA drawn from VDD is no physical state, so no figure"
end
.endc
.end
