* NCL2W111OF3X1 contention: two inputs rise 1 ns apart, in each pair and order, the third at 0
.param ramp=166.7p
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vfirst first 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
vlast last 0 pwl(0 0 3n 0 {3n+ramp} {vdd})

* named by the input that rises first, then the last
xab first last 0 0 0 vpwr vpwr qab NCL2W111OF3X1
xba last first 0 0 0 vpwr vpwr qba NCL2W111OF3X1
xac first 0 last 0 0 vpwr vpwr qac NCL2W111OF3X1
xca last 0 first 0 0 vpwr vpwr qca NCL2W111OF3X1
xbc 0 first last 0 0 vpwr vpwr qbc NCL2W111OF3X1
xcb 0 last first 0 0 vpwr vpwr qcb NCL2W111OF3X1
cqab qab 0 5f
cqba qba 0 5f
cqac qac 0 5f
cqca qca 0 5f
cqbc qbc 0 5f
cqcb qcb 0 5f

.control
set num_threads=1
let half = vdd / 2
tran 1p 6n 0 5p
meas tran fall_ab trig v(last) val=$&half rise=1 targ v(xab.z) val=$&half fall=1
meas tran fall_ba trig v(last) val=$&half rise=1 targ v(xba.z) val=$&half fall=1
meas tran fall_ac trig v(last) val=$&half rise=1 targ v(xac.z) val=$&half fall=1
meas tran fall_ca trig v(last) val=$&half rise=1 targ v(xca.z) val=$&half fall=1
meas tran fall_bc trig v(last) val=$&half rise=1 targ v(xbc.z) val=$&half fall=1
meas tran fall_cb trig v(last) val=$&half rise=1 targ v(xcb.z) val=$&half fall=1
let fall_ab_ps = fall_ab * 1e12
let fall_ba_ps = fall_ba * 1e12
let fall_ac_ps = fall_ac * 1e12
let fall_ca_ps = fall_ca * 1e12
let fall_bc_ps = fall_bc * 1e12
let fall_cb_ps = fall_cb * 1e12
compose all values $&fall_ab_ps $&fall_ba_ps $&fall_ac_ps $&fall_ca_ps $&fall_bc_ps $&fall_cb_ps
let fall_ps = vecmax(all)
print fall_ab_ps fall_ba_ps fall_ac_ps fall_ca_ps fall_bc_ps fall_cb_ps fall_ps
.endc
.end
