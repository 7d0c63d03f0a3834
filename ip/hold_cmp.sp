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

* comparator input controls
* When swap toggles, the inputs first leave the holds, are shorted together
* and only then join the other holds. Made before broken, the switches met
* both holds for a moment, and each input carried the other hold's level
* onto its new hold. Shorted, each input carries half of the previous
* difference instead of all of it.
* order: swap delayed twice, stable while both delays agree
* The first delay keeps the inputs on their holds until the comparator reset
* after an evaluation has returned the pair's charge (about 2 ns at ss_cold,
* drawn). The second sets the short's length. Drawn, the old 2 + 4 stages of
* l=1 closed the crossed switches 11.3 ns after swap at ss_cold.
XOrder1aP order1_n swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=0.5, order1 about 1.4 ns after swap at ss_cold
XOrder1aN order1_n swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOrder1bP order1 order1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOrder1bN order1 order1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOrder2aP order_middle_n order1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two stages of l=0.5 in place of four of l=1, short about 1.5 ns at ss_cold
XOrder2aN order_middle_n order1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOrder2bP order2 order_middle_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOrder2bN order2 order_middle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOrder2cP order2_n order2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast, so that both edges of swap wait two slow stages
XOrder2cN order2_n order2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XStableP1 stable_up order1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStableP2 stable_up order2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStableP3 stable order1_n stable_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStableP4 stable order2 stable_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStableN1 stable order1 stable_down1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStableN2 stable_down1 order2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStableN3 stable order1_n stable_down2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStableN4 stable_down2 order2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* connect after the short has opened, short after the switches have opened
XRequestP1 request_n stable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRequestN1 request_n stable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRequestBufferP request request_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRequestBufferN request request_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRequestDelay1P request_delay_n request vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=0.5, still two gate delays of break before make at ff_cold
XRequestDelay1N request_delay_n request vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRequestDelay2P request_delay request_delay_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRequestDelay2N request_delay request_delay_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XConnectP1 connect_n request vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XConnectP2 connect_n request_delay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XConnectN1 connect_n request connect_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XConnectN2 connect_stack request_delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XConnectBufferP connect connect_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XConnectBufferN connect connect_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDirectP1 direct_n connect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDirectP2 direct_n order2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDirectN1 direct_n connect direct_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDirectN2 direct_stack order2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The buffers to the switch gate lines are two columns each (four times the
* old width), because the drawn lines reach both edges and carry about
* 80 fF. The short's own drivers are doubled as well, since a slow short
* left the inputs 3 mV apart at ss_cold, drawn.
XDirectBufferP direct direct_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDirectBufferN direct direct_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDirectBuffer2P direct direct_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDirectBuffer2N direct direct_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrossedP1 crossed_n connect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCrossedP2 crossed_n order2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCrossedN1 crossed_n connect crossed_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrossedN2 crossed_stack order2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrossedBufferP crossed crossed_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCrossedBufferN crossed crossed_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrossedBuffer2P crossed crossed_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCrossedBuffer2N crossed crossed_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XShortP1 short_stack request vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XShortP2 short request_delay short_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XShortN1 short request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XShortN2 short request_delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XShortP3 short_stack request vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XShortP4 short request_delay short_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XShortN3 short request vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XShortN4 short request_delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XShortBufferP short_n short vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XShortBufferN short_n short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XShortBuffer2P short_n short vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XShortBuffer2N short_n short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input switches, swap low puts hold 2 on the positive input
* Two fingers of 8 um each. When the pair turns on it draws its channel
* charge from the holds through these switches, and at 0.9 V and ss_cold,
* where the transmission gate is weakest, each 10 mV of Vth between the two
* NMOS moved the drawn comparator's trip by 4.6 mV at 8 um and by 2.5 mV at
* 16 um.
XW1N hold2 direct in_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XW1P hold2 direct_n in_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XW2N hold1 direct in_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XW2P hold1 direct_n in_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XW3N hold1 crossed in_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XW3P hold1 crossed_n in_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XW4N hold2 crossed in_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XW4P hold2 crossed_n in_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
XSHN in_p short in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the inputs inside the 0.5 ns short at ss_cold
XSHP in_p short_n in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* StrongARM, evaluates while cmp_clk is high
* With cmp_clk low the tail is off and every internal node, the tail too, is
* held at vdd, so no current flows between decisions. The pair is then off
* and back in the state it started from, so it returns to the holds exactly
* the charge it drew while deciding. With a floating tail the residue moved
* the held difference by 1.4 mV in 50.
XT tail cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.5, four times 1/1: at 0.7 V the tail sits near 0.1 V, where 1/1 gave 25 uA and the drawn comparator did not decide in 12.5 ns at ss_cold
XIN1 x1 in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ 24 um2; LVT because det_out reaches 0.68 V at ss_cold
XIN2 x2 in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
XLN1 out_p out_n x1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 6 um2; LVT so that it conducts while the pair is still saturated at 1.45 V
XLN2 out_n out_p x2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XLP1 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 4 um2
XLP2 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRP1 out_p cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 out_n cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT tail cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail reset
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

.ends hold_cmp
