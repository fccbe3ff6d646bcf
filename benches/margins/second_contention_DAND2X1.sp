* DAND2X1 contention: Z pull-down against the keeper, A last and B last
.include setup.inc

* edge is the full 0 to vdd ramp, so 100 ps from 20 % to 80 %
.param edge={100p/0.6} early=2n late=3n
.csparam vdd={vdd}

* supplies
vpwr vpwr 0 {vdd}

* clock and data
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd})
vearly early 0 pwl(0 0 {early} 0 {early+edge} {vdd})
vlate late 0 pwl(0 0 {late} 0 {late+edge} {vdd})

* a last
xalast late early clk 0 0 vpwr vpwr xa DAND2X1
cxa xa 0 5f

* b last
xblast early late clk 0 0 vpwr vpwr xb DAND2X1
cxb xb 0 5f

.control
set num_threads=1
tran 1p 4n
let half = vdd/2
meas tran fall_a trig v(late) val=$&half rise=1 targ v(xalast.z) val=$&half fall=1
meas tran fall_b trig v(late) val=$&half rise=1 targ v(xblast.z) val=$&half fall=1
let fall_a_ps = fall_a*1e12
let fall_b_ps = fall_b*1e12
let fall_ps = (fall_a_ps + fall_b_ps + abs(fall_a_ps - fall_b_ps))/2
print fall_a_ps
print fall_b_ps
print fall_ps
.endc
.end
