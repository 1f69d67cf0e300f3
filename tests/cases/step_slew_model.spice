.subckt miller_opamp INP INN OUT VDD VSS
.param rise = 3u fall = 6u

* 1 mS clipped to +rise and -fall into 1 pF, so the slopes are rise/1p and fall/1p
bgm VSS x i = min(max(1m*(v(INP) - v(INN)), -{fall}), {rise})
cx x VSS 1p
ebuffer OUT VSS x VSS 1
.ends
