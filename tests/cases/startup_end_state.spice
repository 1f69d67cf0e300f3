.subckt miller_opamp INP INN OUT VDD VSS
.param supply = 100u current_step = 0 output_step = 0 settled = 20u

* bias gates and the nodes a dead core leaves to leakage, for the forced run to take hold of
rnbias nbias VSS 1meg
rpbias pbias VDD 1meg
rsu su VDD 1meg
rtail tail VSS 1meg
rmir mir VSS 1meg
rn1 n1 VSS 1meg

* the .op sees time = 0, so each step shows in the transient runs only
bsupply VDD VSS i = {supply}*(1 + {current_step}*u(time - {settled}))
* through 1 kOhm, so that the forced run's hold on OUT takes
bout follow VSS v = v(INP, VSS) + {output_step}*u(time - {settled})
rout follow OUT 1k
.ends
