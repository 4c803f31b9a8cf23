* behavioural stand-in
.subckt ref_buf in out vdd vss
cin in vss 20f

* 60 ps to the output crossing (ln 2 * tau)
bstate 0 s i = 1p/87p*(0.5*(1+tanh((v(in)-vdd/2)/0.1)) - v(s))
cs s 0 1p
rs s 0 1g
bout out 0 v = vdd/2*(1+tanh((v(s)-0.5)/0.05))
.ends ref_buf
