rein-tank bias lines of the core benches against the bias block's, operating point
.include bench/lib/dut.sp
.include bench/load/bias_lines.sp

* source idle, so the whole circuit sits as in the core benches
vemf ep en dc 0
rref en 0 1G
.include bench/load/source.sp
xsrc ep en inp inn 0 source_net

* the core benches' lines, on their own reference
iref_lines 0 iref_lines dc 20u
xlines iref_lines vdd 0 lines_cg lines_cas lines_sink bias_lines

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
wrdata bias_lines.dat v(xdut.vb_cg) v(lines_cg) v(xdut.vb_cas) v(lines_cas) v(xdut.vb_sink) v(lines_sink)
.endc
.end
