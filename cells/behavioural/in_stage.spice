* behavioural stand-in
.subckt in_stage in launch outp outn vdd vss
cin in vss 5f
claunch launch vss 2f

bsense high 0 v = 0.5*(1+tanh((v(in)-vdd/2)/0.1))

* launch latch, transparent while in is low
blatch 0 e i = 1p/15p*(1-v(high))*(v(launch)/vdd - v(e))
ce e 0 1p
re e 0 1g

* in and the latched launch, exponential edge 60 ps after in
bpass 0 p i = 1p/87p*(v(high)*v(e) - v(p))
cp p 0 1p
rp p 0 1g

eoutp outp vss p 0 {vdd}
eoutn outn vdd p 0 {-vdd}
.ends in_stage
