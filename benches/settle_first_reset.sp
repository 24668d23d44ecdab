bedeit settling after the first reset, blocking capacitor charged from 0 V
.include ../cells/bedeit.spice
.include fixture.spice
.param first_reset=0.5 amp_start={0.125*target_app/1m}
.param rst_start={vccd} release=1m amp={amp_start} freq=10e3 block_start={vdd/2}
.csparam target={target_app}
.csparam amp_start={amp_start}
.csparam first_reset={first_reset}
.csparam after_release={after_release}

* DIFFERENTIAL INPUT
Vcm cm 0 {input_cm}
Vinp_src inp_src cm dc 0 sin(0 {amp} {freq})
Vinn_src inn_src cm dc 0 sin(0 {-amp} {freq})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block {rtissue}
Cblock block 0 10u

* The blocking capacitor starts at block_start. The short run keeps it at vref, as the settle
* bench does, and the long run starts it at 0 V as at power-up.
.ic v(block)={block_start}

.control
set wr_singlescale
set wr_vecnames
save out vref rst block vsense#branch

* short run with release at 1 ms sets the input for the target current
tran 1u 1.6m 0 1u
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)[0]) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
meas tran imax max i(vsense) from=1.4m to=1.6m
meas tran imin min i(vsense) from=1.4m to=1.6m
let amp_set = amp_start*target/(imax - imin)
set amp_value = "$&amp_set"
alterparam amp = $amp_value
alterparam release = $&first_reset
alterparam block_start = 0
reset

* start from an empty blocking capacitor
tran 1u 10u 0 1u
if abs(v(block)[0]) > 1e-3
  echo "the blocking capacitor does not start empty"
  quit 1
end

* The first reset is long, so only its last 10 ms and the time after release are stored.
let keep_from = first_reset - 0.01
let stop = first_reset + after_release
tran 1u $&stop $&keep_from 1u
wrdata settle.dat v(out) v(vref) v(rst) i(vsense)
meas tran block_release find v(block) at=$&first_reset
meas tran vref_release find v(vref) at=$&first_reset
let block_release_mv = 1e3*(block_release - vref_release)
echo "block_release_mv = $&block_release_mv"
.endc
.end
