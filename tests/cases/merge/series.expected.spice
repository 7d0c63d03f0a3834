* series, merged from Magic's extraction by layout/merge.tcl
* 4 extracted devices into 4, 0 shorted dummies left out, 3.00 fF of wiring kept, 0.00 fF on floating nets dropped
.subckt series a b vss
x1 a a_10_0# vss sky130_fd_pr__res_high_po_0p35 l=10
x2 a_10_0# n1 vss sky130_fd_pr__res_high_po_0p35 l=10
xm1 b n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 b n1 vss sky130_fd_pr__res_high_po_0p35 l=5
cw0 a_10_0# vss 1e-15
cw1 n1 vss 2e-15
.ends series
