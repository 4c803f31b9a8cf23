* a starved inverter pair with one bank switch, for the device kinds
.subckt delay_unit inp inn outp outn b0 vbn vbp vdd vss
xtop upper vbp vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=0.5
xup outp inn upper vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xdown outp inn lower vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xbottom lower vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.7
xfinish upper outn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
xcell plate outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbank plate b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends delay_unit
.subckt other a b
xdecoy a vbn b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
