* env_det: square-law envelope detector with a staged current-memory null and a level set

.subckt env_det outp outn det_en det_null det_set vb_det vdd vss det_out

* bias from the 10 uA unit, always on
XMB1 pbias vb_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the bias diode, 20 uA, so pbias shrugs off what couples into it
XMB2 pbias pbias bias_source vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ LVT keeps pbias near 0.75 V at ss_cold
XMB2S bias_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same drop as the source switches
XMB3 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ 10 uA into the gate bias stack
XMB4 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ 10 uA into the gate bias stack
XMB5 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ 10 uA into the gate bias stack
XMB6 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ 10 uA into the gate bias stack
XRC vcas vgate vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ 0.3 V at 40 uA, pair drains near 0.3 V
XKD vgate vcas diode_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same cascode as the pair
XMD diode_drain vgate diode_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ copy of one pair device, 40 uA
XMDS diode_source vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch drop at the same density
XCG vgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vgate against gate kicks
XCGC vcas vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ RF ground for the cascodes

* null timing
* det_null falling opens the sum memory at once, the fold memory about 9 ns
* later and the output memory and the sense reset about 20 ns later. The tone
* comes back only after all of them are held, so each memory stores what the
* one before it left behind.
XNIP null_n det_null vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ null inverter
XNIN null_n det_null vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ null inverter
XFDR fold_slow det_null vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kohm, an RC delay spreads less over the corners than a weak inverter
XCFD fold_slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 134 fF, fold memory opens about 9 ns after det_null, once the sum node has settled
XFDP fold_slow null_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays only the fall: the fold memory tracks from the start of the null
XFEP fold_track_n fold_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge for the fold switches
XFEN fold_track_n fold_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sharp edge for the fold switches
XFGP fold_track fold_track_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold switch drive
XFGN fold_track fold_track_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fold switch drive
XNDR null_slow det_null vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kohm, as the fold delay
XCND null_slow vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, output memory opens about 20 ns after det_null
XNDP null_slow null_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays only the fall: the output memory tracks from the start of the null
XNEP null_late_n null_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge for the output switches
XNEN null_late_n null_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sharp edge for the output switches
XNGP null_late null_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch drive
XNGN null_late null_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output switch drive
XNFP null_last null_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow on purpose, the input opens last
XNFN null_last null_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow on purpose, the input opens last
XCNL null_last vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ softens the input switches' edge
XRSP sense_reset null_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sense reset opens with the output memory
XRSN sense_reset null_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sense reset opens with the output memory
XSDP step_n null_last vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ step inverter
XSDN step_n null_last vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ step inverter
XSEP step step_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the step capacitor at vdd in the null
XSEN step step_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ramps it down over about 5 ns to spare det_out
XSEH step input_open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the step firmly at 0 once it has run down
XOFP input_open null_last vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, rises after the step has run down
XOFN input_open null_last vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ falls at once when a null starts
XCOF input_open vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF on the weak pull-up

* input
* The switches sit on the tank side, at vdd, where they have full drive at
* 1.62 V. Off during the null, they leave the gates no tone to leak, and
* det_en never touches them, so the tank sees the same load on and off.
XSP1 outp null_last tap_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on outside the null, about 0.5 kohm at ss_cold
XSP2 outn null_last tap_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on outside the null, about 0.5 kohm at ss_cold
XCC1 tap_p gate_p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, the most the tank budget allows
XCC2 tap_n gate_n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, the most the tank budget allows
XRG1 vgate gate_p vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm, restores the gates' common mode within about 0.8 ns after a code change
XRG2 vgate gate_n vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm, restores the gates' common mode within about 0.8 ns after a code change
XSH1 gate_p null_last vgate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pins the gate to vgate in the null
XSH2 gate_n null_last vgate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pins the gate to vgate in the null

* knob
* A conducting knob shunts each gate through 103 fF, which divides the tone by
* up to 4 (level by up to 16 at ss_cold). The device sits across the two knob
* nodes, so it carries the tone from one side to the other and pumps no
* charge onto the gates as v_set moves. The nodes are reset to vss in every
* null, so v_set has full drive at 1.62 V.
XCA1 gate_p knob_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 103 fF, AC only, so no null moves with it
XCA2 gate_n knob_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 103 fF, AC only, so no null moves with it
XKN knob_p v_set knob_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ across the two knob nodes, about 0.3 kohm a side on
XKL1 knob_p det_null vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resets the knob node in every null
XKL2 knob_n det_null vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resets the knob node in every null
XCV v_set vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF holds the setting between det_set windows
XVL v_set enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ knob off with det_en low, long for little leakage
XVPS preset_source enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ preset on with det_en only
XVP preset pbias preset_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the replica
XVD preset preset vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ knob copy twice as wide at 10 uA: v_set starts where the knob turns on
XVS v_set det_null preset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ preset switch, long for little leakage

