* behavioural stand-in
* unit delay d0(vbn) * (1 + 0.8 * code / 127), d0 = 190 ps at vbn = 0.75 V (band 1),
* 1.13 times longer for every 50 mV less vbn; vbp is only a load
.subckt delay_unit inp inn outp outn b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd vss
.func above(x,level) {0.5*(1+tanh((x-level)/0.02))}
.param d_band1=190p vbn_band1=0.75 vbn_step=0.05 band_ratio=1.13 span=0.8
cinp inp vss 10f
cinn inn vss 10f
cvbn vbn vss 5f
cvbp vbp vss 5f

* bank code, bits read at vdd/2
bcode code vss v = above(v(b0,vss),0.5*v(vdd,vss)) + 2*above(v(b1,vss),0.5*v(vdd,vss))
+ + 4*above(v(b2,vss),0.5*v(vdd,vss)) + 8*above(v(b3,vss),0.5*v(vdd,vss))
+ + 16*above(v(b4,vss),0.5*v(vdd,vss)) + 32*above(v(b5,vss),0.5*v(vdd,vss))
+ + 64*above(v(b6,vss),0.5*v(vdd,vss))

* edges per ns; the unit stops when the bias is off
bspeed speed vss v = above(v(vbn,vss),0.4) / (d_band1*1e9
+ * pow(band_ratio,(vbn_band1-v(vbn,vss))/vbn_step) * (1+span*v(code,vss)/127))

* input decision
bin d vss v = 0.5*(1+tanh((v(inp,vss)-v(inn,vss))/0.03))

* The ramp takes exactly one unit delay from a rail to mid-scale, then runs ten times
* faster to the other rail, so an edge always starts from a rail and the delay does not
* depend on the duty cycle or on the time since the last edge.
bramp vss u i = 0.5m*v(speed,vss)*tanh((v(d,vss)-v(u,vss))/0.01)
+ * (1+9*0.5*(1+tanh((v(d,vss)-0.5)*(v(u,vss)-0.5-0.04*(v(d,vss)-0.5))/0.002)))
cu u vss 1p
ru u vss 1g

boutp outp vss v = v(vdd,vss)*0.5*(1+tanh((v(u,vss)-0.5)/0.04))
boutn outn vss v = v(vdd,vss)*0.5*(1-tanh((v(u,vss)-0.5)/0.04))
.ends delay_unit
