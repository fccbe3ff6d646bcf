* RNCL2W11OF2X1 with its hold-low path removed, ss 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/RNCL2W11OF2X1.spice
.include ../../build/sizing/RNCL2W11OF2X1_no_hold_low.spice
.param vdd=1.6 low={0.2*vdd} ramp=166.7p
.csparam vdd={vdd}
.temp 100

.subckt intact a b reset_b q vpwr
xdut a b reset_b 0 0 vpwr vpwr q RNCL2W11OF2X1
cz xdut.z 0 1.5f
csa xdut.sa 0 0.3f
csf xdut.sf 0 0.3f
cpa xdut.pa 0 0.3f
chq xdut.hq 0 0.3f
cq q 0 5f
.ends

.subckt removed a b reset_b q vpwr
xdut a b reset_b 0 0 vpwr vpwr q RNCL2W11OF2X1_NO_HOLD_LOW
cz xdut.z 0 1.5f
csa xdut.sa 0 0.3f
csf xdut.sf 0 0.3f
cpa xdut.pa 0 0.3f
cq q 0 5f
.ends


vpwr vpwr 0 {vdd}
vrb rb 0 pwl(1n 0 {1n+ramp} {vdd})
va a 0 pwl(2n 0 {2n+ramp} {vdd})
vb_low b_low 0 pwl(2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} {low})
vb_zero b_zero 0 pwl(2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
xremovedlow a b_low rb removed_low_q vpwr removed
xremovedzero a b_zero rb removed_zero_q vpwr removed
xintactzero a b_zero rb intact_zero_q vpwr intact

.control
set num_threads=1
let half = vdd/2
let b_falls = 4n + 166.7p/2
tran 1n 1.004m 0 100n

meas tran removed_b_low_z max v(xremovedlow.xdut.z) from=5n to=1.004m
meas tran removed_b_low_q min v(removed_low_q) from=5n to=1.004m
echo "RNCL2W11OF2X1.study_z_max.removed_b_low.ss.100 = $&removed_b_low_z"
if removed_b_low_q < half
  meas tran removed_b_low_fall when v(removed_low_q)=$&half fall=1 td=5n
  let removed_b_low_fall = removed_b_low_fall - b_falls
  echo "RNCL2W11OF2X1.study_q_fall.removed_b_low.ss.100 = $&removed_b_low_fall"
else
  echo "RNCL2W11OF2X1.study_q_fall.removed_b_low.ss.100 = never"
end

meas tran removed_b_0v_z max v(xremovedzero.xdut.z) from=5n to=1.004m
meas tran removed_b_0v_q min v(removed_zero_q) from=5n to=1.004m
echo "RNCL2W11OF2X1.study_z_max.removed_b_0v.ss.100 = $&removed_b_0v_z"
if removed_b_0v_q < half
  meas tran removed_b_0v_fall when v(removed_zero_q)=$&half fall=1 td=5n
  let removed_b_0v_fall = removed_b_0v_fall - b_falls
  echo "RNCL2W11OF2X1.study_q_fall.removed_b_0v.ss.100 = $&removed_b_0v_fall"
else
  echo "RNCL2W11OF2X1.study_q_fall.removed_b_0v.ss.100 = never"
end

meas tran intact_b_0v_z max v(xintactzero.xdut.z) from=5n to=1.004m
meas tran intact_b_0v_q min v(intact_zero_q) from=5n to=1.004m
echo "RNCL2W11OF2X1.study_z_max.intact_b_0v.ss.100 = $&intact_b_0v_z"
if intact_b_0v_q < half
  meas tran intact_b_0v_fall when v(intact_zero_q)=$&half fall=1 td=5n
  let intact_b_0v_fall = intact_b_0v_fall - b_falls
  echo "RNCL2W11OF2X1.study_q_fall.intact_b_0v.ss.100 = $&intact_b_0v_fall"
else
  echo "RNCL2W11OF2X1.study_q_fall.intact_b_0v.ss.100 = never"
end
.endc
.end
