* behavioural stand-in
.subckt tap_buf inp inn out vdd vss
cinp inp vss 4f
cinn inn vss 4f

* 80 ps from the differential crossing
bstate vss s i = 1p/115p*(0.5*(1+tanh((v(inp,vss)-v(inn,vss))/0.03)) - v(s,vss))
cs s vss 1p
rs s vss 1g
bout out vss v = v(vdd,vss)*0.5*(1+tanh((v(s,vss)-0.5)/0.04))
.ends tap_buf
