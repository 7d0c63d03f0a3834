* pair
.subckt pair inp inn outp outn bias vdd vss

* cascoded halves
XMp outp bias midp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=2.32 pd=12.87 ps=17.16
XMn outn bias midn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=2.32 pd=12.87 ps=17.16
XKp midp vdd inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XKn midn vdd inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* cross-coupled load
XLp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC outp outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3

* bias hold
XR bias vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends pair
