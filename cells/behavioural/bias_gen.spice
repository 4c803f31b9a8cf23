* behavioural stand-in
* vbn = 0.80 V - 50 mV * band, vbp = vdd - vbn, settling with a 5 ns time constant
.subckt bias_gen en band0 band1 vbn vbp vdd vss
.func above(x,level) {0.5*(1+tanh((x-level)/0.02))}
cen en vss 2f
cband0 band0 vss 2f
cband1 band1 vss 2f

bnset nset vss v = above(v(en,vss),0.5*v(vdd,vss))*(0.80-0.05*(above(v(band0,vss),0.5*v(vdd,vss))
+ + 2*above(v(band1,vss),0.5*v(vdd,vss))))
bpset pset vss v = v(vdd,vss) - v(nset,vss)
rn nset vbn 10k
cn vbn vss 0.5p
rp pset vbp 10k
cp vbp vss 0.5p
.ends bias_gen
