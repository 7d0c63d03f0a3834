rein-tank low-gain mode, step and input compression at 2.44 GHz
.include bench/lib/dut.sp
.include bench/load/source.sp

* 100 ohm port, EMF floating on a high-value reference
vemf ep en dc 0 ac 1 sin(0 0 2.44e9)
rref en 0 1G
xsrc ep en inp inn 0 source_net

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vddv = v(vdd)
set vddval = $&vddv

* gain in both modes for each code
setplot const
let gains = vector(32)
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
  alter vlo dc = $vddval
  ac lin 3 2.43e9 2.45e9
  set highplot = $curplot
  let gain = v(outp,outn)/v(inp,inn)
  alter vlo dc = 0
  ac lin 3 2.43e9 2.45e9
  let gain = {$highplot}.gain
  let gain_low = v(outp,outn)/v(inp,inn)
  wrdata gains_{$code}.dat gain gain_low
  let centre = mag(gain[1])
  set centreval = $&centre
  destroy all
  setplot const
  let gains[k] = $centreval
  let k = k + 1
end

* The compression sweep needs the best code here, before the post script
* sees the gains.
let best = 0
let k = 1
while k < 32
  if gains[k] > gains[best]
    let best = k
  end
  let k = k + 1
end
let bit = (best - 2*floor(best/2))*$vddval
alter vb0 dc = $&bit
let bit = (floor(best/2) - 2*floor(best/4))*$vddval
alter vb1 dc = $&bit
let bit = (floor(best/4) - 2*floor(best/8))*$vddval
alter vb2 dc = $&bit
let bit = (floor(best/8) - 2*floor(best/16))*$vddval
alter vb3 dc = $&bit
let bit = floor(best/16)*$vddval
alter vb4 dc = $&bit
set code = $&best
alter vlo dc = 0

* Low mode: -40 dBm for the small-signal gain, then 2 dB steps of
* available power from -20 to +2 dBm. The gain is flat within 0.1 dB up to
* -16 dBm and has fallen 1 dB by -4 dBm at every corner. The EMF peak is
* sqrt(8 R P) for R = 100 ohm.
let n = 0
while n < 13
  let pin = -22 + 2*n
  if n = 0
    let pin = -40
  end
  let amp = sqrt(8*100*1e-3*10^(pin/10))
  set pinval = $&pin
  alter @vemf[sin] = [ 0 $&amp 2.44e9 ]
  set step = $&n
  tran 2p 10.1n 0 4p
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  let pin_dbm = 0*time + $pinval
  let code = 0*time + $code
  wrdata p1db_{$step}.dat vout pin_dbm code
  destroy all
  setplot const
  let n = n + 1
end
.endc
.end
