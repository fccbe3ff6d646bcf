* TIEHILO sizing runs, ss 1.60 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/INVX1.spice
.include ../../cells/TIEHILO.spice
.param vdd=1.6 wire=3f
.csparam vdd={vdd}

.subckt ten_inputs y vpwr
xload1 y 0 0 vpwr vpwr load1 INVX1
xload2 y 0 0 vpwr vpwr load2 INVX1
xload3 y 0 0 vpwr vpwr load3 INVX1
xload4 y 0 0 vpwr vpwr load4 INVX1
xload5 y 0 0 vpwr vpwr load5 INVX1
xload6 y 0 0 vpwr vpwr load6 INVX1
xload7 y 0 0 vpwr vpwr load7 INVX1
xload8 y 0 0 vpwr vpwr load8 INVX1
xload9 y 0 0 vpwr vpwr load9 INVX1
xload10 y 0 0 vpwr vpwr load10 INVX1
cwy y 0 {wire}
.ends

* the wells follow VPWR up, and every node starts at 0 V
vpwr vpwr 0 pwl(0 0 1u {vdd})
xdut hi lo 0 0 vpwr vpwr TIEHILO
xhi hi vpwr ten_inputs
xlo lo vpwr ten_inputs

.control
set num_threads=1
let band = 0.01*vdd
foreach celsius 100 -40
  option temp=$celsius
  tran 1n 10u 0 5n

  * settle is the last entry into a band of 1 % of VDD, counted from the start of the ramp
  let hi_error = abs(v(hi) - vdd)
  let lo_error = abs(v(lo))
  meas tran hi_settle when hi_error=$&band cross=last
  meas tran lo_settle when lo_error=$&band cross=last
  meas tran lo_peak max v(lo) from=0 to=2u
  meas tran hi_least min v(hi) from=2u to=10u
  meas tran lo_most max v(lo) from=2u to=10u
  let hi_hold = vdd - hi_least
  echo "TIEHILO.hold.hi.ss.$celsius = $&hi_hold"
  echo "TIEHILO.hold.lo.ss.$celsius = $&lo_most"
  echo "TIEHILO.settle.hi.ss.$celsius = $&hi_settle"
  echo "TIEHILO.settle.lo.ss.$celsius = $&lo_settle"
  echo "TIEHILO.peak.lo.ss.$celsius = $&lo_peak"
  unlet hi_settle lo_settle lo_peak hi_least lo_most hi_hold
  destroy all
end
.endc
.end
