* RNCL2W11OF2X1 release: precharge stack current and charge of Z, with Z forced from 0 to 0.5 VDD
.include setup.inc

* A and B at 0, RESET_B high; Q held at 1 because the inverter has not switched before Z reaches 0.5 VDD
vpwr vpwr 0 {vdd}
vreset reset_b 0 {vdd}
xdut 0 0 reset_b 0 0 vpwr vpwr q RNCL2W11OF2X1
vq q 0 {vdd}
vz xdut.z 0 dc 0 ac 1
.csparam vdd={vdd}

.control
set num_threads=1
let steps = 16
let k = 0
while k <= steps
  let volts = vdd / 2 * k / steps
  alter vz dc = volts
  op
  let amperes = i(vz)
  echo "current $&volts $&amperes"
  ac lin 1 1meg 1meg
  let farads = -imag(i(vz)) / (2 * pi * 1e6)
  echo "capacitance $&volts $&farads"
  destroy all
  let k = k + 1
end
.endc
.end
