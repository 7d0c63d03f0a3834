* chains
.subckt chains a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po w=0.35 l=5
XR2 n1 b vss sky130_fd_pr__res_high_po w=0.35 l=5
XR3 a n2 vss sky130_fd_pr__res_high_po w=0.35 l=5
XR4 n2 b vss sky130_fd_pr__res_high_po w=0.35 l=5
.ends chains
