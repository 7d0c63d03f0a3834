* lna_core
.subckt lna_core inp inn outp outn vb_cg vb_cas vb_sink vdd vss

* common-gate pair
* At 1.6 mA, 40 um gives gm near 14 mS, so 2 gm is above 1/(50 ohm). The input
* is a little overmatched at tt, which lowers the CG and coil noise and keeps
* the match at ss_hot, where gm falls to 11 mS.
XMcgp csp gp inp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMcgn csn gn inn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* gm boost, 0.3 pF is ten times the CG gate capacitance
XCcp gp inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCcn gn inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate feeds, 19 kohm
XRgp vb_cg gp vss sky130_fd_pr__res_high_po w=0.35 l=20
XRgn vb_cg gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* cascodes
* They are wider than the CG devices, so their low overdrive keeps the CG drain
* high enough at 1.62 V (0.29 V across the CG device at ss_cold).
XMcasp outp gcas csp vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
XMcasn outn gcas csn vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64

* cascode gate, 10 kohm from vb_cas and 1 pF to vss
XRcas vb_cas gcas vss sky130_fd_pr__res_high_po w=0.35 l=10
XCcas gcas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sinks
* L=0.5 and an overdrive near 0.37 V keep gm at 7 mS, so the sink adds less
* noise than a short device would, and leave 0.1 V of vds above vdsat at ss_hot.
XMskp inp gsk vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMskn inn gsk vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* sink gate filter, 8 MHz
XRsk vb_sink gsk vss sky130_fd_pr__res_high_po w=0.35 l=20
XCsk gsk vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends lna_core
