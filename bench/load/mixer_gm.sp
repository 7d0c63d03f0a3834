* mixer_gm
.subckt mixer_gm outp outn vdd_mix vss

* coupling from the tank
XCcp outp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcn outn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate bias, a tenth-size diode at 50 uA
XRb vdd_mix gb vss sky130_fd_pr__res_high_po w=1 l=68
XMb gb gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRgp gb gp vss sky130_fd_pr__res_high_po w=0.35 l=20
XRgn gb gn vss sky130_fd_pr__res_high_po w=0.35 l=20

* transconductor pair, about 0.5 mA a side
XMgp dp gp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMgn dn gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* folding node, the switching pair seen as a PMOS diode to vdd_mix
XMfp dp dp vdd_mix vdd_mix sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMfn dn dn vdd_mix vdd_mix sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* wire estimates
cwgp gp vss 5f
cwgn gn vss 5f
cwdp dp vss 5f
cwdn dn vss 5f
.ends mixer_gm
