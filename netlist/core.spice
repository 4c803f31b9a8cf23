* rubato core: reference buffer, divider, main and replica lines, detectors, bias
* lane lines are not here; each tap is loaded by a lane input stage as in the chip

* reference path of one detector, built like the main line's input
* the dummy unit has its bias off, so it loads the input stage without switching
.subckt ref_path ck arm rt rg vdd_in vdd_tap vdd_det vdd_lane vss
xin ck vdd_in vss rp rn vdd_in vss in_stage
xdummy rp rn dp dn vss vss vss vss vss vss vss vss vdd_in vdd_in vss delay_unit
xtap rp rn rt vdd_tap vss tap_buf
xgate rt arm rg vdd_det vss gate
xlane rt vss vss lp ln vdd_lane vss in_stage
.ends ref_path

* one detector with its two decision flops
.subckt detector ref fb ck up dn vdd_det vss
xpd ref fb up_n dn_n vdd_det vss pd
xup up_n ck up upb vdd_det vss dff
xdn dn_n ck dn dnb vdd_det vss dff
.ends detector

* launch and arm, the main line and the four detectors with their reference paths
.subckt detection ck launch_req vbn vbp cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ up5 up6 up7 up8 dn5 dn6 dn7 dn8
+ vdd_sync vdd_main_in vdd_main vdd_main_tap vdd_ref_in vdd_ref_tap vdd_det vdd_lane vss

* launch and arm, one reference cycle apart
xsl launch_req ck launch launchb vdd_sync vss dff
xsa launch ck arm armb vdd_sync vss dff
cw_launch launch vss 10f $ wire estimate
cw_arm arm vss 10f $ wire estimate

* main line: one edge after each rise of launch, held until launch falls
xmain ck launch vdd_main_in cm0 cm1 cm2 cm3 cm4 cm5 cm6 vbn vbp m0 m1 m2 m3 m4 m5 m6 m7 m8
+ vdd_main_in vdd_main vdd_main_tap vss line
xml0 m0 vdd_det vdd_lane vss tap_load
xml1 m1 vdd_det vdd_lane vss tap_load
xml2 m2 vdd_det vdd_lane vss tap_load
xml3 m3 vdd_det vdd_lane vss tap_load
xml4 m4 vdd_det vdd_lane vss tap_load
xmg5 m5 launch fb5 vdd_det vss gate
xmg6 m6 launch fb6 vdd_det vss gate
xmg7 m7 launch fb7 vdd_det vss gate
xmg8 m8 launch fb8 vdd_det vss gate
xmn5 m5 vss vss l5p l5n vdd_lane vss in_stage
xmn6 m6 vss vss l6p l6n vdd_lane vss in_stage
xmn7 m7 vss vss l7p l7n vdd_lane vss in_stage
xmn8 m8 vss vss l8p l8n vdd_lane vss in_stage

* reference paths and detectors
xr5 ck arm rt5 ref5 vdd_ref_in vdd_ref_tap vdd_det vdd_lane vss ref_path
xr6 ck arm rt6 ref6 vdd_ref_in vdd_ref_tap vdd_det vdd_lane vss ref_path
xr7 ck arm rt7 ref7 vdd_ref_in vdd_ref_tap vdd_det vdd_lane vss ref_path
xr8 ck arm rt8 ref8 vdd_ref_in vdd_ref_tap vdd_det vdd_lane vss ref_path
xd5 ref5 fb5 ck up5 dn5 vdd_det vss detector
xd6 ref6 fb6 ck up6 dn6 vdd_det vss detector
xd7 ref7 fb7 ck up7 dn7 vdd_det vss detector
xd8 ref8 fb8 ck up8 dn8 vdd_det vss detector
.ends detection

.subckt core refclk rst_n launch_req bias_en band0 band1
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cr0 cr1 cr2 cr3 cr4 cr5 cr6
+ clk_logic up5 up6 up7 up8 dn5 dn6 dn7 dn8
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ vdd_clk vdd_sync vdd_main_in vdd_main vdd_main_tap vdd_ref_in vdd_ref_tap vdd_det
+ vdd_rep_in vdd_rep vdd_rep_tap vdd_bias vdd_lane vss

* reference buffer and logic clock
xref refclk ck vdd_clk vss ref_buf
xdiv ck rst_n clk_logic vdd_clk vss div8
cw_ck ck vss 20f $ wire estimate
cw_clk_logic clk_logic vss 10f $ wire estimate

* bias
xbias bias_en band0 band1 vbn vbp vdd_bias vss bias_gen
cw_vbn vbn vss 20f $ wire estimate
cw_vbp vbp vss 20f $ wire estimate

xdetection ck launch_req vbn vbp cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ up5 up6 up7 up8 dn5 dn6 dn7 dn8
+ vdd_sync vdd_main_in vdd_main vdd_main_tap vdd_ref_in vdd_ref_tap vdd_det vdd_lane vss detection

* replica line, always running
xrep ck vdd_rep_in vss cr0 cr1 cr2 cr3 cr4 cr5 cr6 vbn vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ vdd_rep_in vdd_rep vdd_rep_tap vss line
xpl0 ph0 vdd_det vdd_lane vss tap_load
xpl1 ph1 vdd_det vdd_lane vss tap_load
xpl2 ph2 vdd_det vdd_lane vss tap_load
xpl3 ph3 vdd_det vdd_lane vss tap_load
xpl4 ph4 vdd_det vdd_lane vss tap_load
xpl5 ph5 vdd_det vdd_lane vss tap_load
xpl6 ph6 vdd_det vdd_lane vss tap_load
xpl7 ph7 vdd_det vdd_lane vss tap_load
xpl8 ph8 vdd_det vdd_lane vss tap_load

* lane input stages on the reference buffer
xlane1 ck vdd_lane vss la1p la1n vdd_lane vss in_stage
xlane2 ck vdd_lane vss la2p la2n vdd_lane vss in_stage
xlane3 ck vdd_lane vss la3p la3n vdd_lane vss in_stage
xlane4 ck vdd_lane vss la4p la4n vdd_lane vss in_stage
.ends core
