* INVX4 sizing runs, ss 1.60 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/INVX4.spice
.param vdd=1.6 ramp=166.7p wire=3f
.csparam vdd={vdd}

* the nfet stays at 4 x 0.74, the pfet is 4 fingers of wp
.subckt invx4_sized a y vpwr wp=1.12
xmn y a 0 0 sky130_fd_pr__nfet_01v8 w=2.96 l=0.15
xmp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={4*wp} l=0.15
.ends

.subckt fo4_sized in a y vpwr wp=1.12
xdrive in a vpwr invx4_sized wp={wp}
xdut a y vpwr invx4_sized wp={wp}
xload1 y load1 vpwr invx4_sized wp={wp}
xload2 y load2 vpwr invx4_sized wp={wp}
xload3 y load3 vpwr invx4_sized wp={wp}
xload4 y load4 vpwr invx4_sized wp={wp}
cwa a 0 {wire}
cwy y 0 {wire}
.ends

.subckt fo4_cells in a y vpwr
xdrive in 0 0 vpwr vpwr a INVX4
xdut a 0 0 vpwr vpwr y INVX4
xload1 y 0 0 vpwr vpwr load1 INVX4
xload2 y 0 0 vpwr vpwr load2 INVX4
xload3 y 0 0 vpwr vpwr load3 INVX4
xload4 y 0 0 vpwr vpwr load4 INVX4
cwa a 0 {wire}
cwy y 0 {wire}
.ends

* ramp is the full length of a 100 ps 20 to 80 % edge
vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

xp074 in a_wp_0.74 y_wp_0.74 vpwr fo4_sized wp=0.74
xp084 in a_wp_0.84 y_wp_0.84 vpwr fo4_sized wp=0.84
xp094 in a_wp_0.94 y_wp_0.94 vpwr fo4_sized wp=0.94
xp100 in a_wp_1.00 y_wp_1.00 vpwr fo4_sized wp=1.00
xp112 in a_wp_1.12 y_wp_1.12 vpwr fo4_sized wp=1.12
xcells in a_cells y_cells vpwr fo4_cells

.control
set num_threads=1
let half = vdd/2
foreach celsius 100 -40
  option temp=$celsius
  tran 1p 5n 0 2p

  * a failed meas keeps the last value, so every figure is unset once printed
  foreach vector wp_0.74 wp_0.84 wp_0.94 wp_1.00 wp_1.12 cells
    meas tran rise trig v(a_$vector) val=$&half fall=1 targ v(y_$vector) val=$&half rise=1
    meas tran fall trig v(a_$vector) val=$&half rise=1 targ v(y_$vector) val=$&half fall=1
    echo "INVX4.fo4_rise.$vector[1].ss.$celsius = $&rise"
    echo "INVX4.fo4_fall.$vector[1].ss.$celsius = $&fall"
    unlet rise fall
  end
  destroy all
end
.endc
.end
