* DAND2X2 sizing study, ss 1.60 V, 100 C and -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6 low={0.2*vdd} ramp=166.7p
.csparam vdd={vdd}

* DAND2X2 with its precharge width, evaluate width and keeper length as parameters
* diffusion on Z, sa, sb and X as the DAND2X2 layout draws it: 0.31 beyond a contacted gate
* edge, 0.165 between stacked gates, the keeper sharing the precharge drain and each output
* device two fingers around X (perimeters include the gate edge, as permod = 1 wants)
.subckt dand2x2_sized A B CLK VGND VNB VPB VPWR X wp=0.64 wn=0.64 lk=0.5
XMPC Z CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.31*wp} pd={2*(0.31+wp)}
XMPK Z X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l={lk}
XMNA Z A sa VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.31*wn} pd={2*(0.31+wn)} as={0.165*wn} ps={0.33+wn}
XMNB sa B sb VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 as={0.165*wn} ps={0.33+wn}
XMNF sb CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XMPO X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.185 pd=2.57
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.069 pd=1.17
* wire on Z, about the 1.6 fF that the extracted DAND2X2 has
cz Z 0 1.5f
.ends

* the cell under test drives the A inputs of four copies of itself at the same sizes, which
* share its CLK and hold B at 1, and 3 fF of wire (about 20 um of met1 at 0.15 fF/um)
.subckt bench a b clk x vpwr wp=0.64 wn=0.64 lk=0.5
xdut a b clk 0 0 vpwr vpwr x dand2x2_sized wp={wp} wn={wn} lk={lk}
xload1 x vpwr clk 0 0 vpwr vpwr load1 dand2x2_sized wp={wp} wn={wn} lk={lk}
xload2 x vpwr clk 0 0 vpwr vpwr load2 dand2x2_sized wp={wp} wn={wn} lk={lk}
xload3 x vpwr clk 0 0 vpwr vpwr load3 dand2x2_sized wp={wp} wn={wn} lk={lk}
xload4 x vpwr clk 0 0 vpwr vpwr load4 dand2x2_sized wp={wp} wn={wn} lk={lk}
cwire x 0 3f
.ends

vpwr vpwr 0 {vdd}
vlow low 0 {low}
vclk clk 0 pwl(1n 0 {1n+ramp} {vdd})

