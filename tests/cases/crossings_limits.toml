# hand-written input of crossings_report.sh: one row of each sense, one stretch row the report must leave out
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 70
unit = "dB"

[[spec]]
name = "current"
figure = "op.idd_ua"
max = 250
unit = "uA"

[[spec]]
name = "noise"
figure = "noise.vn_100k_nv"
max = 40
unit = "nV/rtHz"
stretch = true