* replica gates
* Each replica gate copies a pair gate's surroundings without the tone: the
* coupling capacitor, a switch at the tank side, the gate pin and the knob.
* The kicks of the knob's gate, the pins and the switches then reach pair and
* replica alike and cancel at pair_drain, where a kick of 1 mV on the pair
* alone would move det_out by a few hundred mV.
XSR1 vdd null_last replica_tap_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XSP1
XSR2 vdd null_last replica_tap_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XSP2
XCR1 replica_tap_p replica_p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ copy of XCC1
XCR2 replica_tap_n replica_n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ copy of XCC2
XRR1 vgate replica_p vss sky130_fd_pr__res_high_po w=0.69 l=20 $ copy of XRG1
XRR2 vgate replica_n vss sky130_fd_pr__res_high_po w=0.69 l=20 $ copy of XRG2
XHR1 replica_p null_last vgate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XSH1
XHR2 replica_n null_last vgate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XSH2
XCK1 replica_p replica_knob_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ copy of XCA1
XCK2 replica_n replica_knob_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ copy of XCA2
XKR3 replica_knob_p v_set replica_knob_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XKN
XKR4 replica_knob_p det_null vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XKL1
XKR5 replica_knob_n det_null vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XKL2

* squaring pair and its replica
* Pair, replica and bias diode use one W=8 device, because the LVT model follows
* total width rather than finger width. The cascodes keep the drains from
* following the sum and replica nodes.
XM1 pair_drain gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.32 as=2.48 pd=8.58 ps=17.16 $ gate about Cc/2, moderate inversion
XM2 pair_drain gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.32 as=2.48 pd=8.58 ps=17.16 $ gate about Cc/2, moderate inversion
XKP1 sum vcas pair_drain vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ carries only the sum current, so small
XKP2 sum vcas pair_drain vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ carries only the sum current, so small
XMR1 replica_drain replica_p tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.32 as=2.48 pd=8.58 ps=17.16 $ two pair copies, no tone
XMR2 replica_drain replica_n tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.32 as=2.48 pd=8.58 ps=17.16 $ two pair copies, no tone
XKR1 replica vcas replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.16 pd=12.87 ps=8.58 $ replica cascode
XKR2 replica vcas replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.16 pd=12.87 ps=8.58 $ replica cascode
XMS tail det_en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.16 ps=31.74 $ tail switch, about 10 mV at 250 uA

* quiescent removal
XPR1 replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ long L, small error from the Vds difference
XPR2 pair_drain replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ takes the pair's quiescent current off pair_drain
XNK pair_drain vb_det keep vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, more than three sigma of pair against replica
XNKS keep det_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper switch

* sum memory
* While det_null is high XPM and XPS are diodes in parallel and share the
* keeper's 20 uA and the pair's offset by their widths. Held, XPM keeps its
* share, so XPS carries about 4 uA plus the tone's current.
XPM pair_drain sum_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ against XPS, leaves it about an eighth
XTSN sum det_null sum_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts where the sum node sits low
XTSP sum null_n sum_gate vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest PMOS, whose release charge dominates
XTSD sum_gate null_n sum_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.3277 as=0.3277 pd=3.42 ps=3.42 $ dummy, takes back most of XTSN's charge, so the tone-off level stays within a few mV of the null
XCS sum_gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ held against vdd, as the source of XPM

* output mirror
* Gain 6 into the fold, 12 into the return diode and 10 into det_out. The fold
* memory holds three quarters of the fold's standing current, so det_out
* carries only a share of it while the signal passes at full gain.
XPS sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the sum node fast
XP1 fold sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=6 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ gain of 6
XN1 fold fold vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ fold diode, a quarter of the fold current
XFM fold fold_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=3 ad=0.435 as=0.435 pd=3.87 ps=3.87 $ fold memory, three times XN1
XTFN fold fold_track fold_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold switch
XTFP fold fold_track_n fold_gate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold switch
XDFN fold_gate fold_track_n fold_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.3625 as=0.3625 pd=3.66 ps=3.66 $ half-size dummy, takes back XTFN's charge
XCF fold_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF
XN2 return fold vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ gain of 12, so the return diode carries enough for a fast pole
XP3 return return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ return diode
XP3B return vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ off, keeps XP3's surroundings: XP3 alone gives the output its gain of 10
XPO det_out return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=10 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ gain of 5, wide for a low Vdsat at the top
XPOB det_out return vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=10 ad=17.4 as=17.4 pd=122.9 ps=122.9 $ copy of XPO

