rein-tank bias: each output's current read on a replica of its load
.include ip/bias.sp

* The outputs drive only gates in the circuit, so at DC the block stands
* alone with its reference current. Beside it, each output's replica is
* built from the kit's devices of the same size and fed with its design
* current times scale; where a replica's voltage equals the output's, scale
* is that output's current over its design value.
vscale scale 0 dc 1

* supplies and the 20 uA reference
vsup vdd 0 {vdd}
iref 0 iref dc 20u

xdut iref vdd 0 vb_cg vb_cas vb_sink vb_det bias

* CG gate: 90 uA into the LVT device over 4.4 kohm
bcg 0 ref_cg i = 90u * v(scale)
xmcg ref_cg ref_cg ref_cgr 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrcg ref_cgr 0 0 sky130_fd_pr__res_high_po w=1 l=12.8

* sink gate: 60 uA into the cascoded replica, cascode on the block's vb_cg
bsink 0 ref_sink i = 60u * v(scale)
xmskc ref_sink vb_cg ref_skr 0 sky130_fd_pr__nfet_01v8_lvt w=1.67 l=0.15 nf=1 ad=0.4843 as=0.4843 pd=3.92 ps=3.92
xmskr ref_skr ref_sink 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector unit: 10 uA into W=2 L=1
bdet 0 ref_det i = 10u * v(scale)
xmdet ref_det ref_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate: 20 uA through the resistor from vdd
xrcas vdd ref_cas 0 sky130_fd_pr__res_high_po w=1 l=2
bcas ref_cas 0 i = 20u * v(scale)

.control
set wr_singlescale
set wr_vecnames

* scale from 0.5 to 1.5 in steps of 0.5 %
dc vscale 0.5 1.5 0.005
wrdata mirror.dat v(ref_cg) v(vb_cg) v(ref_sink) v(vb_sink) v(ref_det) v(vb_det) v(ref_cas) v(vb_cas)
.endc
.end
