rein-tank supply power, high mode, detector and comparator off
.include bench/lib/dut.sp
.include bench/load/source.sp

* source terminated, no tone
vterm ep en 0
rref en 0 1G
xsrc ep en inp inn 0 source_net

* code 16; the bank draws no current at any code
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vddv = v(vdd)
alter vb4 dc = $&vddv
tran 50p 100n 0 200p
linearize i(vdd)
let supply = -i(vdd)
wrdata power.dat supply
.endc
.end
