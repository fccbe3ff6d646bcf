* INCL1W11OF2X2 sizing runs, ss 1.60 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/INCL1W11OF2X2.spice
.param vdd=1.6 ramp=166.7p wire=3f internal=0.3f
.csparam vdd={vdd}

* the lvt nfets stay at 2 x 0.64 each, each pfet is wp wide
.subckt incl_sized a b q vpwr wp=2.24
xmpa pa a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xmpb q b pa vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xmna q a 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15
xmnb q b 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15
cpa pa 0 {internal}
.ends

.subckt incl_cells a b q vpwr
xcell a b q 0 0 vpwr vpwr INCL1W11OF2X2
cpa xcell.pa 0 {internal}
.ends

* A drives the outer pfet, the slower rise of the two inputs, and B is held at 0 V
.subckt fo4_sized in a q vpwr wp=2.24
xdrive in 0 a vpwr incl_sized wp={wp}
xdut a 0 q vpwr incl_sized wp={wp}
xload1 q 0 load1 vpwr incl_sized wp={wp}
xload2 q 0 load2 vpwr incl_sized wp={wp}
xload3 q 0 load3 vpwr incl_sized wp={wp}
xload4 q 0 load4 vpwr incl_sized wp={wp}
cwa a 0 {wire}
cwq q 0 {wire}
.ends

.subckt fo4_cells in a q vpwr
xdrive in 0 a vpwr incl_cells
xdut a 0 q vpwr incl_cells
xload1 q 0 load1 vpwr incl_cells
xload2 q 0 load2 vpwr incl_cells
xload3 q 0 load3 vpwr incl_cells
xload4 q 0 load4 vpwr incl_cells
cwa a 0 {wire}
cwq q 0 {wire}
.ends

* ramp is the full length of a 100 ps 20 to 80 % edge
vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

xp2 in a_wp_2x1.12 q_wp_2x1.12 vpwr fo4_sized wp=2.24
xp3 in a_wp_3x1.12 q_wp_3x1.12 vpwr fo4_sized wp=3.36
xp4 in a_wp_4x1.12 q_wp_4x1.12 vpwr fo4_sized wp=4.48
xcells in a_cells q_cells vpwr fo4_cells

.control
set num_threads=1
let half = vdd/2
foreach celsius 100 -40
  option temp=$celsius
  tran 1p 5n 0 2p

  * a failed meas keeps the last value, so every figure is unset once printed
  foreach vector wp_2x1.12 wp_3x1.12 wp_4x1.12 cells
    meas tran rise trig v(a_$vector) val=$&half fall=1 targ v(q_$vector) val=$&half rise=1
    meas tran fall trig v(a_$vector) val=$&half rise=1 targ v(q_$vector) val=$&half fall=1
    echo "INCL1W11OF2X2.fo4_rise.$vector[1].ss.$celsius = $&rise"
    echo "INCL1W11OF2X2.fo4_fall.$vector[1].ss.$celsius = $&fall"
    unlet rise fall
  end
  destroy all
end
.endc
.end
