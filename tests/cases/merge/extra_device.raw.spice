* pair, written in the form of a flat ext2spice extraction

.subckt pair_flat outn outp vss vdd bias inn inp
X0 outp bias a_100_200# vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.8 ps=5 w=4 l=0.15
X1 a_100_200# bias outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.5 ps=3 w=4 l=0.15
X2 outp bias a_100_200# vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.8 ps=5 w=4 l=0.15
X3 a_n100_200# bias outn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=0.6 ps=4 w=4 l=0.15
X4 outn bias a_n100_200# vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4 as=1 ps=6 w=4 l=0.15
X5 a_n100_200# bias outn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=0 ps=0 w=4 l=0.15
X6 a_100_200# vdd inp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 inp vdd a_100_200# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.58 ps=4.58 w=2 l=0.5
X8 a_n100_200# vdd inn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X9 a_n100_200# vdd inn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X10 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=8 as=0 ps=0 w=4 l=0.15
X11 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=2 l=0.5
X12 outp outn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X13 outn outp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X14 outp outn sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X15 outp outn sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X16 outp outn sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X17 bias vss vss sky130_fd_pr__res_high_po_0p35 l=10.01
X18 a_100_200# bias a_500_500# vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=4 l=0.15
C0 outp outn 1.5f
C1 outn outp 0.5f
C2 a_100_200# vss 3f
C3 a_n100_200# vss 3.5f
C4 a_100_200# a_n100_200# 0.25f
C5 bias vss 0
C6 a_300_300# outp 4f
C7 a_100_200# inp 1f $ **FLOATING
.ends
