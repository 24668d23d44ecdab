bedeit settling after reset, 10 kHz into 600 ohm
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start={vccd} release=1m amp=0.125 freq=10e3 slow_rise=6m

* DIFFERENTIAL INPUT
Vcm cm 0 {input_cm}
Vinp_src inp_src cm dc 0 sin(0 {amp} {freq})
Vinn_src inn_src cm dc 0 sin(0 {-amp} {freq})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block 600
Cblock block 0 10u

.control
set wr_singlescale
set wr_vecnames

* short run sets the input for exactly 1 mApp
tran 1u 1.6m 0 1u
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)[0]) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
meas tran imax max i(vsense) from=1.4m to=1.6m
meas tran imin min i(vsense) from=1.4m to=1.6m
let amp_set = 0.125*1e-3/(imax - imin)
set amp_value = "$&amp_set"
alterparam amp = $amp_value
reset

* release at 1 ms, slow from 6 ms to the end
* With slow high the loop settles with a time constant of up to 27 ms (fs_hot), so the final
* value is read at 141 ms, five of them after slow rises. The trim gate, cut off from cd, leaks
* through ngspice's gmin and the loop holds it by ramping cd, so out keeps drifting (up to
* 37 uV/ms at the corners, more in some mismatch samples). The drift stays in the figures.
* Steps of 4 us moved the DC levels by under 1 uV against 1 us and take a third of the time.
tran 4u 141m 0 4u
wrdata settle.dat v(out) v(vref) v(rst) i(vsense)
.endc
.end
