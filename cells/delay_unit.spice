.subckt delay_unit inp inn outp outn b0 b1 b2 b3 b4 b5 b6 vbn vbp vdd vss

* starved inverter driving outp
xstarve_up_p upper_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=0.5 ad=19.72 as=19.72 pd=136.6 ps=136.6 $ 34 um2 for mismatch; longer pfets have a 1 v threshold
xswitch_up_p outp inn upper_p vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ twice the nfet, so rise and fall match
xswitch_down_p outp inn lower_p vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ wide enough that the starving device sets the edge
xstarve_down_p lower_p vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 12 um2 for mismatch
xfinish_up_p upper_p outn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pulls outp to its rail once outn is low, so a running line starts its edges near where a still one does
xfinish_down_p lower_p outn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the pfet; behind the switch, so it never fights the next edge

* starved inverter driving outn
xstarve_up_n upper_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=0.5 ad=19.72 as=19.72 pd=136.6 ps=136.6 $ 34 um2 for mismatch; longer pfets have a 1 v threshold
xswitch_up_n outn inp upper_n vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ twice the nfet, so rise and fall match
xswitch_down_n outn inp lower_n vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ wide enough that the starving device sets the edge
xstarve_down_n lower_n vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 12 um2 for mismatch
xfinish_up_n upper_n outp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xfinish_up_p, for outn
xfinish_down_n lower_n outp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xfinish_down_p, for outn

* inverted bits 0 to 3
xinvert_down0 b0_bar b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvert_up0 b0_bar b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xinvert_down1 b1_bar b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvert_up1 b1_bar b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xinvert_down2 b2_bar b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvert_up2 b2_bar b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xinvert_down3 b3_bar b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xinvert_up3 b3_bar b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static

* bank on outp
* every bank device is a multiple of one switch (and one equaliser or its matching load),
* so each bit loses the same fraction of its cells to switch resistance and junctions
* and the code stays binary at every corner
* bits 0 to 3 divide one cell by n + 1 (n = 16, 7, 3, 1)
xseries0_p middle0_p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xground0_p middle0_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
xswitch0_p middle0_p b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17 $ one switch per unit of n + 1
xmatch0_p middle0_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=17 mult=17 $ off, stands for the equaliser load of bits 4 to 6
xseries1_p middle1_p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xground1_p middle1_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=7 mult=7
xswitch1_p middle1_p b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one switch per unit of n + 1
xmatch1_p middle1_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8 $ off, stands for the equaliser load of bits 4 to 6
xseries2_p middle2_p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xground2_p middle2_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
xswitch2_p middle2_p b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one switch per unit of n + 1
xmatch2_p middle2_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4 $ off, stands for the equaliser load of bits 4 to 6
xseries3_p middle3_p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xground3_p middle3_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xswitch3_p middle3_p b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one switch per unit of n + 1
xmatch3_p middle3_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2 $ off, stands for the equaliser load of bits 4 to 6
* bits 4 to 6 switch 1, 2 and 4 cells. the pfet shorts a released cell, so its free plate
* follows the output and never swings below ground
xcell4_p plate4_p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch4_p plate4_p b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per cell
xequalise4_p plate4_p b4 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles in about 5 ns
xcell5_p plate5_p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xswitch5_p plate5_p b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one switch per cell
xequalise5_p plate5_p b5 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ minimum, settles in about 5 ns
xcell6_p plate6_p outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
xswitch6_p plate6_p b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one switch per cell
xequalise6_p plate6_p b6 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ minimum, settles in about 5 ns
cw_outp outp vss 3f $ wire estimate

* bank on outn
* one ground cell of each divider returns to the inverted bit instead of vss. its rising edge
* puts back the charge of a middle node released while outn is high. the outp dividers have
* no such cells, and the main line changes codes while outp is high, so a released outp middle
* node is pushed below ground on the next falling edge (bench bank)
xseries0_n middle0_n outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xground0_n middle0_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=15 mult=15
xrestore0_n middle0_n b0_bar sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch0_n middle0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17 $ one switch per unit of n + 1
xmatch0_n middle0_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=17 mult=17 $ off, stands for the equaliser load of bits 4 to 6
xseries1_n middle1_n outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xground1_n middle1_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6 mult=6
xrestore1_n middle1_n b1_bar sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch1_n middle1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ one switch per unit of n + 1
xmatch1_n middle1_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=8 mult=8 $ off, stands for the equaliser load of bits 4 to 6
xseries2_n middle2_n outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xground2_n middle2_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xrestore2_n middle2_n b2_bar sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch2_n middle2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one switch per unit of n + 1
xmatch2_n middle2_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=4 mult=4 $ off, stands for the equaliser load of bits 4 to 6
xseries3_n middle3_n outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xrestore3_n middle3_n b3_bar sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch3_n middle3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one switch per unit of n + 1
xmatch3_n middle3_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=2 mult=2 $ off, stands for the equaliser load of bits 4 to 6
xcell4_n plate4_n outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch4_n plate4_n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch per cell
xequalise4_n plate4_n b4 outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles in about 5 ns
xcell5_n plate5_n outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xswitch5_n plate5_n b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ one switch per cell
xequalise5_n plate5_n b5 outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ minimum, settles in about 5 ns
xcell6_n plate6_n outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
xswitch6_n plate6_n b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ one switch per cell
xequalise6_n plate6_n b6 outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ minimum, settles in about 5 ns
cw_outn outn vss 3f $ wire estimate
.ends delay_unit
