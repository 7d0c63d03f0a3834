rein-tank stability, two-port from the pins to the tank
.include bench/lib/dut.sp

* pad and ESD at the pins, then a test current into each port
cpadp inp 0 0.2p
cpadn inn 0 0.2p
i1 inn inp dc 0 ac 1
i2 outn outp dc 0 ac 0

* common-mode test currents, half into each pin of a port
i3p 0 inp dc 0 ac 0
i3n 0 inn dc 0 ac 0
i4p 0 outp dc 0 ac 0
i4n 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vddv = v(vdd)
set vddval = $&vddv
setplot const

* port 1 driven, then port 2, for each mode at codes 0 and 31
foreach lo 0 1
  set mode = high
  if $lo > 0
    set mode = low
    alter vlo dc = 0
  end
  foreach code 0 31
    let bit = $code > 0
    let bit = bit*$vddval
    alter vb0 dc = $&bit
    alter vb1 dc = $&bit
    alter vb2 dc = $&bit
    alter vb3 dc = $&bit
    alter vb4 dc = $&bit
    alter @i1[acmag] = 1
    alter @i2[acmag] = 0
    ac dec 25 1e7 2e10
    set plota = $curplot
    let v1a = v(inp) - v(inn)
    let v2a = v(outp) - v(outn)
    alter @i1[acmag] = 0
    alter @i2[acmag] = 1
    ac dec 25 1e7 2e10
    let v1a = {$plota}.v1a
    let v2a = {$plota}.v2a
    let v1b = v(inp) - v(inn)
    let v2b = v(outp) - v(outn)
    wrdata stab_{$mode}_{$code}.dat v1a v2a v1b v2b
    destroy all
    setplot const

    * common mode, each port driven by 1 A split over its two pins
    alter @i1[acmag] = 0
    alter @i2[acmag] = 0
    alter @i3p[acmag] = 0.5
    alter @i3n[acmag] = 0.5
    ac dec 25 1e7 2e10
    set plota = $curplot
    let v1a = (v(inp) + v(inn)) / 2
    let v2a = (v(outp) + v(outn)) / 2
    alter @i3p[acmag] = 0
    alter @i3n[acmag] = 0
    alter @i4p[acmag] = 0.5
    alter @i4n[acmag] = 0.5
    ac dec 25 1e7 2e10
    let v1a = {$plota}.v1a
    let v2a = {$plota}.v2a
    let v1b = (v(inp) + v(inn)) / 2
    let v2b = (v(outp) + v(outn)) / 2
    wrdata cm_{$mode}_{$code}.dat v1a v2a v1b v2b
    alter @i4p[acmag] = 0
    alter @i4n[acmag] = 0
    destroy all
    setplot const
  end
end
.endc
.end
