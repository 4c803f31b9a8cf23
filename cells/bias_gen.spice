.subckt bias_gen en band0 band1 vbn vbp vdd vss

* starving devices of delay_unit
.param nstarve_w=16 nstarve_l=0.7 pstarve_w=68 pstarve_l=0.5

* output diodes are the starving devices scaled down by diode_scale, at the band current
* over diode_scale; the band branches carry a further sink_ratio less
.param diode_scale=16 sink_ratio=4
.param sink_w=23 sink_l=0.5 source_w=90 source_l=0.5
.param ndiode_w={1.12*nstarve_w/diode_scale} pdiode_w={pstarve_w/diode_scale}
.param band_n_w={sink_w/sink_ratio} band_p_w={source_w/sink_ratio}

* enable inverter
Xpen en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xnen en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control

* reference core
* the current is the threshold difference of a short and a long nfet over the resistor.
* the short device's threshold rises on slow silicon, which offsets the slower units.
Xcpd core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vsg for headroom at 1.71 v
Xcpm core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the diode
Xcns core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=40 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ short and narrow, threshold follows the corner
Xcnl core_p core_n core_s vss sky130_fd_pr__nfet_01v8 w=40 l=2 m=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ long, half the short one's density
Xcr core_s vss vss sky130_fd_pr__res_high_po w=0.35 l=5.8 $ narrowest, width bias cancels part of the sheet corner

* start-up
Xsps kick core_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ outruns the load above half current
Xsn1 kick en kick_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load, about 5 ua for the pair
Xsn2 kick_1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load
Xspu kick en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds kick high while off
Xspi core_n kick vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ injection into the core

* disabled state
Xopc core_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ core off
Xonc core_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ core off
Xonb band_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink off
Xopb band_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source off
Xonv vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the vbn line
Xopv vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fills the vbp line

* band legs, a band bit low switches its leg on
Xlb0 band_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ band 3 current
Xlb1 leg_b core_p vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=2 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ band 2 step
Xsb1 band_n band0 leg_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop
Xlb2 leg_c core_p vdd vdd sky130_fd_pr__pfet_01v8 w=13.4 l=2 ad=3.886 as=3.886 pd=27.38 ps=27.38 $ band 1 step
Xsb2 band_n band1 leg_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop
Xlb3 leg_d core_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ band 0 extra
Xsb3 leg_e band0 leg_d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop
Xsb4 band_n band1 leg_e vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop

* band branches
Xbnd band_n band_n vss vss sky130_fd_pr__nfet_01v8 w={band_n_w} l={sink_l} ad={band_n_w*0.29} as={band_n_w*0.29} pd={2*(band_n_w+0.29)} ps={2*(band_n_w+0.29)} $ sink density, low vdsat
Xbnm band_p band_n vss vss sky130_fd_pr__nfet_01v8 w={band_n_w} l={sink_l} ad={band_n_w*0.29} as={band_n_w*0.29} pd={2*(band_n_w+0.29)} ps={2*(band_n_w+0.29)} $ copy to the p side
Xbpd band_p band_p vdd vdd sky130_fd_pr__pfet_01v8 w={band_p_w} l={source_l} ad={band_p_w*0.29} as={band_p_w*0.29} pd={2*(band_p_w+0.29)} ps={2*(band_p_w+0.29)} $ source density, low vdsat

* output branches
Xsrc vbn band_p vdd vdd sky130_fd_pr__pfet_01v8 w={band_p_w} l={source_l} m={sink_ratio} ad={band_p_w*0.29} as={band_p_w*0.29} pd={2*(band_p_w+0.29)} ps={2*(band_p_w+0.29)} $ saturated with vbn near 1.4 v
Xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w={ndiode_w} l={nstarve_l} ad={ndiode_w*0.29} as={ndiode_w*0.29} pd={2*(ndiode_w+0.29)} ps={2*(ndiode_w+0.29)} $ scaled starving nfet
Xsnk vbp band_n vss vss sky130_fd_pr__nfet_01v8 w={band_n_w} l={sink_l} m={sink_ratio} ad={band_n_w*0.29} as={band_n_w*0.29} pd={2*(band_n_w+0.29)} ps={2*(band_n_w+0.29)} $ saturated with vbp near 0.35 v
Xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={pdiode_w} l={pstarve_l} ad={pdiode_w*0.29} as={pdiode_w*0.29} pd={2*(pdiode_w+0.29)} ps={2*(pdiode_w+0.29)} $ scaled starving pfet
cwvbn vbn vss 20f $ wire estimate
cwvbp vbp vss 20f $ wire estimate
.ends bias_gen
