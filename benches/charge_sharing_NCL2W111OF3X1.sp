* NCL2W111OF3X1 charge sharing: a DATA wave on all three, NULL, then A alone onto sa or B alone onto sb
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vdata data 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
vone one 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0 5n 0 {5n+ramp} {vdd})

* a alone, then b alone
xa one data data 0 0 vpwr vpwr qa NCL2W111OF3X1
xb data one data 0 0 vpwr vpwr qb NCL2W111OF3X1
cqa qa 0 5f
cqb qb 0 5f

.control
set num_threads=1
tran 1p 12n 0 5p
* from the end of the NULL wave on
meas tran z_min_a min v(xa.z) from=4.5n to=12n
meas tran z_min_b min v(xb.z) from=4.5n to=12n
meas tran out_max_a max v(qa) from=4.5n to=12n
meas tran out_max_b max v(qb) from=4.5n to=12n
let z_min_a_frac = z_min_a / vdd
let z_min_b_frac = z_min_b / vdd
let out_max_a_frac = out_max_a / vdd
let out_max_b_frac = out_max_b / vdd
compose z_both values $&z_min_a_frac $&z_min_b_frac
compose out_both values $&out_max_a_frac $&out_max_b_frac
let z_min_frac = vecmin(z_both)
let out_max_frac = vecmax(out_both)
print z_min_a_frac z_min_b_frac z_min_frac out_max_a_frac out_max_b_frac out_max_frac
.endc
.end
