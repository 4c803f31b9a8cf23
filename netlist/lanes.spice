* lane line as the lanes bench times it, with a lane input stage on tap 8 only
* the input stages of taps 0 to 7 are left out to save 1,280 kit instances in four lanes. They
* load only their own tap buffers, and with them tap 8 moved by 0.004 ps.
.subckt lane_line ck b0 b1 b2 b3 b4 b5 b6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd_in vdd_unit vdd_tap vdd_lane vss
xline ck vdd_in vss b0 b1 b2 b3 b4 b5 b6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd_in vdd_unit vdd_tap vss line
xs8 t8 vss vss s8p s8n vdd_lane vss in_stage
.ends lane_line

* four lane lines on one clock, one broadcast code and one bias
.subckt lanes ck b0 b1 b2 b3 b4 b5 b6 vbn vbp
+ l0t0 l0t1 l0t2 l0t3 l0t4 l0t5 l0t6 l0t7 l0t8
+ l1t0 l1t1 l1t2 l1t3 l1t4 l1t5 l1t6 l1t7 l1t8
+ l2t0 l2t1 l2t2 l2t3 l2t4 l2t5 l2t6 l2t7 l2t8
+ l3t0 l3t1 l3t2 l3t3 l3t4 l3t5 l3t6 l3t7 l3t8
+ vdd_in vdd_unit vdd_tap vdd_lane vss
xlane0 ck b0 b1 b2 b3 b4 b5 b6 vbn vbp l0t0 l0t1 l0t2 l0t3 l0t4 l0t5 l0t6 l0t7 l0t8 vdd_in vdd_unit vdd_tap vdd_lane vss lane_line
xlane1 ck b0 b1 b2 b3 b4 b5 b6 vbn vbp l1t0 l1t1 l1t2 l1t3 l1t4 l1t5 l1t6 l1t7 l1t8 vdd_in vdd_unit vdd_tap vdd_lane vss lane_line
xlane2 ck b0 b1 b2 b3 b4 b5 b6 vbn vbp l2t0 l2t1 l2t2 l2t3 l2t4 l2t5 l2t6 l2t7 l2t8 vdd_in vdd_unit vdd_tap vdd_lane vss lane_line
xlane3 ck b0 b1 b2 b3 b4 b5 b6 vbn vbp l3t0 l3t1 l3t2 l3t3 l3t4 l3t5 l3t6 l3t7 l3t8 vdd_in vdd_unit vdd_tap vdd_lane vss lane_line
.ends lanes
