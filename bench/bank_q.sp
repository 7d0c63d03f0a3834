rein-tank bank admittance at 2.44 GHz, each bit alone
* The tank pins sit at vdd, as on the coil's centre tap, so the switches and
* the low-mode PMOS see their own junction bias.
vsup vdd 0 dc {vdd}
vlo lo_n 0 dc {vdd}
vp outp 0 dc {vdd} ac 0.5
vn outn 0 dc {vdd} ac 0.5 180
xbank outp outn b0 b1 b2 b3 b4 lo_n vdd 0 tank_bank

* bit drivers, set from the control block
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vddv = v(vdd)
set vddval = $&vddv

* all off, each bit alone, all on
setplot const
foreach code 0 1 2 4 8 16 31
  let k = $code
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
  ac lin 3 2.43e9 2.45e9
  let ydiff = (i(vn) - i(vp))/2
  wrdata bank_{$code}.dat ydiff
  destroy all
  setplot const
end
.endc
.end
