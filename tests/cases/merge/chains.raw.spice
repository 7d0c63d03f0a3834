.subckt chains_flat a b vss
X0 a_20_0# a vss sky130_fd_pr__res_high_po_0p35 l=5
X1 b a_20_0# vss sky130_fd_pr__res_high_po_0p35 l=5
X2 a a_20_40# vss sky130_fd_pr__res_high_po_0p35 l=5
X3 a_20_40# b vss sky130_fd_pr__res_high_po_0p35 l=5
C0 a_20_0# vss 1f
C1 a_20_40# vss 2f
.ends
