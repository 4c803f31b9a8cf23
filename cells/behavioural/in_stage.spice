* behavioural stand-in
.subckt in_stage in launch outp outn vdd vss
.func above(x,level) {0.5*(1+tanh((x-level)/0.02))}
.func started() {0.5*(1+tanh((time-100p)/20p))}
cin in vss 5f
claunch launch vss 2f

* launch latch, transparent while in is low
benable vss e i = 1p/15p*(started()*((1-above(v(in,vss),0.5*v(vdd,vss)))*above(v(launch,vss),0.5*v(vdd,vss))
+ + above(v(in,vss),0.5*v(vdd,vss))*above(v(e,vss),0.5)) - v(e,vss))
ce e vss 1p
re e vss 1g

* in and latched launch, 60 ps
bpass vss p i = 1p/87p*(above(v(in,vss),0.5*v(vdd,vss))*above(v(e,vss),0.5) - v(p,vss))
cp p vss 1p
rp p vss 1g

boutp outp vss v = v(vdd,vss)*0.5*(1+tanh((v(p,vss)-0.5)/0.04))
boutn outn vss v = v(vdd,vss)*0.5*(1-tanh((v(p,vss)-0.5)/0.04))
.ends in_stage
