* delay line: input stage, eight units, a tap buffer on every tap
.subckt line ck launch once b0 b1 b2 b3 b4 b5 b6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd_in vdd_unit vdd_tap vss
xin ck launch once p0 n0 vdd_in vss in_stage

* units
xu1 p0 n0 p1 n1 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit
xu2 p1 n1 p2 n2 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit
xu3 p2 n2 p3 n3 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit
xu4 p3 n3 p4 n4 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit
xu5 p4 n4 p5 n5 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit
xu6 p5 n5 p6 n6 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit
xu7 p6 n6 p7 n7 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit
xu8 p7 n7 p8 n8 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit

* a dummy unit and tap buffer after unit 8, so that unit 8 drives the load of units 1 to 7
xu9 p8 n8 p9 n9 b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd_unit vss delay_unit
xt9 p9 n9 t9 vdd_tap vss tap_buf

* tap buffers
xt0 p0 n0 t0 vdd_tap vss tap_buf
xt1 p1 n1 t1 vdd_tap vss tap_buf
xt2 p2 n2 t2 vdd_tap vss tap_buf
xt3 p3 n3 t3 vdd_tap vss tap_buf
xt4 p4 n4 t4 vdd_tap vss tap_buf
xt5 p5 n5 t5 vdd_tap vss tap_buf
xt6 p6 n6 t6 vdd_tap vss tap_buf
xt7 p7 n7 t7 vdd_tap vss tap_buf
xt8 p8 n8 t8 vdd_tap vss tap_buf
.ends line

* what a tap feeds besides its detector: one gate input and one lane input stage
* the gate is held off where the tap drives no detector
.subckt tap_load t vdd_det vdd_lane vss
xgate t vss gout vdd_det vss gate
xlane t vss vss lp ln vdd_lane vss in_stage
.ends tap_load
