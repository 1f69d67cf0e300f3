miller_opamp large-signal step, unity-gain inverting stage
xdut inp inn out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
rin drive inn 100k
rfeedback inn out 100k
cl out 0 {cload}

* the drive falls 1 V at 2 us, so OUT rises 1 V, and comes back at 12 us
vdrive drive 0 pwl(0 {vcm + 0.5} 2u {vcm + 0.5} 2.001u {vcm - 0.5} 12u {vcm - 0.5} 12.001u {vcm + 0.5})

.control
let steps = 22000
let stop = 22u
let tmax = stop/steps
tran $&tmax $&stop 0 $&tmax

* levels just before each edge, and at the end
let low = vecmax(v(out)*(time le 1.99u) - 1e3*(time gt 1.99u))
let high = vecmax(v(out)*(time ge 11.9u)*(time le 11.99u) - 1e3*((time lt 11.9u) + (time gt 11.99u)))
let final_low = v(out)[length(time) - 1]
let swing = high - low
echo "step: OUT at $&low V before the rising edge, $&high V before the falling edge, $&final_low V at the end"

* 20 to 80 percent of the step each way
let rise_20 = low + 0.2*swing
let rise_80 = low + 0.8*swing
let fall_80 = high - 0.2*swing
let fall_20 = high - 0.8*swing
meas tran t_rise_20 when v(out) = $&rise_20 rise = 1 td = 2u
meas tran t_rise_80 when v(out) = $&rise_80 rise = 1 td = 2u
meas tran t_fall_80 when v(out) = $&fall_80 fall = 1 td = 12u
meas tran t_fall_20 when v(out) = $&fall_20 fall = 1 td = 12u

* settling to 0.1 percent of the 1 V step, from each edge
let band = 1m
let off_high = abs(v(out) - high)*(time ge 2u)*(time lt 12u)
let off_low = abs(v(out) - final_low)*(time ge 12u)
let settle_rise_ns = (vecmax(time*(off_high gt band)) - 2u)*1e9
let settle_fall_ns = (vecmax(time*(off_low gt band)) - 12u)*1e9

if (abs(swing - 1) le 0.05) and (abs(final_low - low) le band)
  let slew_rise_vus = 0.6*swing/(t_rise_80 - t_rise_20)/1e6
  let slew_fall_vus = 0.6*swing/(t_fall_20 - t_fall_80)/1e6
  echo "slew_rise_vus = $&slew_rise_vus"
  echo "slew_fall_vus = $&slew_fall_vus"
  echo "settle_rise_ns = $&settle_rise_ns"
  echo "settle_fall_ns = $&settle_fall_ns"
else
  echo "step: OUT did not make a 1 V step each way and come back, so no figure"
end
.endc
.end
