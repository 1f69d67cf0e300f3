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
if abs(f_100k/100k - 1) le 1e-6
  let vn_1k_nv = inoise_spectrum[at_1k]*1e9
  let vn_100k_nv = inoise_spectrum[at_100k]*1e9
  echo "vn_1k_nv = $&vn_1k_nv"
  echo "vn_100k_nv = $&vn_100k_nv"
else
  echo "noise: the grid misses 100 kHz, so no figure"
end
.endc
.end
