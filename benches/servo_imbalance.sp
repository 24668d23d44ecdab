bedeit servo loop gain with a DC imbalance between the output halves
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start=0 release=1u
.param alpha=2 inject_l=100
.csparam imbalance={imbalance_ua}
.csparam ratio={alpha}

* QUIET INPUT
Vcm cm 0 {input_cm}
Rinp cm vinp 50
Rinn cm vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block {rtissue}
Cblock block 0 10u

* IMBALANCE AT THE TRIM NODE
* A kit resistor at the NMOS diode node stands in for a mismatch of the two halves. Its far end
* is held at vdd for a positive imbalance and at ground for a negative one. The NMOS half copies
* the trim current alpha times, so 25 uA between the halves is 12.5 uA into or out of trim, and
* the servo must take the same current off its trim source, which moves gm5 and the loop gain.
Vrail rail 0 {imbalance_ua > 0 ? vdd : 0}
Vinject rail inject 0
Xinject inject xdut.trim 0 sky130_fd_pr__res_high_po w=0.35 l={inject_l} $ length set by the search below

.control
* RESISTOR LENGTH FOR THE TARGET CURRENT
* The trim node moves a little as the servo takes up the current, so the length is scaled four times.
let target = abs(imbalance)*1e-6/ratio
let length = 100
let pass = 0
while pass < 4
  op
  let injected = abs(i(vinject))
  let length = length*injected/target
  set length_value = "$&length"
  alterparam inject_l = $length_value
  reset
  let pass = pass + 1
end

op
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
* The cut latch has two states with rst low, and gmin stepping can settle it set.
if v(xdut.cut) > v(vdd)/2
  echo "operating point failed: the cut latch came up set"
  quit 1
end
let injected_ua = ratio*1e6*i(vinject)
let dc_error_mv = abs(v(out) - v(vref))*1e3
echo "imbalance_out_ua = $&injected_ua"
echo "dc_error_mv = $&dc_error_mv"

alter @vvref[acmag] = 1
ac dec 50 0.01 100e6
* out tracks vref through the loop only, so T = L/(1 + L)
let t = v(out)/v(vref)
let loop = t/(1 - t)
let loop_mag = mag(loop)
meas ac fc_hz when loop_mag=1 fall=last
let loop_phase = 180/pi*cph(loop)
meas ac phase_fc find loop_phase at=fc_hz
let pm_raw = 180 + phase_fc
let pm_deg = pm_raw - 360*floor((pm_raw + 180)/360)
let loop_re = real(loop)
let loop_im = imag(loop)
meas ac l10k_re find loop_re at=10e3
meas ac l10k_im find loop_im at=10e3
let gain_error_pct = abs(1/sqrt((1 + l10k_re)^2 + l10k_im^2) - 1)*100
echo "fc_hz = $&fc_hz"
echo "pm_deg = $&pm_deg"
echo "gain_error_10k_pct = $&gain_error_pct"
.endc
.end
