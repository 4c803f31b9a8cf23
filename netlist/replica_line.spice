* main line with a code latch at every unit. an empty line holds outp low, so every latch is
* open and a new code reaches every bank before the launched edge. the idle synchroniser
* stands for the replica's load on the input stage
.subckt latched_line ck launch once b0 b1 b2 b3 b4 b5 b6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd_in vdd_unit vdd_tap vss
xin ck launch once p0 n0 vdd_in vss in_stage

* units and their code latches
xu1 p0 n0 p1 n1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 vbn vbp vdd_unit vss delay_unit
xl1 p1 n1 b0 b1 b2 b3 b4 b5 b6 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 vdd_unit vss code_latch
xu2 p1 n1 p2 n2 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 vbn vbp vdd_unit vss delay_unit
xl2 p2 n2 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 vdd_unit vss code_latch
xu3 p2 n2 p3 n3 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 vbn vbp vdd_unit vss delay_unit
xl3 p3 n3 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 vdd_unit vss code_latch
xu4 p3 n3 p4 n4 c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 vbn vbp vdd_unit vss delay_unit
xl4 p4 n4 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 vdd_unit vss code_latch
xu5 p4 n4 p5 n5 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 vbn vbp vdd_unit vss delay_unit
xl5 p5 n5 c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 vdd_unit vss code_latch
xu6 p5 n5 p6 n6 c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 vbn vbp vdd_unit vss delay_unit
xl6 p6 n6 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 vdd_unit vss code_latch
xu7 p6 n6 p7 n7 c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 vbn vbp vdd_unit vss delay_unit
xl7 p7 n7 c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 vdd_unit vss code_latch
xu8 p7 n7 p8 n8 c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 vbn vbp vdd_unit vss delay_unit
xl8 p8 n8 c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 vdd_unit vss code_latch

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

* synchroniser on its own buffer, idle
xsync_clock p0 n0 sync_clock vdd_tap vss tap_buf
xsync1 vss sync_clock sync1 sync1_bar vdd_unit vss dff
xsync2 sync1 sync_clock load load_bar vdd_unit vss dff
.ends latched_line

* replica and lane line. the register opens while load is high, which follows req two falling
* edges of tap 0 later, and each unit's latch takes the code of the unit before it just after
* its own falling edge
.subckt replica_line ck req b0 b1 b2 b3 b4 b5 b6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 load vdd_in vdd_unit vdd_tap vss
xin ck vdd_in vss p0 n0 vdd_in vss in_stage
xregister load b0 b1 b2 b3 b4 b5 b6 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 vdd_unit vss code_register

* units and their code latches
xu1 p0 n0 p1 n1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 vbn vbp vdd_unit vss delay_unit
xl1 p1 n1 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 vdd_unit vss code_latch
xu2 p1 n1 p2 n2 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 vbn vbp vdd_unit vss delay_unit
xl2 p2 n2 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 vdd_unit vss code_latch
xu3 p2 n2 p3 n3 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 vbn vbp vdd_unit vss delay_unit
xl3 p3 n3 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 vdd_unit vss code_latch
xu4 p3 n3 p4 n4 c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 vbn vbp vdd_unit vss delay_unit
xl4 p4 n4 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 vdd_unit vss code_latch
xu5 p4 n4 p5 n5 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 vbn vbp vdd_unit vss delay_unit
xl5 p5 n5 c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 vdd_unit vss code_latch
xu6 p5 n5 p6 n6 c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 vbn vbp vdd_unit vss delay_unit
xl6 p6 n6 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 vdd_unit vss code_latch
xu7 p6 n6 p7 n7 c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 vbn vbp vdd_unit vss delay_unit
xl7 p7 n7 c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 vdd_unit vss code_latch
xu8 p7 n7 p8 n8 c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 vbn vbp vdd_unit vss delay_unit
xl8 p8 n8 c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 vdd_unit vss code_latch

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

* synchroniser on its own buffer, so that tap 0 carries the same load as every tap
xsync_clock p0 n0 sync_clock vdd_tap vss tap_buf
xsync1 req sync_clock sync1 sync1_bar vdd_unit vss dff
xsync2 sync1 sync_clock load load_bar vdd_unit vss dff
.ends replica_line
