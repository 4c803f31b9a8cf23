* behavioural stand-in
.subckt dff d clk q qb vdd vss
cd d vss 3f
cclk clk vss 3f

bclk high 0 v = 0.5*(1+tanh((v(clk)-vdd/2)/0.1))
bd dhigh 0 v = 0.5*(1+tanh((v(d)-vdd/2)/0.1))

* master tracks while clk is high
bmaster 0 m i = 1p/10p*v(high)*(v(dhigh) - v(m))
cm m 0 1p
rm m 0 1g

* slave tracks while clk is low, 100 ps from the falling edge
bslave 0 s i = 1p/145p*(1-v(high))*(v(m) - v(s))
cs s 0 1p
rs s 0 1g

bq q 0 v = vdd/2*(1+tanh((v(s)-0.5)/0.05))
eqb qb vdd q 0 -1
.ends dff
