miller_opamp open-loop gain, dc feedback through an inductor, input driven through a capacitor
xdut inp inn out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
cl out 0 {cload}

* the inductor closes the loop at dc only, and the capacitor drives inn above 1 Hz
lfeedback out inn 1meg
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

.control
ac dec 100 1 1g
let open = -v(out)/v(inn)
let open_db = db(open)
let open_ph = cph(open)*180/pi
meas ac open_gain_db find open_db at=10
meas ac open_ugf when open_db=0
meas ac open_cross_ph find open_ph when open_db=0
let open_ugf_mhz = open_ugf/1e6
let open_pm_deg = 180 + open_cross_ph
echo "open_ugf_mhz = $&open_ugf_mhz"
echo "open_pm_deg = $&open_pm_deg"
.endc
.end
