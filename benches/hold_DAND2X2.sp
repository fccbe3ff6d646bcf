* DAND2X2 hold: CLK high, A = B = 0.2 VDD, keeper alone holds Z for 1 ms
.param low={0.2*vdd} ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vlow low 0 {low}
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
xdut low low clk 0 0 vpwr vpwr x DAND2X2
cx x 0 10f

.control
set num_threads=1
tran 1n 1.002m 0 2u
meas tran z_min min v(xdut.z) from=1.2n to=1.0012m
let z_min_frac = z_min / vdd
print z_min_frac
.endc
.end
