bedeit output impedance curve
.include ../../cells/bedeit.spice
.include ../fixture.spice
.param rst_start=0 release=1u

* QUIET INPUT
Vcm cm 0 {input_cm}
Rinp cm vinp 50
Rinn cm vinn 50

* TEST CURRENT
* The tissue load is left off: in series with 10 uF it carries no DC, and the servo holds out at DC.
Itest 0 out dc 0 ac 1

* HELD TRIM GATE
* For the curve in hold the trim gate is tied to its closed-loop value, which is what the held
* servo leaves there. The resistor keeps the source off the gate for the first run.
Vgate gate_force 0 dc 0
Rgate gate_force xdut.xservo.gate 1e15

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 100e6
let zmag = mag(v(out))
let zphase = 180/pi*cph(v(out))
meas ac z1 find zmag at=1e6
meas ac z10 find zmag at=10e6
let zout_1mhz_kohm = z1/1e3
let zout_10mhz_kohm = z10/1e3
echo "zout_1mhz_kohm = $&zout_1mhz_kohm"
echo "zout_10mhz_kohm = $&zout_10mhz_kohm"
wrdata zout.dat zmag zphase

* SERVO HELD
op
let gate_value = v(xdut.xservo.gate)
if gate_value < 1
  echo "the trim gate reads $&gate_value V, so xdut.xservo.gate is not the servo's trim gate"
  quit 1
end
set gate_set = "$&gate_value"
alter vgate dc = $gate_set
alter rgate resistance = 1
ac dec 20 1e3 100e6
let zmag_hold = mag(v(out))
let zphase_hold = 180/pi*cph(v(out))
wrdata zout_hold.dat zmag_hold zphase_hold
.endc
.end
