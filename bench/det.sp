* det probe
.include ip/env_det.sp
V1 vdd 0 {vdd}
X1 a b 0 0 vdd 0 o env_det
.control
op
print v(vdd)
.endc
.end
