* hold_cmp: dual MIM hold, swap switches, StrongARM comparator and SR latch

.subckt hold_cmp det_out smp1 smp2 swap cmp_clk vdd vss cmp_out

* switch controls
* smp1 falls and smp2 rises on the same clock edge. The hold 2 switch must not
* turn on before the hold 1 switch is off, or the charge it draws from det_out
* is sampled onto hold 1, so each switch waits for the other control through
* two slow inverters.
XIsmp1P smp1_n smp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIsmp1N smp1_n smp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIsmp2P smp2_n smp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIsmp2N smp2_n smp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIswapP swap_n swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIswapN swap_n swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJsmp1P smp1_delay smp1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow on purpose
XJsmp1N smp1_delay smp1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsmp1P smp1_late_n smp1_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKsmp1N smp1_late_n smp1_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJsmp2P smp2_delay smp2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow on purpose
XJsmp2N smp2_delay smp2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsmp2P smp2_late_n smp2_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKsmp2N smp2_late_n smp2_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gate1 is low while smp1 is high and smp2 has been low for a while
XNgate1P1 gate1 smp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNgate1P2 gate1 smp2_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNgate1N1 gate1 smp1 gate1_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNgate1N2 gate1_stack smp2_late_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBgate1P gate1_n gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBgate1N gate1_n gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCgate1P gate1_late gate1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCgate1N gate1_late gate1_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gate2 is low while smp2 is high and smp1 has been low for a while
XNgate2P1 gate2 smp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNgate2P2 gate2 smp1_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNgate2N1 gate2 smp2 gate2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNgate2N2 gate2_stack smp1_late_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBgate2P gate2_n gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBgate2N gate2_n gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCgate2P gate2_late gate2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCgate2N gate2_late gate2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sampling switches and holds
* Transmission gates, because the nulled det_out spans about 0.6 to 1.5 V and
* neither device alone conducts over all of it at ss_cold. Each half-size
* dummy on the hold side turns on just after its switch turns off, so the
* NMOS dummy takes the inverter after gate_n and not gate, which rises first.
XS1N det_out gate1_n hold1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1P det_out gate1 hold1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD1N hold1 gate1_late hold1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1P hold1 gate1_n hold1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2N det_out gate2_n hold2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2P det_out gate2 hold2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2N hold2 gate2_late hold2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2P hold2 gate2_n hold2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH1 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.50 pF
XCH2 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* swap switches, swap low puts hold 2 on the positive input
XW1N hold2 swap_n in_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide enough that kickback drops little across it
XW1P hold2 swap in_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW2N hold1 swap_n in_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW2P hold1 swap in_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW3N hold1 swap in_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW3P hold1 swap_n in_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW4N hold2 swap in_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW4P hold2 swap_n in_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XWD1N in_p swap in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWD1P in_p swap_n in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWD2N in_n swap in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWD2P in_n swap_n in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWD3N in_p swap_n in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWD3P in_p swap in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWD4N in_n swap_n in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWD4P in_n swap in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* StrongARM, evaluates while cmp_clk is high
* With cmp_clk low the tail is off and every internal node is held at vdd,
* so no current flows between decisions.
XT tail cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak tail: low input overdrive, high gain before the latch
XIN1 x1 in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 12 um2; LVT because det_out reaches 0.68 V at ss_cold
XIN2 x2 in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XLN1 out_p out_n x1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 um2, short L keeps its share of the offset low
XLN2 out_n out_p x2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLP1 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2
XLP2 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP1 out_p cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 out_n cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRX1 x1 cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRX2 x2 cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers and SR latch
* The buffers give both StrongARM outputs the same load whatever the latch holds.
* out_p falls when in_p is the larger, which sets cmp_out.
XOBP1 set out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOBN1 set out_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOBP2 reset out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOBN2 reset out_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQP1 latch_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP2 cmp_out cmp_out_n latch_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN1 cmp_out reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQN2 cmp_out cmp_out_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQBP1 latch_stack_n set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBP2 cmp_out_n cmp_out latch_stack_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBN1 cmp_out_n set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQBN2 cmp_out_n cmp_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
CW_hold1 hold1 vss 2f
CW_hold2 hold2 vss 2f
CW_in_p in_p vss 2f
CW_in_n in_n vss 2f
CW_x1 x1 vss 2f
CW_x2 x2 vss 2f
CW_out_p out_p vss 2f
CW_out_n out_n vss 2f
CW_gate1 gate1 vss 2f
CW_gate2 gate2 vss 2f
CW_gate1_n gate1_n vss 2f
CW_gate2_n gate2_n vss 2f
CW_gate1_late gate1_late vss 2f
CW_gate2_late gate2_late vss 2f
CW_swap_n swap_n vss 2f
CW_cmp_out_n cmp_out_n vss 2f
CW_det_out det_out vss 5f

.ends hold_cmp
