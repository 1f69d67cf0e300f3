miller_opamp start-up, unity-gain follower at vcm
.param ramp = 1u
.param forced = 0
xdut inp out out vdd vss miller_opamp
vdd vdd 0 dc {vdd} pwl(0 {forced*vdd} {ramp} {vdd})
vss vss 0 0
vin inp 0 {vcm}
cl out 0 {cload}

* Bias gates off at t = 0: in the ramp runs VDD starts at 0 V, so this is the state they start from anyway.
* Every node that a dead bias core leaves to leakage is held too: tail, mir, n1 and OUT at VSS, with no
* current in the pair, the mirror or the driver, and su, the start-up leg's sense node, at VDD. With only
* the bias gates and OUT held, the held op did not converge on some extractions (at ss_2v7_m40 and
* fs_3v3_27, say), and ngspice's transient fallback then drops the .ic.
.ic v(xdut.nbias) = 0 v(xdut.pbias) = {forced*vdd} v(xdut.su) = {forced*vdd}
+ v(xdut.tail) = 0 v(xdut.mir) = 0 v(xdut.n1) = 0 v(out) = 0

.control
* reference state at full vdd
op
let vdd_full = v(vdd)
let idd_op = -i(vdd)
let out_op = v(out) - v(inp)
let idd_op_ua = idd_op*1e6
let out_op_mv = out_op*1e3
echo "startup: op at $&vdd_full V, supply $&idd_op_ua uA, out - inp $&out_op_mv mV"
setplot const
let idd_ref = op1.idd_op
let vdd_ref = op1.vdd_full
let op_ok = abs(op1.out_op) le 10m

* runs: 1 us ramp, 1 ms ramp, forced zero-current state at full vdd
compose ramps values 1u 1m 1u
compose flags values 0 0 1
let settle = 100u
let window = 10u
let steps = 5000
set forced_ok = 0
set supply_ok = 1
set start_us = -1

foreach run 0 1 2
  * settings go in the const plot: one made in a tran plot is hidden from the next run, which would read a stale one from const
  setplot const
  let ramp = ramps[$run]
  let flag = flags[$run]
  let stop = settle + ramp*(1 - flag)
  let tmax = stop/steps
  alterparam ramp = $&ramp
  alterparam forced = $&flag
  reset
  tran $&tmax $&stop 0 $&tmax

  let supply = -i(vdd)
  let error = abs(supply - idd_ref)/idd_ref
  let follow = abs(v(out) - v(inp))
  let tail = time ge (stop - window)
  let error_end = vecmax(error*tail)
  let follow_end = vecmax(follow*tail)
  let run_ok = (error_end le 0.1) and (follow_end le 10m)
  let late = vecmax(time*(error gt 0.1))
  let late_us = late*1e6
  let error_pct = error_end*100
  let follow_mv = follow_end*1e3
  echo "startup run $run: last $&window s, supply off the op by up to $&error_pct %, out off inp by up to $&follow_mv mV, pass $&run_ok"
  echo "startup run $run: supply last outside 10 % of the op at $&late_us us"
  set run_ok_$run = $&run_ok

  * alterparam and reset fail quietly if the deck changes, so check the supply each run saw
  let vdd_0 = v(vdd)[0]
  let vdd_mid = vecmax(v(vdd)*(time le ramp/2))
  let vdd_end = v(vdd)[length(time) - 1]
  let shape_ok = (abs(vdd_0 - flag*vdd_ref) le 1m) and (abs(vdd_mid - vdd_ref*(1 + flag)/2) le 0.05*vdd_ref) and (abs(vdd_end - vdd_ref) le 1m)
  echo "startup run $run: ramp $&ramp s, forced $&flag, to $&stop s; vdd $&vdd_0 V at t = 0, $&vdd_mid V at half the ramp, $&vdd_end V at the end"
  if not shape_ok
    set supply_ok = 0
  end

  if $run = 0
    if run_ok
      set start_us = $&late_us
    end
  end

  * ngspice only warns on an .ic for a missing node, so prove the forced start
  if $run = 2
    * placeholders that fail the check stand where a node is missing
    let nbias_0 = 1e3
    let pbias_0 = -1e3
    let su_0 = -1e3
    let tail_0 = 1e3
    let mir_0 = 1e3
    let n1_0 = 1e3
    let out_0 = 1e3
    let nbias_0 = v(xdut.nbias)[0]
    let pbias_0 = v(xdut.pbias)[0]
    let out_0 = v(out)[0]
    let su_0 = v(xdut.su)[0]
    let tail_0 = v(xdut.tail)[0]
    let mir_0 = v(xdut.mir)[0]
    let n1_0 = v(xdut.n1)[0]
    echo "startup run 2: nbias $&nbias_0 V, pbias $&pbias_0 V, su $&su_0 V, tail $&tail_0 V, mir $&mir_0 V, n1 $&n1_0 V, out $&out_0 V at t = 0"
    let held_ok = (abs(nbias_0) le 5m) and (abs(pbias_0 - vdd_ref) le 5m) and (abs(su_0 - vdd_ref) le 5m)
    let held_ok = held_ok and (abs(tail_0) le 5m) and (abs(mir_0) le 5m) and (abs(n1_0) le 5m) and (abs(out_0) le 5m)
    if held_ok
      set forced_ok = 1
    else
      echo "startup: the forced run did not start from the dead state it holds"
    end
  end
end

* figures
if not $supply_ok
  set forced_ok = 0
  echo "startup: a run did not see the supply it was meant to, so no figure"
end
if $forced_ok
  * an op that lands in the zero-current state would make every run look settled
  let started = op_ok * $run_ok_0 * $run_ok_1 * $run_ok_2
  echo "started = $&started"
  if $start_us ge 0
    echo "start_us = $start_us"
  end
else
  echo "startup: no figure"
end
.endc
.end
