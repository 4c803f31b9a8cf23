.subckt bias_gen en band0 band1 vbn vbp vdd vss

* starving devices of delay_unit
.param nstarve_w=20 nstarve_l=0.6 pstarve_w=68 pstarve_l=0.5

* output diodes are the starving devices scaled down by diode_scale, so a unit carries diode_scale
* times the diode current; the band branches carry a further sink_ratio less. diode_scale is 4.45
* rather than 4 because on the stiff filtered bias the units lose the speed that their own edges'
* kicks on a bare gate line gave them (about 8 % at tt)
.param diode_scale=4.45 sink_ratio=4
.param sink_w=46 sink_l=0.5 source_w=180 source_l=0.5
.param ndiode_w={nstarve_w/diode_scale} pdiode_w={pstarve_w/diode_scale}

* band legs in units of the core pfet width, band 3 the base leg alone
* bands 3, 1 and 0 are about 1.29 and 1.14 apart in current. band 2 has a leg of its own, 1.11
* above band 3 rather than midway, because at ff, 1.71 v, 125 c with low passives the span is near
* its smallest, and only about 1.06 to 1.13 times band 3's current leaves four codes at each end
.param leg_base=2.5708 leg_b=0.3599 leg_c=0.7702 leg_d=0.1083 leg_f=0.2773
.param band_n_w={sink_w/sink_ratio} band_p_w={source_w/sink_ratio}

* enable inverter
Xpen en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xnen en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control

* reference core
* the current is the threshold difference of a short and a long nfet over the resistor and a
* triode nfet in series. the short device's threshold rises on slow silicon. the triode share
* rises on slow silicon and when hot, and it dilutes the resistor, whose corner moves with the
* bank's capacitors and would otherwise add to their spread.
Xcpd core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vsg for headroom at 1.71 v
Xcpm core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the diode
Xcns core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=20 mult=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ short and narrow, threshold follows the corner
Xcnl core_p core_n core_s vss sky130_fd_pr__nfet_01v8 w=40 l=1 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ long, a quarter of the short one's density sets the temperature coefficient
Xcr core_s core_m vss sky130_fd_pr__res_high_po w=0.35 l=8 $ narrowest, width bias cancels part of the sheet corner
Xcmr core_m vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, about half the core resistance at tt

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

* band legs
* band 1 on band1 low, band 0 on both bits low, band 2 on band0 low and band1 high
* band 0 keeps two legs: one leg of their total width gives another current per micron in the kit's models
Xlb0 band_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w={40*leg_base} l=2 ad={11.6*leg_base} as={11.6*leg_base} pd={80*leg_base+0.58} ps={80*leg_base+0.58} $ band 3 current
Xlb1 leg_b core_p vdd vdd sky130_fd_pr__pfet_01v8 w={40*leg_b} l=2 ad={11.6*leg_b} as={11.6*leg_b} pd={80*leg_b+0.58} ps={80*leg_b+0.58} $ band 0 step
Xsb1 leg_e band0 leg_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop
Xlb2 leg_c core_p vdd vdd sky130_fd_pr__pfet_01v8 w={40*leg_c} l=2 ad={11.6*leg_c} as={11.6*leg_c} pd={80*leg_c+0.58} ps={80*leg_c+0.58} $ band 1 step
Xsb2 band_n band1 leg_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop
Xlb3 leg_d core_p vdd vdd sky130_fd_pr__pfet_01v8 w={40*leg_d} l=2 ad={11.6*leg_d} as={11.6*leg_d} pd={80*leg_d+0.58} ps={80*leg_d+0.58} $ band 0 step
Xsb3 leg_e band0 leg_d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop
Xsb4 band_n band1 leg_e vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop
Xlb4 leg_f core_p vdd vdd sky130_fd_pr__pfet_01v8 w={40*leg_f} l=2 ad={11.6*leg_f} as={11.6*leg_f} pd={80*leg_f+0.58} ps={80*leg_f+0.58} $ band 2 step
Xsb5 leg_g band0 leg_f vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop
Xsb6 band_n band1 leg_g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 2 ua with its source near 0.7 v

