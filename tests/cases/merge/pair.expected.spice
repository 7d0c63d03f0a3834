* pair, merged from Magic's extraction by layout/merge.tcl
* 18 extracted devices into 8, 2 shorted dummies left out, 9.75 fF of wiring kept, 4.00 fF on floating nets dropped
.subckt pair inp inn outp outn bias vdd vss
xc outp outn sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=3 mult=3
xkn midn vdd inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xkp midp vdd inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=0.88 pd=9.16 ps=6.58
xln outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn outn bias midn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.2 as=3 pd=8 ps=18
xmp outp bias midp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.5 as=2.4 pd=9 ps=15
xr bias vss vss sky130_fd_pr__res_high_po_0p35 l=10.01
cw0 inp midp 1e-15
cw1 midn midp 2.5e-16
cw2 midn vss 3.5e-15
cw3 midp vss 3e-15
cw4 outn outp 2e-15
.ends pair
