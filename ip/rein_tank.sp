* rein_tank: core, bank, detector, hold, bias, coil and the kit cells that drive them

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/coil.sp

* Digital inputs (code0..4 det_en det_null det_set smp1 smp2 swap cmp_en lo_n clk) come from the
* search logic at 0/vdd levels; every analog node is driven by a kit cell.
.subckt rein_tank inp inn outp outn iref vdd vss
+ code0 code1 code2 code3 code4 det_en det_null det_set smp1 smp2 swap cmp_en lo_n clk
+ cmp_out det_out

* signal path
xcore inp inn outp outn vb_cg vb_cas vb_sink vdd vss lna_core
xbank outp outn b0 b1 b2 b3 b4 lo_a vdd vss tank_bank
xcoil outp outn vdd coil
xdet outp outn det_a null_a set_a vb_det vdd vss det_out env_det
xhold det_out smp1_a smp2_a swap_a cmp_clk vdd vss cmp_out hold_cmp
xbias iref vdd vss vb_cg vb_cas vb_sink vb_det bias

* bank and mode drivers
xbuf0 code0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1 code1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2 code2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3 code3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf4 code4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuflo lo_n vss vss vdd vdd lo_a sky130_fd_sc_hd__buf_2

* detector and hold drivers
xbufdet det_en vss vss vdd vdd det_a sky130_fd_sc_hd__buf_2
xbufnull det_null vss vss vdd vdd null_a sky130_fd_sc_hd__buf_2
xbufset det_set vss vss vdd vdd set_a sky130_fd_sc_hd__buf_2
xbufs1 smp1 vss vss vdd vdd smp1_a sky130_fd_sc_hd__buf_2
xbufs2 smp2 vss vss vdd vdd smp2_a sky130_fd_sc_hd__buf_2
xbufsw swap vss vss vdd vdd swap_a sky130_fd_sc_hd__buf_2

* comparator clock, high while clk is low and cmp_en is set
xclk clk cmp_en vss vss vdd vdd cmp_clk sky130_fd_sc_hd__nor2b_2

* wire estimates, 20 um of local routing on each control line
cb0 b0 vss 3f
cb1 b1 vss 3f
cb2 b2 vss 3f
cb3 b3 vss 3f
cb4 b4 vss 3f
clo lo_a vss 3f
cdet det_a vss 3f
cnull null_a vss 3f
cset set_a vss 3f
cs1 smp1_a vss 3f
cs2 smp2_a vss 3f
csw swap_a vss 3f
cclk cmp_clk vss 3f
.ends rein_tank
