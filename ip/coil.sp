* coil

* Two uncoupled 5 nH halves, so L_diff is 10 nH and the centre tap carries the
* common mode. Each half has its own series loss, scaled with L so that Q is 6
* at 2.44 GHz and 27 C whatever the inductance spread. The 50 fF pads go to
* the global ground because the subcircuit has no vss port. lcoil_scale comes
* from the corner, with no default here, because a later .param would win
* over the corner's and hide the spread.
.subckt coil outp outn vdd

* winding
lp outp midp {5n*lcoil_scale}
rp midp vdd {12.78*lcoil_scale} tc1=3.9e-3
ln outn midn {5n*lcoil_scale}
rn midn vdd {12.78*lcoil_scale} tc1=3.9e-3

* interwinding and pad capacitance
cw outp outn 20f
cgp outp 0 50f
cgn outn 0 50f
.ends coil
