* behavioural stand-in
.subckt ref_buf in out vdd vss
.func above(x,level) {0.5*(1+tanh((x-level)/0.02))}
cin in vss 20f

* 60 ps from input to output crossing (ln 2 * tau)
bstate vss s i = 1p/87p*(above(v(in,vss),0.5*v(vdd,vss)) - v(s,vss))
cs s vss 1p
rs s vss 1g
bout out vss v = v(vdd,vss)*0.5*(1+tanh((v(s,vss)-0.5)/0.04))
.ends ref_buf
