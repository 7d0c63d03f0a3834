rein-tank hold and comparator decisions 3 mV either side, both input orders, five levels
.include ip/hold_cmp.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* One search step: hold 1 tracks level - d/2 in clock 1, hold 2 tracks
* level + d/2 in clock 2, the comparator evaluates with swap low in clock 3
* and with swap high in clock 4. For d > 0 the right decisions are 1 and 0.
.param level=0.68
.param dmv=3

* supplies
vsup vdd 0 {vdd}

* The detector's output, its 1.9 kohm load and 60 fF of its own, steps from
* the first held level to the second at the clock 2 edge.
vlevel detsrc 0 pwl(0 {level-dmv*0.5e-3} 50n {level-dmv*0.5e-3} 51n {level+dmv*0.5e-3})
rdet detsrc det_out 1.9k
cdet det_out 0 60f

* search outputs at 40 MHz with 200 ps edges, through the kit cells that
* drive them in the circuit, with their 3 fF of local wiring
vclk clk 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
vsmp1 smp1 0 pwl(0 0 25n 0 25.2n {vdd} 50n {vdd} 50.2n 0)
vsmp2 smp2 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0)
vswap swap 0 pwl(0 0 100n 0 100.2n {vdd})
vcmpen cmp_en 0 pwl(0 0 75n 0 75.2n {vdd})
xbufs1 smp1 0 0 vdd vdd smp1_a sky130_fd_sc_hd__buf_2
xbufs2 smp2 0 0 vdd vdd smp2_a sky130_fd_sc_hd__buf_2
xbufsw swap 0 0 vdd vdd swap_a sky130_fd_sc_hd__buf_2
xclk clk cmp_en 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__nor2b_2
cs1 smp1_a 0 3f
cs2 smp2_a 0 3f
csw swap_a 0 3f
cclk cmp_clk 0 3f

xdut det_out smp1_a smp2_a swap_a cmp_clk vdd 0 cmp_out hold_cmp
cout cmp_out 0 5f

.control
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vsup = "$&vddv"

* Each decision is the latched output, read where it holds: 10 ns after the
* clock 3 evaluation and at the end of the run, after clock 4's.
echo "level_v diff_mv first second vdd" > decide.dat
foreach common 0.68 0.9 1.05 1.25 1.43
  alterparam level = $common
  foreach difference 3 -3
    alterparam dmv = $difference
    reset
    tran 20p 130n
    linearize v(cmp_out)
    let first = v(cmp_out)[5500]
    let second = v(cmp_out)[length(v(cmp_out)) - 1]
    echo "$common $difference $&first $&second $vsup" >> decide.dat
    destroy all
  end
end
.endc
.end
