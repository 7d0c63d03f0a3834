* source_net

* The 50 ohm arms are plain resistors with no temperature coefficient, so only
* their noise follows their temperature. The noise bench holds them at 290 K
* by setting each arm's dtemp to 16.85 C less the circuit temperature (alter
* @r.xsrc.rsp[dtemp]). An instance temp=16.85 is not used because ngspice-45
* makes that resistor's noise at 16.85 C plus TNOM (317 K) at every corner.
.subckt source_net ep en inp inn vss

* source arms
rsp ep sp 50
rsn en sn 50

* DC blocks
csp sp inp 100p
csn sn inn 100p

* pad and ESD
cpadp inp vss 0.2p
cpadn inn vss 0.2p
.ends source_net
