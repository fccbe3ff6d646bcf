* NCL2W111OF3X1 hold: after NULL, one input at 1 and the other two at 0.2 VDD, keeper alone holds Z for 1 ms
.param low={0.2*vdd} ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vlow low 0 {low}
vhigh high 0 pwl(0 0 1n 0 {1n+ramp} {vdd})

* a, b, then c at 1
xa high low low 0 0 vpwr vpwr qa NCL2W111OF3X1
xb low high low 0 0 vpwr vpwr qb NCL2W111OF3X1
xc low low high 0 0 vpwr vpwr qc NCL2W111OF3X1
cqa qa 0 5f
cqb qb 0 5f
cqc qc 0 5f

.control
set num_threads=1
tran 1n 1.002m 0 2u
meas tran z_min_a min v(xa.z) from=1.2n to=1.0012m
meas tran z_min_b min v(xb.z) from=1.2n to=1.0012m
meas tran z_min_c min v(xc.z) from=1.2n to=1.0012m
let z_min_a_frac = z_min_a / vdd
let z_min_b_frac = z_min_b / vdd
let z_min_c_frac = z_min_c / vdd
compose all values $&z_min_a_frac $&z_min_b_frac $&z_min_c_frac
let z_min_frac = vecmin(all)
print z_min_a_frac z_min_b_frac z_min_c_frac z_min_frac
.endc
.end
