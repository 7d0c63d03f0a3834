* tank_bank
.subckt tank_bank outp outn b0 b1 b2 b3 b4 lo_n vdd vss

* Bit k is 2^k units per side, each a 13 fF MIM and a 3.5 um switch, copied
* with m so that the off capacitance scales exactly and the steps stay even.
* mf=m gives the copied MIMs the mismatch of 2^k separate units, since m alone
* shares one draw. The 3.5 um switch keeps each bit's Q near 45 at tt.
* The 46 kohm holds keep the off nodes at vss with little loss on the tank.

* bit 0
XC0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XC0n outn c0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XM0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XR0p a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR0n c0 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 1
XC1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2 mf=2
XC1n outn c1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2 mf=2
XM1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2
XR1p a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR1n c1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 2
XC2p outp a2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mf=4
XC2n outn c2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4 mf=4
XM2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4
XR2p a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR2n c2 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 3
XC3p outp a3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8 mf=8
XC3n outn c3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8 mf=8
XM3 a3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=8
XR3p a3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR3n c3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 4
XC4p outp a4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=16 mf=16
XC4n outn c4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=16 mf=16
XM4 a4 b4 c4 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=16
XR4p a4 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR4n c4 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* fixed part of the tank, 0.22 pF, centres tt near code 13
XCfp outp outn sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
XCfn outn outp sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3

* low-gain mode, 210 ohm at tt for a 14 dB step
XMlo outp lo_n outn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* wire estimates
cwp outp vss 8f
cwn outn vss 8f
.ends tank_bank
