* behavioural stand-in
.subckt pd ref fb up_n dn_n vdd vss
.func above(x,level) {0.5*(1+tanh((x-level)/0.02))}
cref ref vss 4f
cfb fb vss 4f

* first-edge decision, each side blocked once the other has passed mid-scale,
* both cleared only while ref and fb are low
bup vss u i = 1p/20p*((1-(1-above(v(ref,vss),0.5*v(vdd,vss)))*(1-above(v(fb,vss),0.5*v(vdd,vss))))
+ * (1-(1-above(v(fb,vss),0.5*v(vdd,vss))*(1-above(v(dn,vss),0.5)))*(1-above(v(u,vss),0.5))) - v(u,vss))
cu u vss 1p
ru u vss 1g
bdn vss dn i = 1p/20p*((1-(1-above(v(ref,vss),0.5*v(vdd,vss)))*(1-above(v(fb,vss),0.5*v(vdd,vss))))
+ * (1-(1-above(v(ref,vss),0.5*v(vdd,vss))*(1-above(v(u,vss),0.5)))*(1-above(v(dn,vss),0.5))) - v(dn,vss))
cdn dn vss 1p
rdn dn vss 1g

* outputs, 80 ps in all
bupslow vss us i = 1p/95p*(above(v(u,vss),0.5) - v(us,vss))
cus us vss 1p
rus us vss 1g
bdnslow vss ds i = 1p/95p*(above(v(dn,vss),0.5) - v(ds,vss))
cds ds vss 1p
rds ds vss 1g
bupn up_n vss v = v(vdd,vss)*0.5*(1-tanh((v(us,vss)-0.5)/0.04))
bdnn dn_n vss v = v(vdd,vss)*0.5*(1-tanh((v(ds,vss)-0.5)/0.04))
.ends pd
