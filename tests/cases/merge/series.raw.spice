.subckt series_flat a b vss
X0 a a_10_0# vss sky130_fd_pr__res_high_po_0p35 l=10
X1 a_10_0# a_20_0# vss sky130_fd_pr__res_high_po_0p35 l=10
X2 b a_20_0# vss sky130_fd_pr__res_high_po_0p35 l=5
X3 b a_20_0# vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 a_10_0# vss 1f
C1 a_20_0# vss 2f
.ends
