rein-tank core gain over the band for every code, high mode, drawn blocks only
.include bench/core/dut.sp
.include bench/load/source.sp

* 100 ohm port, EMF floating on a high-value reference
vemf ep en dc 0 ac 1
rref en 0 1G
xsrc ep en inp inn 0 source_net

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vddv = v(vdd)
set vddval = $&vddv

* gain from 2.405 to 2.480 GHz in 1 MHz steps for each code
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
  ac lin 76 2.405e9 2.480e9
  let gain = v(outp,outn)/v(inp,inn)
  wrdata bank_{$code}.dat gain
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
