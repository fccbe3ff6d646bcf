* NCL2W111OF3X1 hold_low: set by all three inputs, then two return to 0 V, hold-low path holds Z for 1 ms
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vstay stay 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
vfall fall 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* a, b, then c stays at 1
xa stay fall fall 0 0 vpwr vpwr qa NCL2W111OF3X1
xb fall stay fall 0 0 vpwr vpwr qb NCL2W111OF3X1
xc fall fall stay 0 0 vpwr vpwr qc NCL2W111OF3X1
cqa qa 0 5f
cqb qb 0 5f
cqc qc 0 5f

.control
set num_threads=1
tran 1n 1.004m 0 2u
* from the end of the set to 1 ms after the fall
meas tran z_max_a max v(xa.z) from=2n to=1.003m
meas tran z_max_b max v(xb.z) from=2n to=1.003m
meas tran z_max_c max v(xc.z) from=2n to=1.003m
let z_max_a_frac = z_max_a / vdd
let z_max_b_frac = z_max_b / vdd
let z_max_c_frac = z_max_c / vdd
compose all values $&z_max_a_frac $&z_max_b_frac $&z_max_c_frac
let z_max_frac = vecmax(all)
print z_max_a_frac z_max_b_frac z_max_c_frac z_max_frac
.endc
.end
