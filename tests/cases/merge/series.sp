* series
.subckt series a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XR2 n1 b vss sky130_fd_pr__res_high_po w=0.35 l=5
XM1 b n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends series
