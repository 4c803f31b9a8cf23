* behavioural stand-in
.subckt pd ref fb up_n dn_n vdd vss
cref ref vss 4f
cfb fb vss 4f

bref rhigh 0 v = 0.5*(1+tanh((v(ref)-vdd/2)/0.1))
bfb fhigh 0 v = 0.5*(1+tanh((v(fb)-vdd/2)/0.1))
bclear clear 0 v = (1-v(rhigh))*(1-v(fhigh))

* first-edge decision: each side is blocked and pulled back once the other passes
* mid-scale, which resolves near-coincident edges; both clear only with ref and fb low
bup 0 u i = 1p/20p*((1-v(clear))*v(fhigh)*(1-v(u))*0.5*(1-tanh((v(dn)-0.5)/0.05))
+ - (v(clear) + 0.5*(1+tanh((v(dn)-0.5)/0.05)))*v(u))
cu u 0 1p
ru u 0 1g
bdn 0 dn i = 1p/20p*((1-v(clear))*v(rhigh)*(1-v(dn))*0.5*(1-tanh((v(u)-0.5)/0.05))
+ - (v(clear) + 0.5*(1+tanh((v(u)-0.5)/0.05)))*v(dn))
cdn dn 0 1p
rdn dn 0 1g

* outputs, 80 ps in all
bupdelay 0 us i = 1p/95p*(v(u) - v(us))
cus us 0 1p
rus us 0 1g
bdndelay 0 ds i = 1p/95p*(v(dn) - v(ds))
cds ds 0 1p
rds ds 0 1g
bupn up_n 0 v = vdd/2*(1-tanh((v(us)-0.5)/0.05))
bdnn dn_n 0 v = vdd/2*(1-tanh((v(ds)-0.5)/0.05))
.ends pd
