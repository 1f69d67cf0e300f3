miller_opamp loop gain, unity-gain follower at vcm, tian probe at OUT
xdut inp fb out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
cl out 0 {cload}

* probe: series source from OUT to INN, current injected into OUT
vprobe out fb dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
let points = 100
ac dec $&points 1 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec $&points 1 1g

* tian's return ratio
let ivv = ac1.i(vprobe)
let ivi = ac2.i(vprobe)
let vov = ac1.v(out)
let voi = ac2.v(out)
let loop = -1/(1 - 1/(2*(ivv*voi - vov*ivi) + vov + ivi))
let loop_db = db(loop)
let loop_ph = cph(loop)*180/pi
let freq = real(frequency)
let n = length(freq)

* gain at 10 Hz
let low_freq = freq[points]
let gain_db = loop_db[points]
echo "loop: gain read at $&low_freq Hz"
echo "gain_db = $&gain_db"

* 0 dB crossovers
let above = loop_db ge 0
let before = above[0,n-2]
let after = above[1,n-1]
let crossings = mean(abs(after - before))*(n - 1)
let index = vector(n - 1) + 1
let k = vecmax(index*(before gt after))
echo "loop: $&crossings crossover(s) from 1 Hz to 1 GHz, falling at point $&k"

* the 10 Hz phase only tells the probe's sign, so subtract its nearest multiple of 180 degrees
let low_ph = loop_ph[points]
let sign_ph = 180*floor(low_ph/180 + 0.5)
echo "loop: phase at 10 Hz $&low_ph deg, taken as $&sign_ph"

if abs(crossings - 1) < 0.5
  if k > 0
    let d1 = loop_db[k-1]
    let d2 = loop_db[k]
    let share = d1/(d1 - d2)
    let ugf = freq[k-1]*(freq[k]/freq[k-1])^share
    let ugf_mhz = ugf/1e6
    echo "ugf_mhz = $&ugf_mhz"
    let cross_ph = loop_ph[k-1] + share*(loop_ph[k] - loop_ph[k-1])
    let pm = 180 + cross_ph - sign_ph
    echo "loop: margin $&pm deg"
    if pm ge 0
      if pm le 180
        let pm_deg = pm
        echo "pm_deg = $&pm_deg"
      end
    end
  end
end
.endc
.end
