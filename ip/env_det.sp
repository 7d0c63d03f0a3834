* env_det: current-mode square-law envelope detector

.subckt env_det outp outn det_en vb_det vdd vss det_out

* bias from the 10 uA unit, always on
XMB1 pbias vb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the bias diode, 10 uA
XMB2 pbias pbias bias_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT keeps pbias near 0.75 V at ss_cold
XMB2S bias_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the drop of the level switch
XMB3 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the gate bias stack
XMB4 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the gate bias stack
XMB5 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the gate bias stack
XRC vcas vgate vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 0.3 V at 30 uA, pair drains near 0.3 V
XKD vgate vcas diode_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same cascode as the pair
XMD diode_drain vgate diode_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of one pair device, 30 uA
XMDS diode_source vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch drop at the same density
XCG vgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCGC vcas vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input coupling and gate bias
* The gate bias is never switched, so the tank sees the same load with det_en low.
XCC1 outp gate_p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, the most the tank budget allows
XCC2 outn gate_n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XRG1 vgate gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, far above 1/(wC) at 2.44 GHz
XRG2 vgate gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* squaring pair and its replica
* Pair, replica and bias diode use one W=8 device, because the LVT model follows
* total width rather than finger width. The cascodes hold every drain near 0.3 V.
XM1 pair_drain gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gate about Cc/2, moderate inversion
XM2 pair_drain gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XKP1 sum vcas pair_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ L=0.5 so sum and replica swings barely move the drains
XKP2 sum vcas pair_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMR1 replica_drain vgate tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two pair copies, no tone
XMR2 replica_drain vgate tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XKR1 replica vcas replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XKR2 replica vcas replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMS tail det_en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ tail switch, 6 mV at 120 uA

* quiescent removal
XPR1 replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ long L, small error from the Vds difference
XPR2 sum replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
* A 2 uA keeper holds the sum diode in conduction with the tone off.
XNK sum vb_det keep vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/8 of the unit by length
XNKS keep det_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirror
XPS sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the sum node fast
XPO det_out sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ current gain of about 20

* output level
* Eight 10 uA units lift det_out to about 1.07 V at ss_cold, where the PMOS hold
* switches keep 0.3 V of overdrive. Near vdd the units and the mirror output run
* out of headroom together, so the level compresses instead of clipping.
XENP enable_n det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter for the level switch
XENN enable_n det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLS level_source enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ switch at the density of XMB2S
XL0 det_out pbias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of XMB2
XL1 det_out pbias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 det_out pbias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 det_out pbias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4 det_out pbias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL5 det_out pbias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL6 det_out pbias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL7 det_out pbias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL det_out vss vss sky130_fd_pr__res_high_po w=1 l=16 $ about 5.4 kohm: 1% settling with the hold in 11 to 18 ns

* wire estimates
CW_gate_p gate_p vss 2f
CW_gate_n gate_n vss 2f
CW_vgate vgate vss 2f
CW_pair_drain pair_drain vss 2f
CW_replica replica vss 2f
CW_tail tail vss 2f
CW_pbias pbias vss 2f
CW_enable_n enable_n vss 2f
CW_sum sum vss 5f
CW_det_out det_out vss 5f

.ends env_det
