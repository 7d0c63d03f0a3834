rein-tank input match over the band, every code, both modes
.include bench/lib/dut.sp
.include bench/load/source.sp

* 100 ohm port, EMF floating on a high-value reference
vemf e1 en dc 0 ac 1
vsense e1 ep dc 0
rref en 0 1G
xsrc ep en inp inn 0 source_net

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vddv = v(vdd)
set vddval = $&vddv

* input stack at the operating point, in volts. Device parameters such as
* vdsat are not read because the extracted core renumbers its devices.
let op_pin_v = v(inp)
let op_cas_src_v = v(xdut.xcore.csp)
let op_cg_gate_v = v(xdut.xcore.gp)
let op_cas_gate_v = v(xdut.xcore.gcas)
let op_tank_v = v(outp)
let op_sink_gate_v = v(xdut.xcore.gsk)
let op_cgdev_vds_v = v(xdut.xcore.csp) - v(inp)
let op_casdev_vds_v = v(outp) - v(xdut.xcore.csp)
let op_sink_vds_v = v(inp)
print op_pin_v op_cas_src_v op_cg_gate_v op_cas_gate_v op_tank_v op_sink_gate_v
print op_cgdev_vds_v op_casdev_vds_v op_sink_vds_v

* port voltage, port current and gain for each code and mode
foreach lo 0 1
  set mode = high
  if $lo > 0
    set mode = low
    alter vlo dc = 0
  end
  let k = 0
  while k < 32
    let bit = (k - 2*floor(k/2))*$vddval
    alter vb0 dc = $&bit
    let bit = (floor(k/2) - 2*floor(k/4))*$vddval
    alter vb1 dc = $&bit
    let bit = (floor(k/4) - 2*floor(k/8))*$vddval
    alter vb2 dc = $&bit
    let bit = (floor(k/8) - 2*floor(k/16))*$vddval
    alter vb3 dc = $&bit
    let bit = floor(k/16)*$vddval
    alter vb4 dc = $&bit
    set code = $&k
    ac lin 31 2.405e9 2.48e9
    let vport = v(xsrc.sp) - v(xsrc.sn)
    let iport = i(vsense)
    let gain = v(outp,outn)/v(inp,inn)
    wrdata s11_{$mode}_{$code}.dat vport iport gain
    destroy $curplot
    let k = k + 1
  end
end
.endc
.end