* output source
* Own bias diode, so the det_out swing that couples through the source gates
* never reaches vcas and the pair.
XMB7 source_bias vb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from the bias unit
XMB8 source_bias source_bias source_switch vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source bias diode
XMB8S source_switch vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the drop of the source switch
XCSB source_bias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ RF ground for the source gates
XENP enable_n det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter for the source switches
XENN enable_n det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ own inverter for the source switches
XLS level_source enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ one switch for six units
XL0 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=3.867 pd=20.58 ps=27.44 $ six units keep XMM on with the least standing current
XL1 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=3.867 pd=20.58 ps=27.44 $ level source unit
XL2 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=3.867 pd=20.58 ps=27.44 $ level source unit
XL3 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=3.867 pd=20.58 ps=27.44 $ level source unit
XL4 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=3.867 pd=20.58 ps=27.44 $ level source unit
XL5 det_out source_bias level_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=3.867 pd=20.58 ps=27.44 $ level source unit

* output memory
* A diode on det_out during the null, then a current source that sinks
* whatever the mirror, the source and the load left over with the tone off.
XMM det_out out_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the null at 0.77 to 0.87 V
XMMB det_out out_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of XMM
XTON det_out null_late out_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch
XTOP det_out null_late_n out_gate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch
XCO out_gate vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF

* load
XRL det_out vss vss sky130_fd_pr__res_high_po w=2 l=5.25 $ about 0.95 kohm with the output at a gain of 10, so det_out settles in about 1 ns with a hold on it

* sensing
* The sense node is reset to sense_ref in the null and floats after it. The
* step capacitor then swings from vdd to 0, so the node comes back to
* sense_ref when det_out stands T = vdd x 21.6/103.3 fF above its null.
XCSN sense det_out sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 103 fF, top plate on the floating node
XCT sense step sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21.6 fF, T = 0.209 vdd
XCSP sense vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ halves the node's swing, so a hold's pull on det_out never takes it below vss
XSR sense sense_reset sense_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sense reset
XRFS ref_source enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference on with det_en only
XRFP sense_ref pbias ref_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XRFD sense_ref sense_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 0.45 to 0.6 V, low enough for the reset switch and the OTA tail at 1.62 V
XCRF sense_ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds sense_ref through the reset

* OTA enable
* The OTA runs while det_set is high, from about 2 ns after it rises, because
* hold 2 opens on the same clock edge, and not before the input has opened
* and the step has run down.
XSTP set_n det_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ det_set inverter
XSTN set_n det_set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ det_set inverter
XSSP set_slow set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, delays the start
XSSN set_slow set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls at once
XNA1 ota_on_n det_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XNA2 ota_on_n set_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XNA3 ota_on_n input_open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XNB1 ota_on_n det_set nand_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3, det_set nearest the output so it stops at once
XNB2 nand_a set_slow nand_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XNB3 nand_b input_open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XOI1 ota_on ota_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter
XOI2 ota_on ota_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter

* OTA
* Symmetric, so v_set can reach vdd - 0.2 V at 1.62 V. The source resistors
* set gm near 30 uS, for a phase margin of about 60 degrees where the knob is
* steepest, while the 7.5 uA tail still slews v_set by 0.5 V in 20 ns.
XOE ota_switch ota_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch
XOBN ota_bias vb_det ota_bias_switch vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own 10 uA: the tail's switching kicked pbias, and with it vcas and the pair, for 10 ns
XOBS ota_bias_switch det_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on with det_en only
XOBP ota_bias ota_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ tail bias diode
XCOB ota_bias vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds the tail bias through the switching
XOT ota_tail ota_bias ota_switch vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 7.5 uA tail, wide for room at ss_cold
XODA ota_tail ota_sa vss sky130_fd_pr__res_high_po w=0.35 l=8 $ 7.6 kohm source resistor
XODB ota_tail ota_sb vss sky130_fd_pr__res_high_po w=0.35 l=8 $ 7.6 kohm source resistor
XOA ota_a sense ota_sa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sense input
XOB ota_b sense_ref ota_sb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reference input
XOM1 ota_a ota_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink side diode
XOM2 v_set ota_a ota_k vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks from v_set
XOK ota_k v_set vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ floor: cuts the sink as v_set falls to the knob's turn-on
XOM3 ota_b ota_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ source side diode
XOM4 ota_c ota_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ turns the source side up
XOP1 ota_c ota_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ source side PMOS diode
XOP2 v_set ota_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ sources into v_set
XOC1 ota_c ota_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off state: no subthreshold current into v_set
XOC2 ota_a ota_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off state: no subthreshold current out of v_set
XOC3 ota_b ota_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off state: mirror held off


.ends env_det
