bedeit servo loop margin with slow high
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start=0 release=1u slow_start={vccd}

* QUIET INPUT
Vcm cm 0 {input_cm}
Rinp cm vinp 50
Rinn cm vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block {rtissue}
Cblock block 0 10u

* DC PATH ACROSS THE CUT SWITCH
* With cut high the trim gate has no DC path, so the operating point is undefined. The inductor
* gives it one and is invisible at the crossover. A 1e11 ohm resistor would form a lag network
* with xcouple (zero near 1.7 Hz, pole near 0.23 Hz) and read the margin low (13 to 15 degrees
* with the earlier plate of 0.47 pF).
Ldc xdut.xservo.gate xdut.xservo.cd 1e12

.control
op
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
if v(xdut.cut) < 0.9*v(vdd)
  echo "cut is not high: the servo runs at full gain"
  quit 1
end
alter @vvref[acmag] = 1

* The sweep starts at 1 Hz because the inductor resonates with xcouple near 0.17 Hz, where the
* loop gain has a notch only a few mHz wide that crosses 1 twice more.
ac dec 50 1 100e6
let t = v(out)/v(vref)
let loop = t/(1 - t)
let loop_mag = mag(loop)

* SINGLE CROSSOVER
if loop_mag[0] < 1
  echo "loop gain is only $&loop_mag[0] at 1 Hz"
  quit 1
end
let above = loop_mag gt 1
let points = length(above)
let edges = (points - 1)*mean(abs(above[1,points-1] - above[0,points-2]))
if abs(edges - 1) > 0.5
  echo "loop gain crosses 1 $&edges times"
  quit 1
end

* MARGIN
meas ac fc_hz when loop_mag=1 fall=last
let loop_phase = 180/pi*cph(loop)
meas ac phase_fc find loop_phase at=fc_hz
let pm_raw = 180 + phase_fc
let pm_deg = pm_raw - 360*floor((pm_raw + 180)/360)
echo "fc_hz = $&fc_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
