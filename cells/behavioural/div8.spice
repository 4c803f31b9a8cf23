* behavioural stand-in
* four-stage johnson counter on rising clk edges, out from the last stage
.subckt div8 clk rst_n out vdd vss
.func above(x,level) {0.5*(1+tanh((x-level)/0.02))}
.func started() {0.5*(1+tanh((time-100p)/20p))}
.func high(x) {0.5*(1+tanh((x-0.5)/0.02))}
cclk clk vss 5f
crst rst_n vss 2f

* masters transparent while clk is low
bm0 vss m0 i = 1p/15p*(started()*above(v(rst_n,vss),0.5*v(vdd,vss))*((1-above(v(clk,vss),0.5*v(vdd,vss)))*(1-high(v(q3,vss)))
+ + above(v(clk,vss),0.5*v(vdd,vss))*high(v(m0,vss))) - v(m0,vss))
bm1 vss m1 i = 1p/15p*(started()*above(v(rst_n,vss),0.5*v(vdd,vss))*((1-above(v(clk,vss),0.5*v(vdd,vss)))*high(v(q0,vss))
+ + above(v(clk,vss),0.5*v(vdd,vss))*high(v(m1,vss))) - v(m1,vss))
bm2 vss m2 i = 1p/15p*(started()*above(v(rst_n,vss),0.5*v(vdd,vss))*((1-above(v(clk,vss),0.5*v(vdd,vss)))*high(v(q1,vss))
+ + above(v(clk,vss),0.5*v(vdd,vss))*high(v(m2,vss))) - v(m2,vss))
bm3 vss m3 i = 1p/15p*(started()*above(v(rst_n,vss),0.5*v(vdd,vss))*((1-above(v(clk,vss),0.5*v(vdd,vss)))*high(v(q2,vss))
+ + above(v(clk,vss),0.5*v(vdd,vss))*high(v(m3,vss))) - v(m3,vss))

* slaves transparent while clk is high
bq0 vss q0 i = 1p/30p*(started()*above(v(rst_n,vss),0.5*v(vdd,vss))*(above(v(clk,vss),0.5*v(vdd,vss))*high(v(m0,vss))
+ + (1-above(v(clk,vss),0.5*v(vdd,vss)))*high(v(q0,vss))) - v(q0,vss))
bq1 vss q1 i = 1p/30p*(started()*above(v(rst_n,vss),0.5*v(vdd,vss))*(above(v(clk,vss),0.5*v(vdd,vss))*high(v(m1,vss))
+ + (1-above(v(clk,vss),0.5*v(vdd,vss)))*high(v(q1,vss))) - v(q1,vss))
bq2 vss q2 i = 1p/30p*(started()*above(v(rst_n,vss),0.5*v(vdd,vss))*(above(v(clk,vss),0.5*v(vdd,vss))*high(v(m2,vss))
+ + (1-above(v(clk,vss),0.5*v(vdd,vss)))*high(v(q2,vss))) - v(q2,vss))
bq3 vss q3 i = 1p/30p*(started()*above(v(rst_n,vss),0.5*v(vdd,vss))*(above(v(clk,vss),0.5*v(vdd,vss))*high(v(m3,vss))
+ + (1-above(v(clk,vss),0.5*v(vdd,vss)))*high(v(q3,vss))) - v(q3,vss))
cm0 m0 vss 1p
cm1 m1 vss 1p
cm2 m2 vss 1p
cm3 m3 vss 1p
cq0 q0 vss 1p
cq1 q1 vss 1p
cq2 q2 vss 1p
cq3 q3 vss 1p
rm0 m0 vss 1g
rm1 m1 vss 1g
rm2 m2 vss 1g
rm3 m3 vss 1g
rq0 q0 vss 1g
rq1 q1 vss 1g
rq2 q2 vss 1g
rq3 q3 vss 1g

* output, 150 ps from the clk edge
bslow vss o i = 1p/190p*(high(v(q3,vss)) - v(o,vss))
co o vss 1p
ro o vss 1g
bout out vss v = v(vdd,vss)*0.5*(1+tanh((v(o,vss)-0.5)/0.04))
.ends div8
