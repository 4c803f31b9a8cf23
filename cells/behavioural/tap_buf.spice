* behavioural stand-in
.subckt tap_buf inp inn out vdd vss
cinp inp vss 4f
cinn inn vss 4f

* exponential edge, 80 ps from the differential crossing (ln 2 * tau)
bstate 0 s i = 1p/115p*(0.5*(1+tanh((v(inp)-v(inn))/0.1)) - v(s))
cs s 0 1p
rs s 0 1g
eout out vss s 0 {vdd}
.ends tap_buf
