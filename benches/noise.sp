miller_opamp input-referred noise, unity-gain follower at vcm
xdut inp out out vdd vss miller_opamp
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vcm} ac 1
cl out 0 {cload}

.control
let points = 10
noise v(out) vin dec $&points 1 100meg
setplot noise1
let freq = real(frequency)
let at_1k = 3*points
let at_100k = 5*points
let f_100k = freq[at_100k]
echo "noise: read at $&f_100k Hz"

* a dead OUT has no noise and no gain, which ngspice refers to the input as 0
ac lin 1 100k 100k
let follow = abs(v(out))/abs(v(inp))
echo "noise: follower gain $&follow at 100 kHz"
let grid_ok = abs(noise1.f_100k/100k - 1) le 1e-6
let follow_ok = abs(follow - 1) le 0.1

if grid_ok and follow_ok
  let vn_1k_nv = noise1.inoise_spectrum[noise1.at_1k]*1e9
  let vn_100k_nv = noise1.inoise_spectrum[noise1.at_100k]*1e9
  echo "vn_1k_nv = $&vn_1k_nv"
  echo "vn_100k_nv = $&vn_100k_nv"
else
  if not grid_ok
    echo "noise: the grid misses 100 kHz, so no figure"
  end
  if not follow_ok
    echo "noise: OUT does not follow INP within 10 percent at 100 kHz, so no figure"
  end
end
.endc
.end
