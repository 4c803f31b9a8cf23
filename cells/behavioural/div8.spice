* behavioural stand-in
* four-stage johnson counter on rising clk edges, out from the last stage
.subckt div8 clk rst_n out vdd vss
cclk clk vss 5f
crst rst_n vss 2f

bclk high 0 v = 0.5*(1+tanh((v(clk)-vdd/2)/0.1))
brun run 0 v = 0.5*(1+tanh((v(rst_n)-vdd/2)/0.1))

* Masters track while clk is low, each toward its input decided at mid-scale. A stage that only
* followed its input kept a level near mid-scale going round the ring, and the output then
* crossed at whatever time that level set.
bm0 0 m0 i = 1p/15p*(v(run)*(1-v(high))*(0.5*(1-tanh((v(q3)-0.5)/0.05)) - v(m0)) - (1-v(run))*v(m0))
bm1 0 m1 i = 1p/15p*(v(run)*(1-v(high))*(0.5*(1+tanh((v(q0)-0.5)/0.05)) - v(m1)) - (1-v(run))*v(m1))
bm2 0 m2 i = 1p/15p*(v(run)*(1-v(high))*(0.5*(1+tanh((v(q1)-0.5)/0.05)) - v(m2)) - (1-v(run))*v(m2))
bm3 0 m3 i = 1p/15p*(v(run)*(1-v(high))*(0.5*(1+tanh((v(q2)-0.5)/0.05)) - v(m3)) - (1-v(run))*v(m3))

* slaves track while clk is high
bq0 0 q0 i = 1p/30p*(v(run)*v(high)*(v(m0) - v(q0)) - (1-v(run))*v(q0))
bq1 0 q1 i = 1p/30p*(v(run)*v(high)*(v(m1) - v(q1)) - (1-v(run))*v(q1))
bq2 0 q2 i = 1p/30p*(v(run)*v(high)*(v(m2) - v(q2)) - (1-v(run))*v(q2))
bq3 0 q3 i = 1p/30p*(v(run)*v(high)*(v(m3) - v(q3)) - (1-v(run))*v(q3))
cm0 m0 0 1p
cm1 m1 0 1p
cm2 m2 0 1p
cm3 m3 0 1p
cq0 q0 0 1p
cq1 q1 0 1p
cq2 q2 0 1p
cq3 q3 0 1p
rm0 m0 0 1g
rm1 m1 0 1g
rm2 m2 0 1g
rm3 m3 0 1g
rq0 q0 0 1g
rq1 q1 0 1g
rq2 q2 0 1g
rq3 q3 0 1g

* output, 150 ps from the clk edge
bdelay 0 o i = 1p/190p*(v(q3) - v(o))
co o 0 1p
ro o 0 1g
bout out 0 v = vdd/2*(1+tanh((v(o)-0.5)/0.05))
.ends div8
