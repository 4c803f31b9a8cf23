* behavioural stand-in
* unit delay d0(vbn) * (1 + span * code / 127), with d0 = d_band1 at vbn = 0.75 V (band 1)
* and band_ratio times longer for every 50 mV less; vbp is only a load
.subckt delay_unit inp inn outp outn b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd vss
.param d_band1=182p vbn_band1=0.75 vbn_step=0.05 band_ratio=1.10 span=0.778
cinp inp vss 10f
cinn inn vss 10f
cvbn vbn vss 5f
cvbp vbp vss 5f

* bank code as a voltage, 1 V a step
gcode0 0 code b0 vss {1/vdd}
gcode1 0 code b1 vss {2/vdd}
gcode2 0 code b2 vss {4/vdd}
gcode3 0 code b3 vss {8/vdd}
gcode4 0 code b4 vss {16/vdd}
gcode5 0 code b5 vss {32/vdd}
gcode6 0 code b6 vss {64/vdd}
rcode code 0 1

* delay against code 0
bfactor factor 0 v = 1+span/127*v(code)

* half swings per ns; the unit stops with the bias off
bspeed speed 0 v = 0.5*(1+tanh((v(vbn)-0.4)/0.02))
+ / (2e9*d_band1*pow(band_ratio,(vbn_band1-v(vbn))/vbn_step)*v(factor))

bin d 0 v = 0.5*(1+tanh((v(inp)-v(inn))/0.01))

* The ramp runs at one unit delay per half swing from a rail to mid-scale and five times
* faster beyond 0.55, so every edge starts from a rail and the delay does not depend on
* the duty cycle or on the time since the last edge.
brise rise 0 v = tanh((1-v(u))/0.02)*(3-2*tanh((0.55-v(u))/0.01))
bfall fall 0 v = tanh(v(u)/0.02)*(3-2*tanh((v(u)-0.45)/0.01))
bramp 0 u i = 1m*v(speed)*(v(d)*v(rise) - (1-v(d))*v(fall))
cu u 0 1p
ru u 0 1g

eoutp outp vss u 0 {vdd}
eoutn outn vdd u 0 {-vdd}
.ends delay_unit
