* RNCL2W11OF2X1 charge sharing: a DATA wave, B falls before A so that sa stays low, then A rises alone
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vreset reset_b 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
va a 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 6n {vdd} {6n+ramp} 0 8n 0 {8n+ramp} {vdd})
vb b 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
xdut a b reset_b 0 0 vpwr vpwr q RNCL2W11OF2X1
cq q 0 5f

.control
set num_threads=1
tran 1p 14n 0 5p
* from the end of the NULL wave on
meas tran z_min min v(xdut.z) from=7.5n to=14n
meas tran out_max max v(q) from=7.5n to=14n
let z_min_frac = z_min / vdd
let out_max_frac = out_max / vdd
print z_min_frac out_max_frac
.endc
.end