* evaluate and precharge: A and B at 1, CLK rises at 1 ns and falls at 4 ns
vev_clk ev_clk 0 pwl(1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
xev_p042_n042_k050 vpwr vpwr ev_clk ev_p042_n042_k050 vpwr bench wp=0.42 wn=0.42 lk=0.50
xev_p042_n042_k063 vpwr vpwr ev_clk ev_p042_n042_k063 vpwr bench wp=0.42 wn=0.42 lk=0.63
xev_p042_n042_k100 vpwr vpwr ev_clk ev_p042_n042_k100 vpwr bench wp=0.42 wn=0.42 lk=1.00
xev_p042_n064_k050 vpwr vpwr ev_clk ev_p042_n064_k050 vpwr bench wp=0.42 wn=0.64 lk=0.50
xev_p042_n064_k063 vpwr vpwr ev_clk ev_p042_n064_k063 vpwr bench wp=0.42 wn=0.64 lk=0.63
xev_p042_n064_k100 vpwr vpwr ev_clk ev_p042_n064_k100 vpwr bench wp=0.42 wn=0.64 lk=1.00
xev_p064_n042_k050 vpwr vpwr ev_clk ev_p064_n042_k050 vpwr bench wp=0.64 wn=0.42 lk=0.50
xev_p064_n042_k063 vpwr vpwr ev_clk ev_p064_n042_k063 vpwr bench wp=0.64 wn=0.42 lk=0.63
xev_p064_n042_k100 vpwr vpwr ev_clk ev_p064_n042_k100 vpwr bench wp=0.64 wn=0.42 lk=1.00
xev_p064_n064_k050 vpwr vpwr ev_clk ev_p064_n064_k050 vpwr bench wp=0.64 wn=0.64 lk=0.50
xev_p064_n064_k063 vpwr vpwr ev_clk ev_p064_n064_k063 vpwr bench wp=0.64 wn=0.64 lk=0.63
xev_p064_n064_k100 vpwr vpwr ev_clk ev_p064_n064_k100 vpwr bench wp=0.64 wn=0.64 lk=1.00
xev_p084_n042_k050 vpwr vpwr ev_clk ev_p084_n042_k050 vpwr bench wp=0.84 wn=0.42 lk=0.50
xev_p084_n042_k063 vpwr vpwr ev_clk ev_p084_n042_k063 vpwr bench wp=0.84 wn=0.42 lk=0.63
xev_p084_n042_k100 vpwr vpwr ev_clk ev_p084_n042_k100 vpwr bench wp=0.84 wn=0.42 lk=1.00
xev_p084_n064_k050 vpwr vpwr ev_clk ev_p084_n064_k050 vpwr bench wp=0.84 wn=0.64 lk=0.50
xev_p084_n064_k063 vpwr vpwr ev_clk ev_p084_n064_k063 vpwr bench wp=0.84 wn=0.64 lk=0.63
xev_p084_n064_k100 vpwr vpwr ev_clk ev_p084_n064_k100 vpwr bench wp=0.84 wn=0.64 lk=1.00
xev_p112_n042_k050 vpwr vpwr ev_clk ev_p112_n042_k050 vpwr bench wp=1.12 wn=0.42 lk=0.50
xev_p112_n042_k063 vpwr vpwr ev_clk ev_p112_n042_k063 vpwr bench wp=1.12 wn=0.42 lk=0.63
xev_p112_n042_k100 vpwr vpwr ev_clk ev_p112_n042_k100 vpwr bench wp=1.12 wn=0.42 lk=1.00
xev_p112_n064_k050 vpwr vpwr ev_clk ev_p112_n064_k050 vpwr bench wp=1.12 wn=0.64 lk=0.50
xev_p112_n064_k063 vpwr vpwr ev_clk ev_p112_n064_k063 vpwr bench wp=1.12 wn=0.64 lk=0.63
xev_p112_n064_k100 vpwr vpwr ev_clk ev_p112_n064_k100 vpwr bench wp=1.12 wn=0.64 lk=1.00

* contention: CLK high, then A and B in either order
vfirst first 0 pwl(2n 0 {2n+ramp} {vdd})
vlast last 0 pwl(3n 0 {3n+ramp} {vdd})
xab_p042_n042_k050 first last clk ab_p042_n042_k050 vpwr bench wp=0.42 wn=0.42 lk=0.50
xba_p042_n042_k050 last first clk ba_p042_n042_k050 vpwr bench wp=0.42 wn=0.42 lk=0.50
xab_p042_n042_k063 first last clk ab_p042_n042_k063 vpwr bench wp=0.42 wn=0.42 lk=0.63
xba_p042_n042_k063 last first clk ba_p042_n042_k063 vpwr bench wp=0.42 wn=0.42 lk=0.63
xab_p042_n042_k100 first last clk ab_p042_n042_k100 vpwr bench wp=0.42 wn=0.42 lk=1.00
xba_p042_n042_k100 last first clk ba_p042_n042_k100 vpwr bench wp=0.42 wn=0.42 lk=1.00
xab_p042_n064_k050 first last clk ab_p042_n064_k050 vpwr bench wp=0.42 wn=0.64 lk=0.50
xba_p042_n064_k050 last first clk ba_p042_n064_k050 vpwr bench wp=0.42 wn=0.64 lk=0.50
xab_p042_n064_k063 first last clk ab_p042_n064_k063 vpwr bench wp=0.42 wn=0.64 lk=0.63
xba_p042_n064_k063 last first clk ba_p042_n064_k063 vpwr bench wp=0.42 wn=0.64 lk=0.63
xab_p042_n064_k100 first last clk ab_p042_n064_k100 vpwr bench wp=0.42 wn=0.64 lk=1.00
xba_p042_n064_k100 last first clk ba_p042_n064_k100 vpwr bench wp=0.42 wn=0.64 lk=1.00
xab_p064_n042_k050 first last clk ab_p064_n042_k050 vpwr bench wp=0.64 wn=0.42 lk=0.50
xba_p064_n042_k050 last first clk ba_p064_n042_k050 vpwr bench wp=0.64 wn=0.42 lk=0.50
xab_p064_n042_k063 first last clk ab_p064_n042_k063 vpwr bench wp=0.64 wn=0.42 lk=0.63
xba_p064_n042_k063 last first clk ba_p064_n042_k063 vpwr bench wp=0.64 wn=0.42 lk=0.63
xab_p064_n042_k100 first last clk ab_p064_n042_k100 vpwr bench wp=0.64 wn=0.42 lk=1.00
xba_p064_n042_k100 last first clk ba_p064_n042_k100 vpwr bench wp=0.64 wn=0.42 lk=1.00
xab_p064_n064_k050 first last clk ab_p064_n064_k050 vpwr bench wp=0.64 wn=0.64 lk=0.50
xba_p064_n064_k050 last first clk ba_p064_n064_k050 vpwr bench wp=0.64 wn=0.64 lk=0.50
xab_p064_n064_k063 first last clk ab_p064_n064_k063 vpwr bench wp=0.64 wn=0.64 lk=0.63
xba_p064_n064_k063 last first clk ba_p064_n064_k063 vpwr bench wp=0.64 wn=0.64 lk=0.63
xab_p064_n064_k100 first last clk ab_p064_n064_k100 vpwr bench wp=0.64 wn=0.64 lk=1.00
xba_p064_n064_k100 last first clk ba_p064_n064_k100 vpwr bench wp=0.64 wn=0.64 lk=1.00
xab_p084_n042_k050 first last clk ab_p084_n042_k050 vpwr bench wp=0.84 wn=0.42 lk=0.50
xba_p084_n042_k050 last first clk ba_p084_n042_k050 vpwr bench wp=0.84 wn=0.42 lk=0.50
xab_p084_n042_k063 first last clk ab_p084_n042_k063 vpwr bench wp=0.84 wn=0.42 lk=0.63
xba_p084_n042_k063 last first clk ba_p084_n042_k063 vpwr bench wp=0.84 wn=0.42 lk=0.63
xab_p084_n042_k100 first last clk ab_p084_n042_k100 vpwr bench wp=0.84 wn=0.42 lk=1.00
xba_p084_n042_k100 last first clk ba_p084_n042_k100 vpwr bench wp=0.84 wn=0.42 lk=1.00
xab_p084_n064_k050 first last clk ab_p084_n064_k050 vpwr bench wp=0.84 wn=0.64 lk=0.50
xba_p084_n064_k050 last first clk ba_p084_n064_k050 vpwr bench wp=0.84 wn=0.64 lk=0.50
xab_p084_n064_k063 first last clk ab_p084_n064_k063 vpwr bench wp=0.84 wn=0.64 lk=0.63
xba_p084_n064_k063 last first clk ba_p084_n064_k063 vpwr bench wp=0.84 wn=0.64 lk=0.63
xab_p084_n064_k100 first last clk ab_p084_n064_k100 vpwr bench wp=0.84 wn=0.64 lk=1.00
xba_p084_n064_k100 last first clk ba_p084_n064_k100 vpwr bench wp=0.84 wn=0.64 lk=1.00
xab_p112_n042_k050 first last clk ab_p112_n042_k050 vpwr bench wp=1.12 wn=0.42 lk=0.50
xba_p112_n042_k050 last first clk ba_p112_n042_k050 vpwr bench wp=1.12 wn=0.42 lk=0.50
xab_p112_n042_k063 first last clk ab_p112_n042_k063 vpwr bench wp=1.12 wn=0.42 lk=0.63
xba_p112_n042_k063 last first clk ba_p112_n042_k063 vpwr bench wp=1.12 wn=0.42 lk=0.63
xab_p112_n042_k100 first last clk ab_p112_n042_k100 vpwr bench wp=1.12 wn=0.42 lk=1.00
xba_p112_n042_k100 last first clk ba_p112_n042_k100 vpwr bench wp=1.12 wn=0.42 lk=1.00
xab_p112_n064_k050 first last clk ab_p112_n064_k050 vpwr bench wp=1.12 wn=0.64 lk=0.50
xba_p112_n064_k050 last first clk ba_p112_n064_k050 vpwr bench wp=1.12 wn=0.64 lk=0.50
xab_p112_n064_k063 first last clk ab_p112_n064_k063 vpwr bench wp=1.12 wn=0.64 lk=0.63
xba_p112_n064_k063 last first clk ba_p112_n064_k063 vpwr bench wp=1.12 wn=0.64 lk=0.63
xab_p112_n064_k100 first last clk ab_p112_n064_k100 vpwr bench wp=1.12 wn=0.64 lk=1.00
xba_p112_n064_k100 last first clk ba_p112_n064_k100 vpwr bench wp=1.12 wn=0.64 lk=1.00

* hold: precharged, then CLK high with A and B at the low level, on the points named in holds
* p042_n064_k100 bounds the grid, with the weakest keeper, the widest stack and the least help
* from the precharge leakage, p084_n064_k050 is the choice without the 1.12 precharge, and the
* others are the ones that the choice rule compares
xhold_p042_n064_k100 low low clk hold_p042_n064_k100 vpwr bench wp=0.42 wn=0.64 lk=1.00
xhold_p084_n064_k050 low low clk hold_p084_n064_k050 vpwr bench wp=0.84 wn=0.64 lk=0.50
xhold_p112_n064_k050 low low clk hold_p112_n064_k050 vpwr bench wp=1.12 wn=0.64 lk=0.50
xhold_p112_n064_k063 low low clk hold_p112_n064_k063 vpwr bench wp=1.12 wn=0.64 lk=0.63
xhold_p112_n064_k100 low low clk hold_p112_n064_k100 vpwr bench wp=1.12 wn=0.64 lk=1.00

.control
set num_threads=1
set points = ( p042_n042_k050 p042_n042_k063 p042_n042_k100 p042_n064_k050 p042_n064_k063 p042_n064_k100 p064_n042_k050 p064_n042_k063 p064_n042_k100 p064_n064_k050 p064_n064_k063 p064_n064_k100 p084_n042_k050 p084_n042_k063 p084_n042_k100 p084_n064_k050 p084_n064_k063 p084_n064_k100 p112_n042_k050 p112_n042_k063 p112_n042_k100 p112_n064_k050 p112_n064_k063 p112_n064_k100 )
set holds = ( p042_n064_k100 p084_n064_k050 p112_n064_k050 p112_n064_k063 p112_n064_k100 )
let half = vdd/2
foreach celsius 100 -40
  option temp=$celsius

  tran 1p 8n 0 5p
  foreach point $points
    * ngspice reads a dot as part of a variable name, hence the index
    set at = "$point[1].ss.$celsius"
    unlet evaluate precharge contention_ab contention_ba
    meas tran evaluate trig v(ev_clk) val=$&half rise=1 targ v(ev_$point) val=$&half rise=1
    meas tran precharge trig v(ev_clk) val=$&half fall=1 targ v(ev_$point) val=$&half fall=1
    meas tran contention_ab trig v(last) val=$&half rise=1 targ v(xab_$point[1].xdut.z) val=$&half fall=1
    meas tran contention_ba trig v(last) val=$&half rise=1 targ v(xba_$point[1].xdut.z) val=$&half fall=1
    echo "DAND2X2.evaluate.$at = $&evaluate"
    echo "DAND2X2.precharge.$at = $&precharge"
    echo "DAND2X2.contention_ab.$at = $&contention_ab"
    echo "DAND2X2.contention_ba.$at = $&contention_ba"
  end

  tran 1n 1.003m 0 2u
  foreach point $holds
    set at = "$point[1].ss.$celsius"
    unlet hold
    meas tran hold min v(xhold_$point[1].xdut.z) from=3n to=1.003m
    echo "DAND2X2.hold.$at = $&hold"
  end
  destroy all
end
.endc
.end
