rein-tank core noise around 2.44 GHz, every code, high mode, drawn blocks only
.include bench/core/dut.sp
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

* source arms at 290 K, as in the whole-circuit noise bench
let armdtemp = 16.85 - @rref[temp]
alter @r.xsrc.rsp[dtemp] = $&armdtemp
alter @r.xsrc.rsn[dtemp] = $&armdtemp

* noise referred to the EMF, and gain, for each code
setplot const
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
  ac lin 3 2.43e9 2.45e9
  set acplot = $curplot
  let gain = v(outp,outn)/v(inp,inn)
  noise v(outp,outn) vemf lin 3 2.43e9 2.45e9
  setplot previous
  let gain = {$acplot}.gain
  wrdata noise_{$code}.dat inoise_spectrum onoise_spectrum gain
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
