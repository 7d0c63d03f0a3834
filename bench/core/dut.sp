* lna_core and tank_bank with the coil, mixer load, bias lines and bank drivers

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ip/coil.sp
.include bench/load/mixer_gm.sp
.include bench/load/bias_lines.sp

* supplies and reference
vdd vdd 0 dc {vdd}
vmix vdd_mix 0 dc {vdd}
iref 0 iref dc 20u

* drawn blocks, coil, load and bias
xcore inp inn outp outn vb_cg vb_cas vb_sink vdd 0 lna_core
xbank outp outn b0 b1 b2 b3 b4 lo_a vdd 0 tank_bank
xcoil outp outn vdd coil
xmix outp outn vdd_mix 0 mixer_gm
xlines iref vdd 0 vb_cg vb_cas vb_sink bias_lines

* bank and mode drivers, as in rein_tank
xbuf0 code0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1 code1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2 code2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3 code3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf4 code4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuflo lo_n 0 0 vdd vdd lo_a sky130_fd_sc_hd__buf_2
cb0 b0 0 3f
cb1 b1 0 3f
cb2 b2 0 3f
cb3 b3 0 3f
cb4 b4 0 3f
clo lo_a 0 3f

* code and mode inputs, set from the control block
vb0 code0 0 dc 0
vb1 code1 0 dc 0
vb2 code2 0 dc 0
vb3 code3 0 dc 0
vb4 code4 0 dc 0
vlo lo_n 0 dc {vdd}
