* behavioural stand-in
* once low: in passes while the latched launch is high; once high: the first rising edge
* after launch passes and the output holds high until the latched launch falls
.subckt in_stage in launch once outp outn vdd vss
cin in vss 5f
claunch launch vss 2f
conce once vss 1f

bsense high 0 v = 0.5*(1+tanh((v(in)-vdd/2)/0.1))

* launch latch, transparent while in is low
blatch 0 e i = 1p/15p*(1-v(high))*(v(launch)/vdd - v(e))
ce e 0 1p
re e 0 1g

* fired latch: set once the edge has passed with once high, cleared with the latched launch;
* with once low it cannot hold, as in the transistor cell
bfire 0 f i = 1p/15p*(v(e)*v(once)/vdd*max(v(f), u(v(p)-0.5)) - v(f))
cf f 0 1p
rf f 0 1g

* in, or the fired latch, and the latched launch; exponential edge 60 ps after in
bpass 0 p i = 1p/87p*(v(e)*max(v(high), v(f)) - v(p))
cp p 0 1p
rp p 0 1g

eoutp outp vss p 0 {vdd}
eoutn outn vdd p 0 {-vdd}
.ends in_stage
