.subckt tap_buf inp inn out vdd vss

* input inverters, small and long for the slow starved edge
Xpa a inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trip near mid-supply
Xna a inp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small to limit crowbar
Xpb b inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the inp side
Xnb b inn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of the inp side

* cross-coupled restore
* it makes a and b switch together at the input crossing, so the delay follows
* the differential edge rather than the faster of the two inputs
Xpka a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, input inverters must win
Xnka a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, input inverters must win
Xpkb b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, input inverters must win
Xnkb b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, input inverters must win

* output
Xpo out a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ gate and in_stage load, 35 ps edge
Xno out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate and in_stage load, 35 ps edge
Xpd dummy b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ dummy, equal load on b
Xnd dummy b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, equal load on b
cwout out vss 5f $ wire estimate
.ends tap_buf
