* tank_bank
.subckt tank_bank outp outn b0 b1 b2 b3 b4 lo_n vdd vss

* Bit k is 2^k units per side, each a 28.7 fF MIM and a 12.8 um switch,
* copied with m so that the off capacitance scales with the weight and the
* steps stay even. mult=m gives the copied MIMs the mismatch of 2^k separate
* units, since m alone shares one draw. The kit's MIM takes its spread from
* mult and silently ignores mf. The switch keeps each bit's Q above
* 30 at ss_hot. There is no fixed capacitor: the core, coil, load, detector
* and wiring already give the tank its fixed part.
* The 46 kohm holds keep the off nodes at vss.
*
* A switch's gate kicks its nodes by 0.2 to 0.3 V at each bit change, and the
* holds alone take up to 46 ns to bring them back, so Ron and the off
* junctions drift while the search tracks det_out. The restore devices pull
* an on-bit's nodes to vss at once, and at the differential virtual ground
* they cost no Q. One LVT device of 1 um a unit and side keeps the pull
* strong at 1.62 V and cold and scales with the node, while adding little
* junction to an off node. Their gate is b through two inverters with 1 um
* channels, 0.6 to 2.5 ns late, so they still hold the nodes while the switch
* turns off and take up the charge it throws there.

* bit 0
XC0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XC0n outn c0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XM0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
XPA0 a0 bd0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC0 c0 bd0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1P0 bdn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1N0 bdn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P0 bd0 bdn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2N0 bd0 bdn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0p a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR0n c0 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 1
XC1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=2 mult=2
XC1n outn c1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=2 mult=2
XM1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 m=2
XPA1 a1 bd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XPC1 c1 bd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XD1P1 bdn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1N1 bdn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P1 bd1 bdn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2N1 bd1 bdn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1p a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR1n c1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 2
XC2p outp a2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=4 mult=4
XC2n outn c2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=4 mult=4
XM2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 m=4
XPA2 a2 bd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XPC2 c2 bd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XD1P2 bdn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1N2 bdn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P2 bd2 bdn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2N2 bd2 bdn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2p a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR2n c2 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 3
XC3p outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=8 mult=8
XC3n outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=8 mult=8
XM3 a3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 m=8
XPA3 a3 bd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XPC3 c3 bd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XD1P3 bdn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1N3 bdn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P3 bd3 bdn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2N3 bd3 bdn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3p a3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR3n c3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* bit 4
XC4p outp a4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=16 mult=16
XC4n outn c4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 m=16 mult=16
XM4 a4 b4 c4 vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 m=16
XPA4 a4 bd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPC4 c4 bd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XD1P4 bdn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1N4 bdn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P4 bd4 bdn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2N4 bd4 bdn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4p a4 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XR4n c4 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* low-gain mode, 210 ohm at tt for a 14 dB step
XMlo outp lo_n outn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends tank_bank
