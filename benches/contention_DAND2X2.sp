* DAND2X2 contention: CLK high, then A and B rise 1 ns apart in either order against the keeper
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
vfirst first 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
vlast last 0 pwl(0 0 3n 0 {3n+ramp} {vdd})

* b last, then a last
xb first last clk 0 0 vpwr vpwr xb DAND2X2
xa last first clk 0 0 vpwr vpwr xa DAND2X2
cxb xb 0 10f
cxa xa 0 10f

.control
set num_threads=1
let half = vdd / 2
tran 1p 6n 0 5p
meas tran fall_b trig v(last) val=$&half rise=1 targ v(xb.z) val=$&half fall=1
meas tran fall_a trig v(last) val=$&half rise=1 targ v(xa.z) val=$&half fall=1
let fall_b_ps = fall_b * 1e12
let fall_a_ps = fall_a * 1e12
compose both values $&fall_b_ps $&fall_a_ps
let fall_ps = vecmax(both)
print fall_b_ps fall_a_ps fall_ps
.endc
.end
