bedeit output impedance
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start=0 release=1u

* QUIET INPUT
Vcm cm 0 {input_cm}
Rinp cm vinp 50
Rinn cm vinn 50

* TEST CURRENT
* The tissue load is left off: in series with 10 uF it carries no DC, and the servo holds out at DC.
Itest 0 out dc 0 ac 1

.control
op
* The cut latch has two states with rst low, and gmin stepping can settle it set.
if v(xdut.cut) > v(vdd)/2
  echo "operating point failed: the cut latch came up set"
  quit 1
end
ac dec 20 1e3 100e6
let zmag = mag(v(out))
meas ac z1 find zmag at=1e6
meas ac z10 find zmag at=10e6
let zout_1mhz_kohm = z1/1e3
let zout_10mhz_kohm = z10/1e3
echo "zout_1mhz_kohm = $&zout_1mhz_kohm"
echo "zout_10mhz_kohm = $&zout_10mhz_kohm"
.endc
.end
