# hand-written input of crossings_report.sh: three rows whose about texts the tables name, one of them a stretch row
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 70
unit = "dB"
about = "open-loop gain at 10 Hz"

[[spec]]
name = "current"
figure = "op.idd_ua"
max = 250
unit = "uA"
about = "all current drawn from VDD"

[[spec]]
name = "noise"
figure = "noise.vn_100k_nv"
max = 40
unit = "nV/rtHz"
about = "input-referred noise density at 100 kHz"
stretch = true
