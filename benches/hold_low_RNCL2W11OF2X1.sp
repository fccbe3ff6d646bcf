* RNCL2W11OF2X1 hold_low: set by A and B, then one input returns to 0 V, hold-low path holds Z for 1 ms
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vreset reset_b 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
vstay stay 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
vfall fall 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)

* a stays at 1, then b stays at 1
xa stay fall reset_b 0 0 vpwr vpwr qa RNCL2W11OF2X1
xb fall stay reset_b 0 0 vpwr vpwr qb RNCL2W11OF2X1
cqa qa 0 5f
cqb qb 0 5f

.control
set num_threads=1
tran 1n 1.005m 0 2u
* from the end of the set to 1 ms after the fall
meas tran z_max_a max v(xa.z) from=3n to=1.004m
meas tran z_max_b max v(xb.z) from=3n to=1.004m
let z_max_a_frac = z_max_a / vdd
let z_max_b_frac = z_max_b / vdd
compose both values $&z_max_a_frac $&z_max_b_frac
let z_max_frac = vecmax(both)
print z_max_a_frac z_max_b_frac z_max_frac
.endc
.end
