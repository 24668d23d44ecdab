bedeit output DC shift while driving 1.2 Vpp at 100 kHz into 7 kohm
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start=0 release=1u amp=0.0214 freq=100e3
.param target_vpp=1.2 run_time=0.2
.csparam target={target_vpp}
.csparam stop={run_time}

* DIFFERENTIAL INPUT
Vcm cm 0 {input_cm}
Vinp_src inp_src cm dc 0 sin(0 {amp} {freq})
Vinn_src inn_src cm dc 0 sin(0 {-amp} {freq})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block 7k
Cblock block 0 10u

.control
save out vsense#branch

* short run sets the input for the target swing at out
tran 20n 50u 0 20n
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)[0]) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
meas tran vmax max v(out) from=30u to=50u
meas tran vmin min v(out) from=30u to=50u
let amp_set = 0.0214*target/(vmax - vmin)
set amp_value = "$&amp_set"
alterparam amp = $amp_value
reset

* The level without signal is the operating point, where the servo is settled. reset drops the
* save list, so it is given again, and only the second half of the run is kept. Keeping every node
* of the extracted leaves over 200 ms ran ngspice out of memory.
save out vsense#branch
op
let quiet_value = v(out)
set out_quiet_value = "$&quiet_value"
let keep = stop/2 - 1u
tran 0.1u $&stop $&keep 0.1u
let out_quiet = $out_quiet_value
let last = stop - 10u
let half = stop/2
let half_end = half + 10u
meas tran out_end avg v(out) from=$&last to=$&stop
meas tran out_half avg v(out) from=$&half to=$&half_end
meas tran vmax_end max v(out) from=$&last to=$&stop
meas tran vmin_end min v(out) from=$&last to=$&stop
let out_vpp = vmax_end - vmin_end
let dc_shift_mv = 1e3*(out_end - out_quiet)
let dc_shift_half_mv = 1e3*(out_half - out_quiet)
echo "out_vpp = $&out_vpp"
echo "dc_shift_half_mv = $&dc_shift_half_mv"
echo "dc_shift_mv = $&dc_shift_mv"
.endc
.end
