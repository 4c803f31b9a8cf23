* behavioural stand-in
.subckt dff d clk q qb vdd vss
.func above(x,level) {0.5*(1+tanh((x-level)/0.02))}
.func started() {0.5*(1+tanh((time-100p)/20p))}
cd d vss 3f
cclk clk vss 3f

* master transparent while clk is high
bmaster vss m i = 1p/10p*(started()*(above(v(clk,vss),0.5*v(vdd,vss))*above(v(d,vss),0.5*v(vdd,vss))
+ + (1-above(v(clk,vss),0.5*v(vdd,vss)))*above(v(m,vss),0.5)) - v(m,vss))
cm m vss 1p
rm m vss 1g

* slave transparent while clk is low, 100 ps from the falling edge
bslave vss s i = 1p/145p*(started()*((1-above(v(clk,vss),0.5*v(vdd,vss)))*above(v(m,vss),0.5)
+ + above(v(clk,vss),0.5*v(vdd,vss))*above(v(s,vss),0.5)) - v(s,vss))
cs s vss 1p
rs s vss 1g

bq q vss v = v(vdd,vss)*0.5*(1+tanh((v(s,vss)-0.5)/0.04))
bqb qb vss v = v(vdd,vss)*0.5*(1-tanh((v(s,vss)-0.5)/0.04))
.ends dff
