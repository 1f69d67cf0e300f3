# hand-written input of crossings_report.sh: two crossing corners
[[corner]]
name = "x_a"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "x_b"
process = "ss"
vdd = 2.7
temp = 125
res = "wcs"
cap = "wcs"
