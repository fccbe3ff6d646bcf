* RNCL2W11OF2X1 release: after a set, the inputs fall 2 ns apart in either order; and RESET_B falls from a set
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vreset reset_b 0 pwl(0 0 1n 0 {1n+ramp} {vdd})
vfirst first 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
vlast last 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
vhigh high 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
vclear clear 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)

* b last, a last, then RESET_B with a and b at 1
xb first last reset_b 0 0 vpwr vpwr qb RNCL2W11OF2X1
xa last first reset_b 0 0 vpwr vpwr qa RNCL2W11OF2X1
xr high high clear 0 0 vpwr vpwr qr RNCL2W11OF2X1
cqb qb 0 5f
cqa qa 0 5f
cqr qr 0 5f

.control
set num_threads=1
let half = vdd / 2
tran 1p 9n 0 5p
meas tran release_b trig v(last) val=$&half fall=1 targ v(xb.z) val=$&half rise=1 td=5n
meas tran release_a trig v(last) val=$&half fall=1 targ v(xa.z) val=$&half rise=1 td=5n
meas tran reset_release trig v(clear) val=$&half fall=1 targ v(xr.z) val=$&half rise=1 td=5n
let release_b_ps = release_b * 1e12
let release_a_ps = release_a * 1e12
let reset_release_ps = reset_release * 1e12
compose both values $&release_b_ps $&release_a_ps
let release_ps = vecmax(both)
print release_b_ps release_a_ps release_ps reset_release_ps
.endc
.end
