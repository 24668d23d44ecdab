bedeit servo loop margin
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start=0 release=1u

* QUIET INPUT
Vcm cm 0 {input_cm}
Rinp cm vinp 50
Rinn cm vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block {rtissue}
Cblock block 0 10u

.control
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

* CLOSED LOOP AT 10 KHZ
* T = L/(1 + L) is the share of the load current that the servo takes away, for the datasheet.
let t_mag = mag(t)
let t_phase = 180/pi*cph(t)
meas ac t10k_mag find t_mag at=10e3
meas ac t10k_phase find t_phase at=10e3
let t10k_pct = 100*t10k_mag
echo "t10k_pct = $&t10k_pct"
echo "t10k_phase_deg = $&t10k_phase"
.endc
.end
