* BUFX2 sizing runs, ss 1.60 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/INVX1.spice
.include ../../cells/BUFX2.spice
.param vdd=1.6 ramp=166.7p wire=3f internal=0.3f
.csparam vdd={vdd}

* the output inverter stays at 2 x (0.74, 1.12), the input inverter is wn over wp
.subckt bufx2_sized a x vpwr wn=0.42 wp=0.64
xmn1 an a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xmp1 an a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xmn2 x an 0 0 sky130_fd_pr__nfet_01v8 w=1.48 l=0.15
xmp2 x an vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
can an 0 {internal}
.ends

.subckt bufx2_cells a x vpwr
xcell a 0 0 vpwr vpwr x BUFX2
can xcell.an 0 {internal}
.ends

* INVX1 drives A, so that the first stage's own input capacitance is in the delay
.subckt chain_sized in a x vpwr wn=0.42 wp=0.64
xdrive in 0 0 vpwr vpwr a INVX1
xdut a x vpwr bufx2_sized wn={wn} wp={wp}
xload1 x load1 vpwr bufx2_sized wn={wn} wp={wp}
xload2 x load2 vpwr bufx2_sized wn={wn} wp={wp}
xload3 x load3 vpwr bufx2_sized wn={wn} wp={wp}
xload4 x load4 vpwr bufx2_sized wn={wn} wp={wp}
cwa a 0 {wire}
cwx x 0 {wire}
.ends

.subckt chain_cells in a x vpwr
xdrive in 0 0 vpwr vpwr a INVX1
xdut a x vpwr bufx2_cells
xload1 x load1 vpwr bufx2_cells
xload2 x load2 vpwr bufx2_cells
xload3 x load3 vpwr bufx2_cells
xload4 x load4 vpwr bufx2_cells
cwa a 0 {wire}
cwx x 0 {wire}
.ends

* ramp is the full length of a 100 ps 20 to 80 % edge
vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

xn042 in a_an_0.42_0.64 x_an_0.42_0.64 vpwr chain_sized wn=0.42 wp=0.64
xn052 in a_an_0.52_0.79 x_an_0.52_0.79 vpwr chain_sized wn=0.52 wp=0.79
xn064 in a_an_0.64_0.97 x_an_0.64_0.97 vpwr chain_sized wn=0.64 wp=0.97
xn074 in a_an_0.74_1.12 x_an_0.74_1.12 vpwr chain_sized wn=0.74 wp=1.12
xcells in a_cells x_cells vpwr chain_cells

.control
set num_threads=1
let half = vdd/2
foreach celsius 100 -40
  option temp=$celsius
  tran 1p 5n 0 2p

  * delays run from the INVX1 input at the head of the chain to X
  * a failed meas keeps the last value, so every figure is unset once printed
  foreach vector an_0.42_0.64 an_0.52_0.79 an_0.64_0.97 an_0.74_1.12 cells
    meas tran rise trig v(in) val=$&half fall=1 targ v(x_$vector) val=$&half rise=1
    meas tran fall trig v(in) val=$&half rise=1 targ v(x_$vector) val=$&half fall=1
    echo "BUFX2.chain_rise.$vector[1].ss.$celsius = $&rise"
    echo "BUFX2.chain_fall.$vector[1].ss.$celsius = $&fall"
    unlet rise fall
  end
  destroy all
end
.endc
.end