* band branches
Xbnd band_n band_n vss vss sky130_fd_pr__nfet_01v8 w={band_n_w} l={sink_l} ad={band_n_w*0.29} as={band_n_w*0.29} pd={2*(band_n_w+0.29)} ps={2*(band_n_w+0.29)} $ sink density, low vdsat
Xbnm band_p band_n vss vss sky130_fd_pr__nfet_01v8 w={band_n_w} l={sink_l} ad={band_n_w*0.29} as={band_n_w*0.29} pd={2*(band_n_w+0.29)} ps={2*(band_n_w+0.29)} $ copy to the p side
Xbpd band_p band_p vdd vdd sky130_fd_pr__pfet_01v8 w={band_p_w} l={source_l} ad={band_p_w*0.29} as={band_p_w*0.29} pd={2*(band_p_w+0.29)} ps={2*(band_p_w+0.29)} $ source density, low vdsat

* output branches
Xsrc set_n band_p vdd vdd sky130_fd_pr__pfet_01v8 w={band_p_w} l={source_l} m={sink_ratio} mult={sink_ratio} ad={band_p_w*0.29} as={band_p_w*0.29} pd={2*(band_p_w+0.29)} ps={2*(band_p_w+0.29)} $ saturated with vbn near 1 v
Xdn set_n set_n vss vss sky130_fd_pr__nfet_01v8 w={ndiode_w} l={nstarve_l} ad={ndiode_w*0.29} as={ndiode_w*0.29} pd={2*(ndiode_w+0.29)} ps={2*(ndiode_w+0.29)} $ scaled starving nfet
Xsnk set_p band_n vss vss sky130_fd_pr__nfet_01v8 w={band_n_w} l={sink_l} m={sink_ratio} mult={sink_ratio} ad={band_n_w*0.29} as={band_n_w*0.29} pd={2*(band_n_w+0.29)} ps={2*(band_n_w+0.29)} $ saturated with vbp near 0.5 v
Xdp set_p set_p vdd vdd sky130_fd_pr__pfet_01v8 w={pdiode_w} l={pstarve_l} ad={pdiode_w*0.29} as={pdiode_w*0.29} pd={2*(pdiode_w+0.29)} ps={2*(pdiode_w+0.29)} $ scaled starving pfet

* output filters
* Each line's edges couple charge into vbn and vbp through the starving devices' gate-drain
* capacitance. On the lines' gates alone a running replica moved the idle main line by 54 ps at
* tt, so the filters carry capacitors of their own, about five times the lines' gates, and the
* resistors are a tenth of the bare-gate design to keep the corner near 300 khz.
Xfn set_n vbn vss sky130_fd_pr__res_high_po w=0.35 l=9.7 $ about 10 kohm, linear so that no operating point solves with volts across it
Xfp set_p vbp vss sky130_fd_pr__res_high_po w=0.35 l=4.8 $ about 5 kohm
Xdcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=40 mult=40 $ about 50 pf, mim so that the value does not follow the bias
Xdcp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=80 mult=80 $ about 100 pf to vdd, so vbp follows the supply

* bypass while the bias settles
Xbn_n set_n hold vbn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the boosted current into 60 pf
Xbn_p set_n hold_b vbn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to the nfet; at 24 um the operating point solved wrongly
Xbp_n set_p hold vbp vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the boosted current into 125 pf
Xbp_p set_p hold_b vbp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to the nfet
cwvbn vbn vss 20f $ wire estimate
cwvbp vbp vss 20f $ wire estimate

