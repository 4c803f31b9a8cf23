.subckt gate in en out vdd vss

* input seen low
Xin_bar inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arming only, off the timed path
Xin_bar_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arming only, off the timed path

* arm latch, set by en and a low input, cleared by en low
Xarm_en ab en ax vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arming settles in half a period
Xarm_set ax inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arming settles in half a period
Xarm_hold ax armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arming settles in half a period
Xarm_clear ab en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arming settles in half a period
Xarm_open ay inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arming settles in half a period
Xarm_keep ab armed ay vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arming settles in half a period
Xarm armed ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gates
Xarm_p armed ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates

* fire latch, the timed path is in to fire_bar to out
Xfire_in fire_n in fx vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ timed edge, matched length
Xfire_armed fx armed fz vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ timed stack, matched length
Xfire_hold fire_n out fz vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds out after the edge
Xfire_en fz en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ timed stack, matched length
Xfire_clear fire_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets while en is low
Xfire_open fy in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched length
Xfire_open_armed fy armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched length
Xfire_keep fire_n out fy vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched length

* output to the detector input
Xout out fire_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timed edge, matched length
Xout_p out fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into the detector
cwout out vss 2f $ wire estimate
.ends gate
