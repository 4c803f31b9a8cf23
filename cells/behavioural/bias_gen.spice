* behavioural stand-in
* vbn = 0.80 V - 50 mV * band and vbp = vdd - vbn, settling with a 5 ns time constant
.subckt bias_gen en band0 band1 vbn vbp vdd vss
.param filter_resistance=10k
cen en vss 2f
cband0 band0 vss 2f
cband1 band1 vss 2f

bn nset 0 v = 0.5*(1+tanh((v(en)-vdd/2)/0.1))*(0.80 - 0.05*0.5*(1+tanh((v(band0)-vdd/2)/0.1))
+ - 0.1*0.5*(1+tanh((v(band1)-vdd/2)/0.1)))
ep pset vss vdd nset 1
rn nset vbn {filter_resistance}
cn vbn vss 0.5p
rp pset vbp {filter_resistance}
cp vbp vss 0.5p
.ends bias_gen
