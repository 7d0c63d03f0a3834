* env_det: square-law envelope detector with a two-stage current-memory null

.subckt env_det outp outn det_en det_null det_set vb_det vdd vss det_out

* bias from the 10 uA unit, always on
XMB1 pbias vb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the bias diode, 10 uA
XMB2 pbias pbias bias_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT keeps pbias near 0.75 V at ss_cold
XMB2S bias_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drop as XMB8S
XMB3 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the gate bias stack
XMB4 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the gate bias stack
XMB5 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the gate bias stack
XMB6 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the gate bias stack
XRC vcas vgate vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ 0.3 V at 40 uA, pair drains near 0.3 V
XKD vgate vcas diode_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same cascode as the pair
XMD diode_drain vgate diode_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of one pair device, 40 uA
XMDS diode_source vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch drop at the same density
XCG vgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCGC vcas vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* null controls
* The sum memory opens first, the output memory 7 ns later at tt (4 to 12 ns
* over the corners), when the sum memory's own charge error has reached
* det_out, and the gate shorts last. So the output memory stores what the sum
* memory left behind, and the tone returns only after both are held.
XNIP null_n det_null vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN null_n det_null vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNDP null_slow null_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNDN null_slow null_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose
XCND null_slow vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 70 fF on the weak pull-down sets the delay
XNEP null_late_n null_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNEN null_late_n null_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNGP null_late null_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNGN null_late null_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNFP null_last null_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow on purpose
XNFN null_last null_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input coupling and gate bias
* The gate bias is never switched, so the tank sees the same load with det_en low.
XCC1 outp gate_p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, the most the tank budget allows
XCC2 outn gate_n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XRG1 vgate gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, far above 1/(wC) at 2.44 GHz
XRG2 vgate gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* gate shorts, on during the null
* The tone is differential, so the switch across the gates takes it out
* (about 200 ohm against the coupling's 4.7 kohm). The two to vgate only
* hold the common mode and are kept small, because their charge lands on vgate.
XSH1 gate_p null_last vgate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH2 gate_n null_last vgate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH3 gate_p null_last gate_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT, still 0.3 V of overdrive at ss_cold

* squaring pair and its replica
* Pair, replica and bias diode use one W=8 device, because the LVT model follows
* total width rather than finger width. The cascodes keep the drains from
* following the sum and replica nodes.
XM1 pair_drain gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gate about Cc/2, moderate inversion
XM2 pair_drain gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XKP1 sum vcas pair_drain vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries only the sum current, so small and little coupling into vcas
XKP2 sum vcas pair_drain vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 replica_drain vgate tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two pair copies, no tone
XMR2 replica_drain vgate tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XKR1 replica vcas replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XKR2 replica vcas replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMS tail det_en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ tail switch, about 10 mV at 200 uA

* quiescent removal
* The replica takes the pair's quiescent current off pair_drain and follows
* any drift of vgate and vcas, so the held trim below stays valid.
XPR1 replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ long L, small error from the Vds difference
XPR2 pair_drain replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
XNK pair_drain vb_det keep vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, more than three sigma of pair against replica
XNKS keep det_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sum memory
* While det_null is high XPM and XPS are diodes in parallel and share the
* keeper's 20 uA and the pair's offset by their widths. Held, XPM keeps its
* share, so XPS carries about 4 uA plus the tone's current.
XPM pair_drain sum_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=4.35 pd=25.74 ps=32.18 $ against XPS, leaves it about a sixth
XTSN sum det_null sum_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, so the null settles in 75 ns at ss_cold
XTSP sum null_n sum_gate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS sum_gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ held against vdd, as the source of XPM

* output mirror, gain 120 in three stages
* One stage of this gain would put the output device's gate and Miller
* capacitance on a 3 to 5 uA diode, a pole near 6 ns. Split 6, 2 and 10,
* every pole is under 1.5 ns. Devices doubled for the low-ohm load are
* copies of the single ones (B suffix), because the LVT model follows total
* width and one device of twice the width put the null 15 mV higher.
XPS sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the sum node fast
XP1 fold sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gain of 6
XN1 fold fold vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fold back to a PMOS output, gain 1
XN2 return fold vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain of 2
XN2B return fold vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3 return return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ wide enough for a 1 ns pole with XPO's gate on it
XP3B return return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XPO det_out return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=126.9 ps=148.1 $ gain of 10, wide for a low Vdsat at the top
XPOB det_out return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=126.9 ps=148.1

* output source
* Own bias diode, so the det_out swing that couples through the source gates
* never reaches vcas and the pair.
XMB7 source_bias vb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB8 source_bias source_bias source_switch vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB8S source_switch vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the drop of the source switch
XCSB source_bias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XENP enable_n det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter for the source switch
XENN enable_n det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLS level_source enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45 $ one switch for three units, at the density of XMB2S
XLSB level_source enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45
XL0 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 $ six units keep XMM on with the mirror's least standing current
XL1 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XL2 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XL3 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XL4 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XL5 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8

* output memory
* A diode on det_out during the null, then a current source that sinks
* whatever the mirror, the source and the load left over with the tone off.
XMM det_out out_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=14.58 ps=29.16 $ narrow, holds the null near 0.8 V at ss_cold
XMMB det_out out_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=14.58 ps=29.16
XTON det_out null_late out_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, as the sum memory's switch
XTOP det_out null_late_n out_gate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCO out_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF

* load
XRL det_out vss vss sky130_fd_pr__res_high_po w=2 l=10.5 $ about 1.9 kohm, so a hold that starts 1 V off settles in one track

* wire estimates
CW_gate_p gate_p vss 2f
CW_gate_n gate_n vss 2f
CW_vgate vgate vss 2f
CW_pair_drain pair_drain vss 2f
CW_tail tail vss 2f
CW_replica replica vss 2f
CW_pbias pbias vss 2f
CW_source_bias source_bias vss 2f
CW_enable_n enable_n vss 2f
CW_null_n null_n vss 2f
CW_null_slow null_slow vss 2f
CW_null_late null_late vss 2f
CW_null_late_n null_late_n vss 2f
CW_null_last null_last vss 2f
CW_sum_gate sum_gate vss 2f
CW_out_gate out_gate vss 2f
CW_sum sum vss 2f
CW_fold fold vss 2f
CW_return return vss 5f
CW_det_out det_out vss 5f

.ends env_det
