* behavioural stand-in
.subckt gate in en out vdd vss
cin in vss 3f
cen en vss 2f

bsense high 0 v = 0.5*(1+tanh((v(in)-vdd/2)/0.1))

* armed while en is high and in is low, cleared by en low
barm 0 a i = 1p/15p*(v(en)/vdd*(1-v(high))*(1-v(a)) - (1-v(en)/vdd)*v(a))
ca a 0 1p
ra a 0 1g

* set by the first rising edge after arming, 60 ps, held until en falls
bhold 0 o i = 1p/87p*(v(en)/vdd*v(high)*v(a)*(1-v(o)) - (1-v(en)/vdd)*v(o))
co o 0 1p
ro o 0 1g

eout out vss o 0 {vdd}
.ends gate
