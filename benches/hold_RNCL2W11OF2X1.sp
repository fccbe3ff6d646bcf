* RNCL2W11OF2X1 hold: after reset, one input at 1 and the other at 0.2 VDD, keeper alone holds Z for 1 ms
.param low={0.2*vdd} ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vlow low 0 {low}
vreset reset_b 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
vhigh high 0 pwl(0 0 2n 0 {2n+ramp} {vdd})

* a = 1, b low; then b = 1, a low
xa high low reset_b 0 0 vpwr vpwr qa RNCL2W11OF2X1
xb low high reset_b 0 0 vpwr vpwr qb RNCL2W11OF2X1
cqa qa 0 5f
cqb qb 0 5f

.control
set num_threads=1
tran 1n 1.003m 0 2u
meas tran z_min_a min v(xa.z) from=2.2n to=1.0022m
meas tran z_min_b min v(xb.z) from=2.2n to=1.0022m
let z_min_a_frac = z_min_a / vdd
let z_min_b_frac = z_min_b / vdd
compose both values $&z_min_a_frac $&z_min_b_frac
let z_min_frac = vecmin(both)
print z_min_a_frac z_min_b_frac z_min_frac
.endc
.end
