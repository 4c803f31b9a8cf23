* behavioural stand-in
* open while follow is high, or for about 70 ps after ck rises above ckb
.subckt code_latch ck ckb follow d0 d1 d2 d3 d4 d5 d6 b0 b1 b2 b3 b4 b5 b6 vdd vss
cck ck vss 1.5f
cckb ckb vss 1.5f
cfollow follow vss 1f

bhigh high 0 v = 0.5*(1+tanh((v(ck)-v(ckb))/0.1))
blate 0 late i = 1p/100p*(v(high) - v(late))
clate late 0 1p
rlate late 0 1g
bopen open 0 v = max(v(follow)/vdd, v(high)*0.5*(1-tanh((v(late)-0.5)/0.05)))

* each bit tracks its input while open, 10 ps
cd0 d0 vss 1f
bs0 0 s0 i = 1p/10p*v(open)*(v(d0)/vdd - v(s0))
cs0 s0 0 1p
rs0 s0 0 1g
eb0 b0 vss s0 0 {vdd}
cd1 d1 vss 1f
bs1 0 s1 i = 1p/10p*v(open)*(v(d1)/vdd - v(s1))
cs1 s1 0 1p
rs1 s1 0 1g
eb1 b1 vss s1 0 {vdd}
cd2 d2 vss 1f
bs2 0 s2 i = 1p/10p*v(open)*(v(d2)/vdd - v(s2))
cs2 s2 0 1p
rs2 s2 0 1g
eb2 b2 vss s2 0 {vdd}
cd3 d3 vss 1f
bs3 0 s3 i = 1p/10p*v(open)*(v(d3)/vdd - v(s3))
cs3 s3 0 1p
rs3 s3 0 1g
eb3 b3 vss s3 0 {vdd}
cd4 d4 vss 1f
bs4 0 s4 i = 1p/10p*v(open)*(v(d4)/vdd - v(s4))
cs4 s4 0 1p
rs4 s4 0 1g
eb4 b4 vss s4 0 {vdd}
cd5 d5 vss 1f
bs5 0 s5 i = 1p/10p*v(open)*(v(d5)/vdd - v(s5))
cs5 s5 0 1p
rs5 s5 0 1g
eb5 b5 vss s5 0 {vdd}
cd6 d6 vss 1f
bs6 0 s6 i = 1p/10p*v(open)*(v(d6)/vdd - v(s6))
cs6 s6 0 1p
rs6 s6 0 1g
eb6 b6 vss s6 0 {vdd}
.ends code_latch
