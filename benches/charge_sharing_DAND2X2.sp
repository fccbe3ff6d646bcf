* DAND2X2 charge sharing: evaluate with A and B, precharge with sa and sb left low, then A rises alone
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 5n {vdd} {5n+ramp} 0 7n 0 {7n+ramp} {vdd})
va a 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 8n 0 {8n+ramp} {vdd})
vb b 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
xdut a b clk 0 0 vpwr vpwr x DAND2X2
cx x 0 10f

.control
set num_threads=1
tran 1p 14n 0 5p
* from the second evaluate on
meas tran z_min min v(xdut.z) from=7n to=14n
meas tran out_max max v(x) from=7n to=14n
let z_min_frac = z_min / vdd
let out_max_frac = out_max / vdd
print z_min_frac out_max_frac
.endc
.end
