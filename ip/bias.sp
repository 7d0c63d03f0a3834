* bias
.subckt bias iref vdd vss vb_cg vb_cas vb_sink vb_det

* reference, 20 uA sunk from iref
* The resistor between the cascode gate and the mirror gate sets the mirror
* device's drain near 0.3 V, which leaves room for every cascoded output.
XRn iref nbn vss sky130_fd_pr__res_high_po w=0.35 l=15.5
XMn0c nbn iref nc0 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMn0 nc0 nbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* PMOS master
* LVT devices leave 0.5 V on the plain NMOS output that feeds them at ss_cold.
* A pfet_01v8 master needs about 1.3 V there, which pushes that output into
* triode and starves the core.
XMn1 pcg nbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRp pbp pcg vss sky130_fd_pr__res_high_po w=0.35 l=10.2
XMp0c pbp pcg pc0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMp0 pc0 pbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CG gate, a 1/16 replica of a CG device over 4.4 kohm
* 90 uA into 2.5 um is the core's current density, so the pins sit near the
* replica's 0.44 V drop.
XMp1 vb_cg pbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=9 ad=10.44 as=10.44 pd=74.61 ps=74.61
XMcgr vb_cg vb_cg ncgr vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRcgr ncgr vss vss sky130_fd_pr__res_high_po w=1 l=12.8
XCcg vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sink gate, 60 uA into a 1/24 replica of a sink
* The replica sits under an LVT device gated by vb_cg, so its drain is at the
* pin voltage as in the core and the mirror ratio holds.
XMp2c vb_sink pcg np2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMp2 np2 pbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMskc vb_sink vb_cg nskr vss sky130_fd_pr__nfet_01v8_lvt w=1.67 l=0.15 nf=1 ad=0.4843 as=0.4843 pd=3.92 ps=3.92
XMskr nskr vb_sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCsk vb_sink vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* detector unit, 10 uA into W=2 L=1
XMp3c vb_det pcg np3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp3 np3 pbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XMdet vb_det vb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCdet vb_det vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* cascode gate, 20 mV below vdd
XRcas vdd vb_cas vss sky130_fd_pr__res_high_po w=1 l=2
XMn2c vb_cas iref nc2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMn2 nc2 nbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XCcas vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bias