* boost and bypass timing
* fast is high while en is low, for about 700 ns after en rises and for about 250 ns after
* either band bit changes; each event is compared with its own rc-delayed copy.
* hold follows fast and stays high about 300 ns longer.
Xren en en_late vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ about 370 kohm
Xcen en_late vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=3 mult=3 $ about 3 pf, the core starts and vbp slews 1.25 v
Xsp0 early en_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xsn0 early en_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xchange0 band0 change0 vdd vss bias_gen_change
Xchange1 band1 change1 vdd vss bias_gen_change
Xnr_p1 nor_1 early vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xnr_p2 nor_2 change0 nor_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xnr_p3 fast_b change1 nor_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xnr_n1 fast_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xnr_n2 fast_b change0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xnr_n3 fast_b change1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xfi_p fast fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xfi_n fast fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* boost copies
* While fast is high, eight copies of each output pair and of the band_p pair join the lines, so
* the decaps settle at nine times the diodes' speed. The copies are switched at their gates,
* which carry no current, so they hold the mirror ratio; a drain switch would kick band_p by
* its gate-drain charge on release.
.param boost=8
Xbs_src set_n gsrc vdd vdd sky130_fd_pr__pfet_01v8 w={band_p_w} l={source_l} m={sink_ratio*boost} mult={sink_ratio*boost} ad={band_p_w*0.29} as={band_p_w*0.29} pd={2*(band_p_w+0.29)} ps={2*(band_p_w+0.29)} $ source copies
Xbs_tn band_p fast gsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch
Xbs_tp band_p fast_b gsrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate switch
Xbs_off gsrc fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off
Xbd_dn set_n gdn vss vss sky130_fd_pr__nfet_01v8 w={ndiode_w} l={nstarve_l} m={boost} mult={boost} ad={ndiode_w*0.29} as={ndiode_w*0.29} pd={2*(ndiode_w+0.29)} ps={2*(ndiode_w+0.29)} $ nfet diode copies
Xbd_tn set_n fast gdn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch
Xbd_tp set_n fast_b gdn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate switch
Xbd_off gdn fast_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off
Xbk_snk set_p gsnk vss vss sky130_fd_pr__nfet_01v8 w={band_n_w} l={sink_l} m={sink_ratio*boost} mult={sink_ratio*boost} ad={band_n_w*0.29} as={band_n_w*0.29} pd={2*(band_n_w+0.29)} ps={2*(band_n_w+0.29)} $ sink copies
Xbk_tn band_n fast gsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch
Xbk_tp band_n fast_b gsnk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate switch
Xbk_off gsnk fast_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off
Xbp_dp set_p gdp vdd vdd sky130_fd_pr__pfet_01v8 w={pdiode_w} l={pstarve_l} m={boost} mult={boost} ad={pdiode_w*0.29} as={pdiode_w*0.29} pd={2*(pdiode_w+0.29)} ps={2*(pdiode_w+0.29)} $ pfet diode copies
Xbp_tn set_p fast gdp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch
Xbp_tp set_p fast_b gdp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate switch
Xbp_off gdp fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off

* band_p boost
* the source copies' gates come up from vdd onto band_p, which its own diode alone would
* recover in about 100 ns, so the band_p pair is boosted with them
Xbb_pd band_p gsrc vdd vdd sky130_fd_pr__pfet_01v8 w={band_p_w} l={source_l} m={boost} mult={boost} ad={band_p_w*0.29} as={band_p_w*0.29} pd={2*(band_p_w+0.29)} ps={2*(band_p_w+0.29)} $ band_p diode copies
Xbb_nm band_p gsnk vss vss sky130_fd_pr__nfet_01v8 w={band_n_w} l={sink_l} m={boost} mult={boost} ad={band_n_w*0.29} as={band_n_w*0.29} pd={2*(band_n_w+0.29)} ps={2*(band_n_w+0.29)} $ band_n to band_p copies

* hold
* fast charges fast_late at once and the resistor drains it, so the bypass stays on after the
* boost while the diodes take up the charge that the copies release. The resistor returns to
* fast rather than vss, so it draws nothing while en is low.
Xhc fast_late fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xrh fast_late fast vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ about 370 kohm
Xch fast_late vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf
Xho_p1 hold_1 fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xho_p2 hold_b fast_late hold_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xho_n1 hold_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xho_n2 hold_b fast_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhi_p hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xhi_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends bias_gen

* high for about 300 ns after bit changes, from an exclusive or of the bit and its rc-delayed copy
.subckt bias_gen_change bit change vdd vss
Xr bit late vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ about 370 kohm
Xc late vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf
Xlp late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xln late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xqp late_q late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xqn late_q late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbp bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xbn bit_b bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xt0n bit late_b change vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes bit while late is low
Xt0p bit late_q change vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes bit while late is low
Xt1n bit_b late_q change vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the inverse while late is high
Xt1p bit_b late_b change vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the inverse while late is high
.ends bias_gen_change
