.subckt ref_buf in out vdd vss
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ light load on the 50 ohm source
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the 50 ohm source
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 80 fF fan-out, 65 ps edge
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 80 fF fan-out, 65 ps edge
.ends ref_buf
