* pair, merged from Magic's extraction by layout/merge.tcl
* 18 extracted devices into 8, 2 shorted dummies left out, 9.75 fF of wiring kept, 4.00 fF on floating nets dropped
.subckt pair inp inn outp outn bias vdd vss
xc outp outn sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=3 mult=3
xkn midn vdd inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xkp midp vdd inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.44 pd=4.58 ps=3.29 m=2 mult=2
xln outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn outn bias midn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.4 as=1 pd=2.66667 ps=6 m=3 mult=3
xmp outp bias midp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.5 as=0.8 pd=3 ps=5 m=3 mult=3
xr bias vss vss sky130_fd_pr__res_high_po_0p35 l=10.01
cw0 inp midp 1e-15
cw1 midn midp 2.5e-16
cw2 midn vss 3.5e-15
cw3 midp vss 3e-15
cw4 outn outp 2e-15
.ends pair
