* behavioural stand-in
.subckt gate in en out vdd vss
.func above(x,level) {0.5*(1+tanh((x-level)/0.02))}
.func started() {0.5*(1+tanh((time-100p)/20p))}
cin in vss 3f
cen en vss 2f

* armed once in is seen low with en high
barm vss a i = 1p/15p*(started()*above(v(en,vss),0.5*v(vdd,vss))
+ * (1-above(v(in,vss),0.5*v(vdd,vss))*(1-above(v(a,vss),0.5))) - v(a,vss))
ca a vss 1p
ra a vss 1g

* first rising edge after arming, held until en falls, 60 ps
bhold vss o i = 1p/87p*(started()*above(v(en,vss),0.5*v(vdd,vss))
+ * (1-(1-above(v(in,vss),0.5*v(vdd,vss))*above(v(a,vss),0.5))*(1-above(v(o,vss),0.5))) - v(o,vss))
co o vss 1p
ro o vss 1g

bout out vss v = v(vdd,vss)*0.5*(1+tanh((v(o,vss)-0.5)/0.04))
.ends gate
