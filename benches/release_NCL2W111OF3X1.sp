* NCL2W111OF3X1 release: after a set by all three inputs, two fall, then the last 2 ns later
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vfirst first 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)
vlast last 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 5n {vdd} {5n+ramp} 0)

* a, b, then c last
xa last first first 0 0 vpwr vpwr qa NCL2W111OF3X1
xb first last first 0 0 vpwr vpwr qb NCL2W111OF3X1
xc first first last 0 0 vpwr vpwr qc NCL2W111OF3X1
cqa qa 0 5f
cqb qb 0 5f
cqc qc 0 5f

.control
set num_threads=1
let half = vdd / 2
tran 1p 8n 0 5p
meas tran release_a trig v(last) val=$&half fall=1 targ v(xa.z) val=$&half rise=1 td=4n
meas tran release_b trig v(last) val=$&half fall=1 targ v(xb.z) val=$&half rise=1 td=4n
meas tran release_c trig v(last) val=$&half fall=1 targ v(xc.z) val=$&half rise=1 td=4n
let release_a_ps = release_a * 1e12
let release_b_ps = release_b * 1e12
let release_c_ps = release_c * 1e12
compose all values $&release_a_ps $&release_b_ps $&release_c_ps
let release_ps = vecmax(all)
print release_a_ps release_b_ps release_c_ps release_ps
.endc
.end
